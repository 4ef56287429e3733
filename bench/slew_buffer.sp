slew buffer midpoint, steps and edges over the slew code
* Netlists: each block as signoff supplies it, the schematic from netlist/ or, where the configuration gives a layout, its extraction.
* Measures the b_fix midpoint delay from level_shifter in for every slew code, with its steps, range, edges, rise and fall difference, level shifter delays and VDD5 power, and the spread of every slice's midpoint about b_fix's with all bits on.

.param vdd=1.8 vdd5=5.0
.param scode=8 shalf=0 ccode=14 chalf=1

.include ../netlist/level_shifter.spice
.include ../netlist/slew_buffer.spice
.include ../netlist/cap_bank.spice

* supplies
vdd VDD 0 {vdd}
vdd5 VDD5 0 {vdd5}

* i_slew stand-in
* The bias block makes i_slew from a MIM capacitor switched at CLK, so it follows VDD5 and the
* MIM corner. The corner factor is read from the kit's MIM area parameters for a 0.25 pF unit.
.param mim_factor={sw_cap_mim_ca*pow(11.03+sw_cap_mim_dw*1e6, 2)/(2e-15*pow(11.18, 2))}
ibias VDD i_slew {10u*vdd5/5*mim_factor}
rbias i_slew 0 1g

* pwm_d stand-in, 2 MHz at 40 % duty
vpwm pwm_src 0 pulse(0 {vdd} 20n 200p 200p 199.8n 500n)
rpwm pwm_src pwm_d 50

* static codes
vs3 s3 0 {vdd*(floor(scode/8)-2*floor(scode/16))}
vs2 s2 0 {vdd*(floor(scode/4)-2*floor(scode/8))}
vs1 s1 0 {vdd*(floor(scode/2)-2*floor(scode/4))}
vs0 s0 0 {vdd*(scode-2*floor(scode/2))}
vsh sh 0 {vdd*shalf}
vc4 c4 0 {vdd*(floor(ccode/16)-2*floor(ccode/32))}
vc3 c3 0 {vdd*(floor(ccode/8)-2*floor(ccode/16))}
vc2 c2 0 {vdd*(floor(ccode/4)-2*floor(ccode/8))}
vc1 c1 0 {vdd*(floor(ccode/2)-2*floor(ccode/4))}
vc0 c0 0 {vdd*(ccode-2*floor(ccode/2))}
vch ch 0 {vdd*chalf}
ven en 0 {vdd}
rs3 s3 di_scode3 1k
rs2 s2 di_scode2 1k
rs1 s1 di_scode1 1k
rs0 s0 di_scode0 1k
rsh sh di_shalf 1k
rc4 c4 di_ccode4 1k
rc3 c3 di_ccode3 1k
rc2 c2 di_ccode2 1k
rc1 c1 di_ccode1 1k
rc0 c0 di_ccode0 1k
rch ch di_chalf 1k
ren en di_cp_en 1k

* v_cp path
xls pwm_d ls_out ls_outb VDD VDD5 0 level_shifter
xsb ls_out ls_outb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2
+ di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 0 slew_buffer
xcb PIN b_fix b_half b4 b3 b2 b1 b0 0 cap_bank

* routes of the top level, as in mote_null
cw_shift_out ls_out 0 10f
cw_shift_outb ls_outb 0 10f
cw_b_fix b_fix 0 25f
cw_b_half b_half 0 10f
cw_b4 b4 0 40f
cw_b3 b3 0 25f
cw_b2 b2 0 15f
cw_b1 b1 0 10f
cw_b0 b0 0 10f

* pin network
vpull pull 0 5
rpull pull PIN 2k
cpin PIN 0 100p
csub PIN 0 11p

.save v(pwm_d) v(ls_out) v(b_fix) v(b_half) v(b4) v(b3) v(b2) v(b1) v(b0) v(VDD) v(VDD5) i(vdd5)
.option klu

.control
set num_threads=1
let nrun = 24
let rise = vector(nrun)*0 - 1
let fall = vector(nrun)*0 - 1
let edge_up = vector(nrun)*0 - 1
let edge_down = vector(nrun)*0 - 1
let ok = vector(nrun)*0
let ls_r = -1
let ls_f = -1
let pwr = -1
let spread = vector(6)*0 - 1
let spread_ok = 1

