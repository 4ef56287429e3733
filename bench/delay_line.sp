Delay line on the bias block, with the window block and the switching node
* Netlists: each block's schematic from netlist/, which signoff substitutes; no layout is extracted yet.
* Measures the delays of pwm_b, pwm_d, tap1 and tap2 from PWM on both edges, the early-window centre
* and its distance from the midpoint of V_SW with 6 pF, and the W2 window against half of W1.

.include ../netlist/bias.spice
.include ../netlist/delay_line.spice
.include ../netlist/window.spice
.param vdd=1.8 vdd5=5.0

* supplies, the delay line on its own source
Vdd VDD 0 {vdd}
Vdl vdd_dl 0 {vdd}
Vdd5 VDD5 0 {vdd5}
Vss VSS 0 0

* bias current and logic clock from real sources
Ibias 0 ibias_src 10u
Rbias_out ibias_src 0 20meg
Rbias ibias_src IBIAS 1k
Vclk clk_src 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
Rclk clk_src CLK 50
Ven en_src 0 {vdd}
Ren en_src di_en 1k

* bias block with the loads of its other outputs
Xbias IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 VSS bias
Cvcm vcm 0 2p
Xslew_diode i_slew i_slew 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Cw_i_dl i_dl 0 20f
Cw_i_slew i_slew 0 50f

* PWM at 2 MHz, 40 % duty, from 2.02 us when i_dl has settled from the operating point
Vpwm pwm_src 0 pulse(0 {vdd} 2.02u 200p 200p 199.8n 500n)
Rpwm pwm_src PWM 50

Xdut PWM i_dl pwm_b pwm_d tap1 tap2 vdd_dl VSS delay_line

* loads
Xwin pwm_b tap1 tap2 VSS VSS VDD VSS VSS wpl wpe wnl wne rst VDD VSS window
Cwpl wpl 0 25f
Cwpe wpe 0 25f
Cwnl wnl 0 25f
Cwne wne 0 25f
Crst rst 0 25f
Csense pwm_b 0 25f
Cshift pwm_d 0 12f
Cwire1 tap1 0 5f
Cwire2 tap2 0 5f

* switching node, 4 ns after the PWM midpoint at 2 V/ns through 50 Ohm into 6 pF on the pin
Vsw sw_src 0 pulse(0 {vdd5} {2.02u + 4.1n} {vdd5*0.5n} {vdd5*0.5n} {200n - vdd5*0.5n} 500n)
Rsw sw_src vsw 50
Csub vsw PIN 6p
Vbus bus 0 5
Rbus bus PIN 2k
Cbus PIN 0 100p

.save v(PWM) v(pwm_b) v(pwm_d) v(tap1) v(tap2) v(vsw) v(VDD) v(VDD5)

.control
set num_threads=1
tran 50p 2.26u 1.95u
let half = v(VDD)[0]/2
let half5 = v(VDD5)[0]/2

let d_b_r = -1
let d_b_f = -1
let d_d_r = -1
let d_d_f = -1
let d_1_r = -1
let d_1_f = -1
let d_2_r = -1
let d_2_f = -1
let d_sw_r = -1
let d_sw_f = -1
meas tran d_b_r trig v(PWM) val=$&half rise=1 targ v(pwm_b) val=$&half rise=1
meas tran d_b_f trig v(PWM) val=$&half fall=1 targ v(pwm_b) val=$&half fall=1
meas tran d_d_r trig v(PWM) val=$&half rise=1 targ v(pwm_d) val=$&half rise=1
meas tran d_d_f trig v(PWM) val=$&half fall=1 targ v(pwm_d) val=$&half fall=1
meas tran d_1_r trig v(PWM) val=$&half rise=1 targ v(tap1) val=$&half rise=1
meas tran d_1_f trig v(PWM) val=$&half fall=1 targ v(tap1) val=$&half fall=1
meas tran d_2_r trig v(PWM) val=$&half rise=1 targ v(tap2) val=$&half rise=1
meas tran d_2_f trig v(PWM) val=$&half fall=1 targ v(tap2) val=$&half fall=1
meas tran d_sw_r trig v(PWM) val=$&half rise=1 targ v(vsw) val=$&half5 rise=1
meas tran d_sw_f trig v(PWM) val=$&half fall=1 targ v(vsw) val=$&half5 fall=1

* figures
if d_b_r > 0
  let x = d_b_r*1e9
  echo "pwm_b_rise_ns = $&x"
end
if d_b_f > 0
  let x = d_b_f*1e9
  echo "pwm_b_fall_ns = $&x"
end
if d_d_r > 0
  let x = d_d_r*1e9
  echo "pwm_d_rise_ns = $&x"
end
if d_d_f > 0
  let x = d_d_f*1e9
  echo "pwm_d_fall_ns = $&x"
end
if d_1_r > 0
  let x = d_1_r*1e9
  echo "tap1_rise_ns = $&x"
end
if d_1_f > 0
  let x = d_1_f*1e9
  echo "tap1_fall_ns = $&x"
end
if d_2_r > 0
  let x = d_2_r*1e9
  echo "tap2_rise_ns = $&x"
end
if d_2_f > 0
  let x = d_2_f*1e9
  echo "tap2_fall_ns = $&x"
end

* rise minus fall at each output
if d_d_r > 0 and d_d_f > 0
  let x = (d_d_r - d_d_f)*1e12
  echo "pwm_d_skew_ps = $&x"
end
if d_1_r > 0 and d_1_f > 0
  let x = (d_1_r - d_1_f)*1e12
  echo "tap1_skew_ps = $&x"
end
if d_2_r > 0 and d_2_f > 0
  let x = (d_2_r - d_2_f)*1e12
  echo "tap2_skew_ps = $&x"
end

* early-window centre against the midpoint of V_SW, both as the mean of the two edges
if d_b_r > 0 and d_1_r > 0 and d_b_f > 0 and d_1_f > 0
  let centre = (d_b_r + d_1_r + d_b_f + d_1_f)*0.25e9
  echo "centre_ns = $&centre"
  if d_sw_r > 0 and d_sw_f > 0
    let mid = (d_sw_r + d_sw_f)*0.5e9
    let x = 1000*(centre - mid)
    echo "vsw_mid_ns = $&mid"
    echo "centre_error_ps = $&x"
  end
end

* W1 from pwm_b to tap1 and W2 from tap1 to tap2, W2 against half of W1
if d_b_r > 0 and d_1_r > 0 and d_2_r > 0 and d_b_f > 0 and d_1_f > 0 and d_2_f > 0
  let w1 = (d_1_r + d_1_f - d_b_r - d_b_f)*0.5e9
  let w2 = (d_2_r + d_2_f - d_1_r - d_1_f)*0.5e9
  let x = 1000*(w2 - w1/2)
  echo "w1_ns = $&w1"
  echo "w2_ns = $&w2"
  echo "w2_error_ps = $&x"
end
.endc

.end
