bias block outputs, switched-capacitor references, loop stability and start-up
* Netlists: each block's schematic from netlist/, which signoff substitutes; no layout is extracted yet.
* Measures vcm and its ripple, i_dl and i_slew against their capacitor references, the phase margin
* of both reference servos, start-up from a supply ramp and the bias supply current.
.include ../netlist/bias.spice
.param vdd=1.8 vdd5=5.0
.param ripple=0 ramp=0 enable=1 tones=0

* supplies: ramp from 0 in 1 us, 100 mVpp square ripple at 10 MHz on VDD, or small tones on both
* The tones are multiples of 250 kHz, even ones on VDD and odd ones on VDD5, so each servo's loop
* gain can be read from its own tones over one 4 us period.
VDD5R v50 0 PWL(0 {vdd5*(1-ramp)} 1u {vdd5})
VU1 v51 v50 sin(0 {7.5m*tones} 0.25meg 0 0 0.0)
VU3 v53 v51 sin(0 {7.5m*tones} 0.75meg 0 0 11.2)
VU5 v55 v53 sin(0 {7.5m*tones} 1.25meg 0 0 45.0)
VU7 v57 v55 sin(0 {7.5m*tones} 1.75meg 0 0 101.2)
VU9 v59 v57 sin(0 {7.5m*tones} 2.25meg 0 0 180.0)
VU11 v511 v59 sin(0 {7.5m*tones} 2.75meg 0 0 281.2)
VU13 v513 v511 sin(0 {7.5m*tones} 3.25meg 0 0 45.0)
VU15 v515 v513 sin(0 {7.5m*tones} 3.75meg 0 0 191.2)
VU17 v517 v515 sin(0 {7.5m*tones} 4.25meg 0 0 0.0)
VU19 v519 v517 sin(0 {7.5m*tones} 4.75meg 0 0 191.2)
VU21 v521 v519 sin(0 {7.5m*tones} 5.25meg 0 0 45.0)
VU23 v523 v521 sin(0 {7.5m*tones} 5.75meg 0 0 281.2)
VU25 v525 v523 sin(0 {7.5m*tones} 6.25meg 0 0 180.0)
VU27 v527 v525 sin(0 {7.5m*tones} 6.75meg 0 0 101.2)
VU29 v529 v527 sin(0 {7.5m*tones} 7.25meg 0 0 45.0)
VU31 vdd5s v529 sin(0 {7.5m*tones} 7.75meg 0 0 11.2)
RDD5 vdd5s vdd5m 0.1
VDD5M vdd5m VDD5 0
VDDR vd0 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
VT2 vd2 vd0 sin(0 {2m*tones} 0.5meg 0 0 0.0)
VT4 vd4 vd2 sin(0 {2m*tones} 1meg 0 0 11.2)
VT6 vd6 vd4 sin(0 {2m*tones} 1.5meg 0 0 45.0)
VT8 vd8 vd6 sin(0 {2m*tones} 2meg 0 0 101.2)
VT10 vd10 vd8 sin(0 {2m*tones} 2.5meg 0 0 180.0)
VT12 vd12 vd10 sin(0 {2m*tones} 3meg 0 0 281.2)
VT14 vd14 vd12 sin(0 {2m*tones} 3.5meg 0 0 45.0)
VT16 vd16 vd14 sin(0 {2m*tones} 4meg 0 0 191.2)
VT18 vd18 vd16 sin(0 {2m*tones} 4.5meg 0 0 0.0)
VT20 vd20 vd18 sin(0 {2m*tones} 5meg 0 0 191.2)
VT22 vd22 vd20 sin(0 {2m*tones} 5.5meg 0 0 45.0)
VT24 vd24 vd22 sin(0 {2m*tones} 6meg 0 0 281.2)
VT26 vd26 vd24 sin(0 {2m*tones} 6.5meg 0 0 180.0)
VT28 vd28 vd26 sin(0 {2m*tones} 7meg 0 0 101.2)
VT30 vd30 vd28 sin(0 {2m*tones} 7.5meg 0 0 45.0)
VT32 vddr vd30 sin(0 {2m*tones} 8meg 0 0 11.2)
VRIP vddrip vddr PULSE({-0.05*ripple} {0.05*ripple} {(1-ripple)*1} 1n 1n 49n 100n)
RDD vddrip vddm 0.1
VDDM vddm VDD 0
IBIAS 0 IBIAS 10u
RBIAS IBIAS 0 20Meg
CBIAS IBIAS 0 1p
VENA ensrc 0 {vdd*enable}
RENA ensrc di_en 50