* runs 0 to 15 step the slew code, run 16 adds the half step at code 8,
* runs 17 and 18 repeat code 8 with ccode 0 and 31, runs 19 and 20 are codes 0 and 15
* with the half step, runs 21 to 23 are codes 0, 8 and 15 with every slice on
* Only run 8 covers a whole period, for the power; the others stop after both edges.
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  if $run < 16
    alterparam scode = $run
  end
  if $run = 16
    alterparam scode = 8
    alterparam shalf = 1
  end
  if $run = 17
    alterparam shalf = 0
    alterparam ccode = 0
  end
  if $run = 18
    alterparam ccode = 31
  end
  if $run = 19
    alterparam ccode = 14
    alterparam scode = 0
    alterparam shalf = 1
  end
  if $run = 20
    alterparam scode = 15
  end
  if $run = 21
    alterparam ccode = 31
    alterparam shalf = 0
    alterparam scode = 0
  end
  if $run = 22
    alterparam scode = 8
  end
  if $run = 23
    alterparam scode = 15
  end
  let tstop = 245e-9
  if $run = 8
    let tstop = 515e-9
  end
  reset
  tran 20p $&tstop 0 40p
  let hv = v(VDD)[0]/2
  let h5 = v(VDD5)[0]/2
  let l5 = v(VDD5)[0]*0.1
  let u5 = v(VDD5)[0]*0.9
  let tf = -1
  let tr = -1
  let ef = -1
  let er = -1
  meas tran tf trig v(pwm_d) val=$&hv rise=1 targ v(b_fix) val=$&h5 fall=1
  meas tran tr trig v(pwm_d) val=$&hv fall=1 targ v(b_fix) val=$&h5 rise=1
  meas tran ef trig v(b_fix) val=$&u5 fall=1 targ v(b_fix) val=$&l5 fall=1
  meas tran er trig v(b_fix) val=$&l5 rise=1 targ v(b_fix) val=$&u5 rise=1
  if tf > 0
    if tr > 0
      if ef > 0
        if er > 0
          let ok[$run] = 1
        end
      end
    end
  end

  * each slice's midpoint against b_fix's, both edges
  * A failed measurement keeps its 1 s start value, which fails the figure.
  if $run > 20
    let slice = 0
    foreach node b_half b4 b3 b2 b1 b0
      let df = 1
      let dr = 1
      meas tran df trig v(b_fix) val=$&h5 fall=1 targ v($node) val=$&h5 fall=1
      meas tran dr trig v(b_fix) val=$&h5 rise=1 targ v($node) val=$&h5 rise=1
      if abs(df) gt 1e-6
        let spread_ok = 0
      end
      if abs(dr) gt 1e-6
        let spread_ok = 0
      end
      if abs(df) gt spread[slice]
        let spread[slice] = abs(df)
      end
      if abs(dr) gt spread[slice]
        let spread[slice] = abs(dr)
      end
      let slice = slice + 1
    end
  end
  let fall[$run] = tf
  let rise[$run] = tr
  let edge_down[$run] = ef
  let edge_up[$run] = er
  if $run = 8
    let lr = -1
    let lf = -1
    let pv = 1
    meas tran lr trig v(pwm_d) val=$&hv rise=1 targ v(ls_out) val=$&h5 rise=1
    meas tran lf trig v(pwm_d) val=$&hv fall=1 targ v(ls_out) val=$&h5 fall=1
    meas tran pv avg i(vdd5) from=15n to=515n
    let ls_r = lr
    let ls_f = lf
    if pv < 0
      let pwr = -pv*v(VDD5)[0]
    end
  end
  destroy
end

setplot const
let mid = (rise + fall)/2
let all_ok = 1
let k = 0
while k < 17
  if ok[k] = 0
    let all_ok = 0
  end
  let k = k + 1
end

let k = 0
while k < 16
  if ok[k] = 1
    let m = mid[k]*1e9
    echo "mid_ns_$&k = $&m"
  end
  let k = k + 1
end
if ok[8] = 1
  let m = mid[8]*1e9
  echo "mid8_ns = $&m"
end
if ok[16] = 1
  let m = mid[16]*1e9
  echo "mid_half_ns = $&m"
end
if ok[17] = 1
  let m = mid[17]*1e9
  echo "mid_ccode0_ns = $&m"
end
if ok[18] = 1
  let m = mid[18]*1e9
  echo "mid_ccode31_ns = $&m"
end
if ok[19] = 1
  let m = mid[19]*1e9
  echo "mid_half0_ns = $&m"
end
if ok[20] = 1
  let m = mid[20]*1e9
  echo "mid_half15_ns = $&m"
end

* figures over the code range need every run in it
if all_ok = 1
  let steps = mid[0,14] - mid[1,15]
  let x = vecmin(steps)*1e12
  echo "step_min_ps = $&x"
  let x = vecmax(steps)*1e12
  echo "step_max_ps = $&x"
  let x = (mid[0] - mid[15])*1e9
  echo "range_ns = $&x"
  let rf = abs(rise[0,16] - fall[0,16])
  let x = vecmax(rf)*1e12
  echo "risefall_max_ps = $&x"
  let e1 = vecmin(edge_up[0,16])
  let e2 = vecmin(edge_down[0,16])
  let x = e1*1e9
  if e2 < e1
    let x = e2*1e9
  end
  echo "edge_min_ns = $&x"
  let e1 = vecmax(edge_up[0,16])
  let e2 = vecmax(edge_down[0,16])
  let x = e1*1e9
  if e2 > e1
    let x = e2*1e9
  end
  echo "edge_max_ns = $&x"
end
if ok[21] = 1
  if ok[22] = 1
    if ok[23] = 1
      if spread_ok = 1
        let x = spread[0]*1e12
        echo "spread_half_ps = $&x"
        let x = spread[1]*1e12
        echo "spread_b4_ps = $&x"
        let x = spread[2]*1e12
        echo "spread_b3_ps = $&x"
        let x = spread[3]*1e12
        echo "spread_b2_ps = $&x"
        let x = spread[4]*1e12
        echo "spread_b1_ps = $&x"
        let x = spread[5]*1e12
        echo "spread_b0_ps = $&x"
        let x = vecmax(spread)*1e12
        echo "slice_spread_ps = $&x"
      end
    end
  end
end
if ls_r > 0
  let x = ls_r*1e12
  echo "ls_rise_ps = $&x"
end
if ls_f > 0
  let x = ls_f*1e12
  echo "ls_fall_ps = $&x"
  if ls_r > 0
    let x = abs(ls_r - ls_f)*1e12
    echo "ls_mismatch_ps = $&x"
  end
end
if pwr > 0
  let x = pwr*1e3
  echo "power_mw = $&x"
end
.endc
.end
