Window block behind the delay line
* Netlists: each block's schematic from netlist/, which signoff substitutes. i_dl comes from an ideal stand-in for the bias block, so the delays run about 4 % short; bench/delay_line.sp times the delay line on the real bias block.
* Measures every window edge against the tap that should set it on both PWM edges, the window widths, the sense reset release and the supply current of the window block.

.include ../netlist/delay_line.spice
.include ../netlist/window.spice
.param vdd=1.8 vdd5=5.0

Vdd VDD 0 {vdd}
Vwin vdd_win 0 {vdd}
Vss VSS 0 0
Idl VDD i_dl {10u*vdd/1.8}

* PWM at 2 MHz, 40 % duty, edges at 20, 220, 520, 720, 1020 and 1220 ns
Vpwm pwm_src 0 pulse(0 {vdd} 20n 200p 200p 199.8n 500n)
Rpwm pwm_src PWM 50

* calibration logic stand-in, 200 ps edges through 50 Ohm
Vearly early_src 0 pwl(0 {vdd} 900n {vdd} 900.2n 0)
Rearly early_src di_early 50
Vlongp longp_src 0 pwl(0 0 580n 0 580.2n {vdd} 700n {vdd} 700.2n 0)
Rlongp longp_src di_long_p 50
Vlongn longn_src 0 pwl(0 0 780n 0 780.2n {vdd} 900n {vdd} 900.2n 0)
Rlongn longn_src di_long_n 50
Vqhi qhi_src 0 pwl(0 0 120n 0 120.2n {vdd} 280n {vdd} 280.2n 0 620n 0 620.2n {vdd} 780n {vdd} 780.2n 0 1120n 0 1120.2n {vdd} 1280n {vdd} 1280.2n 0)
Rqhi qhi_src di_quiet_hi 50
Vqlo qlo_src 0 pwl(0 0 370n 0 370.2n {vdd} 580n {vdd} 580.2n 0 870n 0 870.2n {vdd} 1080n {vdd} 1080.2n 0)
Rqlo qlo_src di_quiet_lo 50

Xdl PWM i_dl pwm_b pwm_d tap1 tap2 VDD VSS delay_line
Cshift pwm_d 0 12f
Csense pwm_b 0 25f
Cwire1 tap1 0 5f
Cwire2 tap2 0 5f

Xdut pwm_b tap1 tap2 di_long_p di_long_n di_early di_quiet_hi di_quiet_lo win_p_long win_p_early win_n_long win_n_early di_rst_b vdd_win VSS window

* integrator switches and the sense switch driver, with wire
Cpl win_p_long 0 25f
Cpe win_p_early 0 25f
Cnl win_n_long 0 25f
Cne win_n_early 0 25f
Crst di_rst_b 0 25f

.save i(Vwin) v(VDD) v(pwm_b) v(tap1) v(tap2) v(win_p_early) v(win_n_early) v(win_p_long) v(win_n_long) v(di_long_p) v(di_long_n) v(di_rst_b)

.control
set num_threads=1
tran 5p 1300n
let half = v(VDD)[0]/2

* edge times after the rising PWM edge at 520 ns
let tbr = -1
let t1r = -1
let t2r = -1
let pon_r = -1
let poff_r = -1
let non_r = -1
let noff_r = -1
let rst_r = -1
meas tran tbr when v(pwm_b)=$&half rise=1 td=515n
meas tran t1r when v(tap1)=$&half rise=1 td=515n
meas tran t2r when v(tap2)=$&half rise=1 td=515n
meas tran pon_r when v(win_p_early)=$&half rise=1 td=515n
meas tran poff_r when v(win_p_early)=$&half fall=1 td=515n
meas tran non_r when v(win_n_early)=$&half rise=1 td=515n
meas tran noff_r when v(win_n_early)=$&half fall=1 td=515n
meas tran rst_r when v(di_rst_b)=$&half rise=1 td=515n

* edge times after the falling PWM edge at 720 ns
let tbf = -1
let t1f = -1
let t2f = -1
let non_f = -1
let noff_f = -1
let pon_f = -1
let poff_f = -1
let rst_f = -1
meas tran tbf when v(pwm_b)=$&half fall=1 td=715n
meas tran t1f when v(tap1)=$&half fall=1 td=715n
meas tran t2f when v(tap2)=$&half fall=1 td=715n
meas tran non_f when v(win_n_early)=$&half rise=1 td=715n
meas tran noff_f when v(win_n_early)=$&half fall=1 td=715n
meas tran pon_f when v(win_p_early)=$&half rise=1 td=715n
meas tran poff_f when v(win_p_early)=$&half fall=1 td=715n
meas tran rst_f when v(di_rst_b)=$&half rise=1 td=715n

* long windows, buffered logic
let lpr = -1
let lpo = -1
let lnr = -1
let lno = -1
meas tran lpr trig v(di_long_p) val=$&half rise=1 targ v(win_p_long) val=$&half rise=1
meas tran lpo trig v(di_long_p) val=$&half fall=1 targ v(win_p_long) val=$&half fall=1
meas tran lnr trig v(di_long_n) val=$&half rise=1 targ v(win_n_long) val=$&half rise=1
meas tran lno trig v(di_long_n) val=$&half fall=1 targ v(win_n_long) val=$&half fall=1

