slew buffer servo loop gain, bias start-up and i_slew range
* Netlists: each block's schematic from netlist/, which signoff substitutes; no layout is extracted yet.
* Measures the phase margin of the servo that holds vset at vref over the slew codes, the start of the slew bias from a supply ramp, and the slew current against i_slew with the bias side at 1.62 V.

.param vdd=1.8 vdd5=5.0
.param scode=0 shalf=0 ramp=0 ideal=1 islew_scale=1

.include ../netlist/level_shifter.spice
.include ../netlist/slew_buffer.spice
.include ../netlist/cap_bank.spice

* supplies, ramped from 0 in 1 us when ramp=1
vdd VDD 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vdd5 VDD5 0 pwl(0 {vdd5*(1-ramp)} 1u {vdd5})

* i_slew stand-in that follows VDD5 and the MIM corner, as in the slew_buffer testbench
.param mim_factor={sw_cap_mim_ca*pow(11.03+sw_cap_mim_dw*1e6, 2)/(2e-15*pow(11.18, 2))}
.param islew={10u*vdd5/5*mim_factor}
ibias VDD i_slew pwl(0 {islew*ideal*(1-ramp)} 1u {islew*ideal})
rbias i_slew 0 1g

* i_slew from a bias-side pmos mirror on its own 1.62 V supply, for the range check
vside side 0 1.62
iref pref_side 0 {islew*islew_scale*(1-ideal)/2}
xside_ref pref_side pref_side side side sky130_fd_pr__pfet_01v8 W=4 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xside_out side_out pref_side side side sky130_fd_pr__pfet_01v8 W=8 L=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
vside_meas side_out i_slew 0

* ac injection into vref alone, zero in transient, so vset/vref is the closed loop
iinj 0 xsb.vref dc 0 ac 1u

* static codes, pwm_d held low
vs3 s3 0 {vdd*(floor(scode/8)-2*floor(scode/16))}
vs2 s2 0 {vdd*(floor(scode/4)-2*floor(scode/8))}
vs1 s1 0 {vdd*(floor(scode/2)-2*floor(scode/4))}
vs0 s0 0 {vdd*(scode-2*floor(scode/2))}
vsh sh 0 {vdd*shalf}
rs3 s3 di_scode3 1k
rs2 s2 di_scode2 1k
rs1 s1 di_scode1 1k
rs0 s0 di_scode0 1k
rsh sh di_shalf 1k
rc4 0 di_ccode4 1k
rc3 VDD di_ccode3 1k
rc2 VDD di_ccode2 1k
rc1 VDD di_ccode1 1k
rc0 0 di_ccode0 1k
rch VDD di_chalf 1k
ren VDD di_cp_en 1k
rpwm 0 pwm_d 50

* v_cp path with its load
xls pwm_d ls_out ls_outb VDD VDD5 0 level_shifter
xsb ls_out ls_outb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2
+ di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 0 slew_buffer
xcb PIN b_fix b_half b4 b3 b2 b1 b0 0 cap_bank
vpull pull 0 5
rpull pull PIN 2k
cpin PIN 0 100p
csub PIN 0 11p

.option klu

.control
set num_threads=1
save xsb.vset xsb.vref xsb.nbias xsb.pcas xsb.ncas i_slew VDD5 i(vside_meas)

* servo loop gain at the slowest, middle and fastest codes: vset follows vref with
* H = T/(1+T), so T = H/(1-H)
let pm = vector(3)*0 - 1
let ugf = vector(3)*0 - 1
let k = 0
foreach code 0 8 15
  alterparam scode = $code
  alterparam shalf = 0
  if $code = 15
    alterparam shalf = 1
  end
  reset
  ac dec 40 1k 1G
  let h = v(xsb.vset)/v(xsb.vref)
  let tloop = h/(1-h)
  let tmag = db(tloop)
  let tph = 180 + 180/pi*cph(tloop)
  let fmhz = frequency/1e6
  let p = -1
  let u = -1
  meas ac p find tph when tmag=0
  meas ac u find fmhz when tmag=0
  let pm[k] = p
  let ugf[k] = u
  destroy
  let k = k + 1
end
if vecmin(pm) gt 0
  let x = vecmin(pm)
  echo "servo_pm_deg = $&x"
  let x = vecmin(ugf)
  echo "servo_ugf_min_mhz = $&x"
end

* start-up: both supplies and i_slew ramp from 0 in 1 us, code 0 draws the least current
* The start is the last time that vset, pcas or ncas is more than 5 % from its final value, or
* nbias more than 2 %, and every final value must be that of a running bias.
alterparam scode = 0
alterparam shalf = 0
alterparam ramp = 1
reset
tran 2n 4u 0 10n
let last = length(time) - 1
let vs_end = v(xsb.vset)[last]
let nb_end = v(xsb.nbias)[last]
let pc_end = v(xsb.pcas)[last]
let nc_end = v(xsb.ncas)[last]
let v5_end = v(VDD5)[last]
let out1 = abs(v(xsb.vset) - vs_end) gt 0.05*vs_end
let out2 = abs(v(xsb.nbias) - nb_end) gt 0.02*nb_end
let out3 = abs(v(xsb.pcas) - pc_end) gt 0.05*pc_end
let out4 = abs(v(xsb.ncas) - nc_end) gt 0.05*nc_end
let t1 = vecmax(time*out1)
let t2 = vecmax(time*out2)
let t3 = vecmax(time*out3)
let t4 = vecmax(time*out4)
let x = t1
if t2 gt x
  let x = t2
end
if t3 gt x
  let x = t3
end
if t4 gt x
  let x = t4
end
let x = x*1e6
if vs_end gt 0.3
  if nb_end gt 0.8
    if pc_end lt v5_end - 1
      echo "slew_start_us = $&x"
    end
  end
end
destroy

* i_slew from the bias-side mirror at 0.9, 1.0 and 1.1 of its nominal value
alterparam ramp = 0
alterparam ideal = 0
alterparam scode = 8
let gain = vector(3)*0
let head = vector(3)*0
let k = 0
foreach s 0.9 1.0 1.1
  alterparam islew_scale = $s
  reset
  op
  let gain[k] = v(xsb.vset)/i(vside_meas)
  let head[k] = 1.62 - v(i_slew)
  destroy
  let k = k + 1
end
let dev = 100*abs(gain/gain[1] - 1)
let x = vecmax(dev)
echo "islew_gain_dev_pct = $&x"
let x = vecmin(head)
echo "islew_headroom_v = $&x"
.endc
.end