* logic clock, 50 MHz with 200 ps edges through 50 Ohm
VCLK clksrc 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
RCLK clksrc CLK 50

* bias block with its loads: ota and follower gates on vcm, the delay line's diode on i_dl and
* the slew buffer's diode on i_slew
XBIAS IBIAS di_en CLK vcm nbias pbias pcas ncas idl islew VDD VDD5 0 bias
CVCM vcm 0 2p
VIDL idl dl 0
XLDL dl dl 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
VISL islew sl 0
XLSL sl sl 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* one unit of each C_S, charged on a 1 V/us ramp to read the MIM corner
VCU cusrc 0 pwl(0 0 1u 1)
VCUI cusrc cu 0
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
VCB cbsrc 0 pwl(0 0 1u 1)
VCBI cbsrc cb 0
XCB cb 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

.control
set num_threads=1
save vcm dl sl VDD VDD5 i(VIDL) i(VISL) i(VCUI) i(VCBI) i(VDDM) i(VDD5M) xbias.vdiv xbias.vdiv5 xbias.vdr xbias.vsl

* settled levels, from the operating point with CLK static
tran 0.1n 3u 0 0.1n
meas tran cunit avg i(VCUI) from=0.1u to=0.9u
meas tran cbank avg i(VCBI) from=0.1u to=0.9u
meas tran vcm_v avg v(vcm) from=2.5u to=3u
meas tran idl avg i(VIDL) from=2.5u to=3u
meas tran islew avg i(VISL) from=2.5u to=3u
meas tran vdl_v avg v(dl) from=2.5u to=3u
meas tran vslew_v avg v(sl) from=2.5u to=3u
meas tran vdiv avg v(xbias.vdiv) from=2.5u to=3u
meas tran vdiv5 avg v(xbias.vdiv5) from=2.5u to=3u
meas tran vdr avg v(xbias.vdr) from=2.5u to=3u
meas tran vsl avg v(xbias.vsl) from=2.5u to=3u
meas tran vdd5_v avg v(VDD5) from=2.5u to=3u
meas tran idl_pp pp i(VIDL) from=2.5u to=3u
meas tran islew_pp pp i(VISL) from=2.5u to=3u
let idl_ua = 1e6*idl
let islew_ua = 1e6*islew
let idl_ripple_pct = 100*idl_pp/idl
let islew_ripple_pct = 100*islew_pp/islew

* i_dl against twice nine units of C_S at VDD/6, which leaves the lag compensation and the
* servo's own errors; i_slew against its target of 10 uA VDD5/5 V and against four bank units
* at VDD5/25
let idl_ratio = idl/(2*9*cunit*1e-6*vdiv*50e6)
let islew_err_pct = 100*(islew/(10u*vdd5_v/5) - 1)
let islew_ratio = islew/(4*cbank*1e-6*vdiv5*50e6)
let dl_offset_mv = 1000*(vdr - vdiv)
let sl_offset_mv = 1000*(vsl - vdiv5)
echo "vcm_v = $&vcm_v"
echo "idl_ua = $&idl_ua"
echo "islew_ua = $&islew_ua"
echo "islew_err_pct = $&islew_err_pct"
echo "idl_ratio = $&idl_ratio"
echo "islew_ratio = $&islew_ratio"
echo "idl_ripple_pct = $&idl_ripple_pct"
echo "islew_ripple_pct = $&islew_ripple_pct"
echo "dl_offset_mv = $&dl_offset_mv"
echo "sl_offset_mv = $&sl_offset_mv"
echo "vdl_v = $&vdl_v"
echo "vslew_v = $&vslew_v"

* ripple: vcm peak to peak over the last 500 ns
alterparam ripple=1
reset
tran 0.1n 2u 0 0.5n
meas tran vcm_hi max v(vcm) from=1.5u to=2u
meas tran vcm_lo min v(vcm) from=1.5u to=2u
let vcm_ripple_mv = 1000*(vcm_hi - vcm_lo)
echo "vcm_ripple_mv = $&vcm_ripple_mv"