* glitches where an early output must stay low, 1 ns clear of the edges
let pg1 = 9
let pg2 = 9
let ng1 = 9
let ng2 = 9
let ng3 = 9
let dis = 9
let dis2 = 9
if tbr > 0 and t1r > 0 and t2r > 0 and tbf > 0 and t1f > 0 and t2f > 0
  let ta = t1r + 1e-9
  let tb = t1f - 1e-9
  meas tran pg1 max v(win_p_early) from=$&ta to=$&tb
  let ta = t2f + 1e-9
  meas tran pg2 max v(win_p_early) from=$&ta to=1015n
  let tb = t1r - 1e-9
  meas tran ng1 max v(win_n_early) from=516n to=$&tb
  let ta = t2r + 1e-9
  let tb = tbf - 1e-9
  meas tran ng2 max v(win_n_early) from=$&ta to=$&tb
  let ta = t1f + 1e-9
  meas tran ng3 max v(win_n_early) from=$&ta to=1015n
end
meas tran dis max v(win_p_early) from=1015n to=1300n
meas tran dis2 max v(win_n_early) from=1015n to=1300n

* supply current of the window block over one PWM period
let idd = 1
meas tran idd avg i(Vwin) from=500n to=1000n

* edge errors against the taps, ps
if tbr > 0 and pon_r > 0
  let x = (pon_r - tbr)*1e12
  echo "p_on_rise_ps = $&x"
end
if t1r > 0 and poff_r > 0
  let x = (poff_r - t1r)*1e12
  echo "p_off_rise_ps = $&x"
end
if t1r > 0 and non_r > 0
  let x = (non_r - t1r)*1e12
  echo "n_on_rise_ps = $&x"
end
if t2r > 0 and noff_r > 0
  let x = (noff_r - t2r)*1e12
  echo "n_off_rise_ps = $&x"
end
if tbf > 0 and non_f > 0
  let x = (non_f - tbf)*1e12
  echo "n_on_fall_ps = $&x"
end
if t1f > 0 and noff_f > 0
  let x = (noff_f - t1f)*1e12
  echo "n_off_fall_ps = $&x"
end
if t1f > 0 and pon_f > 0
  let x = (pon_f - t1f)*1e12
  echo "p_on_fall_ps = $&x"
end
if t2f > 0 and poff_f > 0
  let x = (poff_f - t2f)*1e12
  echo "p_off_fall_ps = $&x"
end

* window widths, ns, and their error against the taps, ps
if pon_r > 0 and poff_r > 0 and tbr > 0 and t1r > 0
  let x = (poff_r - pon_r)*1e9
  echo "p_w1_ns = $&x"
  let x = ((poff_r - pon_r) - (t1r - tbr))*1e12
  echo "p_w1_err_ps = $&x"
end
if non_r > 0 and noff_r > 0 and t1r > 0 and t2r > 0
  let x = (noff_r - non_r)*1e9
  echo "n_w2_ns = $&x"
  let x = ((noff_r - non_r) - (t2r - t1r))*1e12
  echo "n_w2_err_ps = $&x"
end
if non_f > 0 and noff_f > 0 and tbf > 0 and t1f > 0
  let x = (noff_f - non_f)*1e9
  echo "n_w1_ns = $&x"
  let x = ((noff_f - non_f) - (t1f - tbf))*1e12
  echo "n_w1_err_ps = $&x"
end
if pon_f > 0 and poff_f > 0 and t1f > 0 and t2f > 0
  let x = (poff_f - pon_f)*1e9
  echo "p_w2_ns = $&x"
  let x = ((poff_f - pon_f) - (t2f - t1f))*1e12
  echo "p_w2_err_ps = $&x"
end

* P against N over one period, and the handover at tap1
if pon_r > 0 and poff_r > 0 and pon_f > 0 and poff_f > 0 and non_r > 0 and noff_r > 0 and non_f > 0 and noff_f > 0
  let x = ((poff_r - pon_r) + (poff_f - pon_f) - (noff_r - non_r) - (noff_f - non_f))*1e12
  echo "pn_total_diff_ps = $&x"
  let x = (non_r - poff_r)*1e12
  echo "handover_rise_gap_ps = $&x"
  let x = (pon_f - noff_f)*1e12
  echo "handover_fall_gap_ps = $&x"
end

* sense reset release against pwm_b
if tbr > 0 and rst_r > 0
  let x = (rst_r - tbr)*1e12
  echo "rst_rise_ps = $&x"
end
if tbf > 0 and rst_f > 0
  let x = (rst_f - tbf)*1e12
  echo "rst_fall_ps = $&x"
end

* long window delays
if lpr > 0 and lpo > 0 and lnr > 0 and lno > 0
  let x = lpr*1e12
  echo "long_p_rise_ps = $&x"
  let x = lpo*1e12
  echo "long_p_fall_ps = $&x"
  let x = lnr*1e12
  echo "long_n_rise_ps = $&x"
  let x = lno*1e12
  echo "long_n_fall_ps = $&x"
end

* largest level where an early output must be low, mV
let x = pg1
if pg2 > x
  let x = pg2
end
if ng1 > x
  let x = ng1
end
if ng2 > x
  let x = ng2
end
if ng3 > x
  let x = ng3
end
if x < 5
  let x = x*1e3
  echo "glitch_mv = $&x"
end
let x = dis
if dis2 > x
  let x = dis2
end
if x < 5
  let x = x*1e3
  echo "disabled_mv = $&x"
end
if idd < 0
  let x = -idd*1e6
  echo "idd_ua = $&x"
end
.endc

.end