* Loop gain of both servos from their tones: the closed-loop gain H from each divider tap to the
* held node, and the loop gain H/(1-H), over one period after 3 us of settling.
alterparam ripple=0
alterparam tones=1
reset
tran 0.1n 7u 3u 0.1n
linearize xbias.vdr xbias.vdiv xbias.vsl xbias.vdiv5
let w0 = 2*pi*250e3
let tt = time - 3e-6
foreach loop 1 2
  if $loop = 1
    let xin = v(xbias.vdiv) - mean(v(xbias.vdiv))
    let xout = v(xbias.vdr) - mean(v(xbias.vdr))
    let k = 2
  else
    let xin = v(xbias.vdiv5) - mean(v(xbias.vdiv5))
    let xout = v(xbias.vsl) - mean(v(xbias.vsl))
    let k = 1
  end
  let pm = -1
  let ugf = -1
  let magprev = 0
  let phprev = 0
  let fprev = 0
  while k lt 33
    let c = cos(k*w0*tt)
    let s = sin(k*w0*tt)
    let hin = mean(xin*c) - j(mean(xin*s))
    let hout = mean(xout*c) - j(mean(xout*s))
    let h = hout/hin
    let tl = h/(1 - h)
    let mag = mag(tl)
    let ph = 180 + 180/pi*cph(tl)
    let fk = k*250e3
    if pm lt 0 and mag lt 1 and magprev gt 1
      let a = log(magprev)/(log(magprev) - log(mag))
      let pm = phprev + a*(ph - phprev)
      let ugf = fprev*exp(a*log(fk/fprev))
    end
    let magprev = mag
    let phprev = ph
    let fprev = fk
    let k = k + 2
  end
  let ugf_mhz = ugf/1e6
  if $loop = 1
    set dl_pm = "$&pm"
    set dl_ugf = "$&ugf_mhz"
  else
    set sl_pm = "$&pm"
    set sl_ugf = "$&ugf_mhz"
  end
end
* A loop gain that never crosses unity leaves -1, which fails the rows.
echo "dl_pm_deg = $dl_pm"
echo "dl_ugf_mhz = $dl_ugf"
echo "sl_pm_deg = $sl_pm"
echo "sl_ugf_mhz = $sl_ugf"

* start-up: both supplies ramp from 0 in 1 us with IBIAS flowing and CLK running; each current
* has settled once it last leaves the band of 5 % around its value at 3.9 us
alterparam tones=0
alterparam ramp=1
reset
tran 0.1n 4u 0 1n
meas tran vcm_start_v find v(vcm) at=3.9u
meas tran idl_end find i(VIDL) at=3.9u
meas tran islew_end find i(VISL) at=3.9u
let idl_start_ua = 1e6*idl_end
let islew_start_ua = 1e6*islew_end
echo "idl_start_ua = $&idl_start_ua"
echo "islew_start_ua = $&islew_start_ua"
foreach out 1 2
  if $out = 1
    let fin = idl_end
    let iout = i(VIDL)
  else
    let fin = islew_end
    let iout = i(VISL)
  end
  let dev = abs(iout - fin)
  let band = 0.05*fin
  let t_out = 1
  meas tran t_out when dev=$&band cross=LAST
  let settle = 1e6*t_out
  if $out = 1
    echo "idl_settle_us = $&settle"
  else
    echo "islew_settle_us = $&settle"
  end
end

* bias supply current with di_en high and low
alterparam ramp=0
reset
tran 0.1n 1u 0 0.5n
meas tran ion avg i(VDDM) from=0.6u to=1u
meas tran ion5 avg i(VDD5M) from=0.6u to=1u
meas tran vsup avg v(VDD) from=0.6u to=1u
meas tran vsup5 avg v(VDD5) from=0.6u to=1u
let ivdd_on_ua = 1e6*ion
let ivdd5_on_ua = 1e6*ion5
let power_on_uw = 1e6*(ion*vsup + ion5*vsup5)
echo "ivdd_on_ua = $&ivdd_on_ua"
echo "ivdd5_on_ua = $&ivdd5_on_ua"
echo "power_on_uw = $&power_on_uw"
alterparam enable=0
reset
tran 0.1n 1u 0 0.5n
meas tran ioff avg i(VDDM) from=0.6u to=1u
meas tran ioff5 avg i(VDD5M) from=0.6u to=1u
meas tran vsupo avg v(VDD) from=0.6u to=1u
meas tran vsupo5 avg v(VDD5) from=0.6u to=1u
let ivdd_off_ua = 1e6*ioff
let ivdd5_off_ua = 1e6*ioff5
let power_off_uw = 1e6*(ioff*vsupo + ioff5*vsupo5)
echo "ivdd_off_ua = $&ivdd_off_ua"
echo "ivdd5_off_ua = $&ivdd5_off_ua"
echo "power_off_uw = $&power_off_uw"
.endc
.end
