mote-null loop: calibration from EN, then reduction at 2 MHz, edge skew and power after DONE
* Netlists: each block's schematic from netlist/ and the extracted layout of the drawn core, which signoff substitutes.
* Runs the whole circuit (every analog block as transistors, the calibration
* logic through d_cosim) and writes the pin over 4 periods before EN and 4
* periods starting one period after DONE, for tools/reduction.tcl.

.include ../netlist/mote_null.spice

.param vdd=1.8 vdd5=5.0 csub_pf=10.25 ripple_mvpp=0
.param t_pwm=1.2u t_en=4.05u
.param t_sw={t_pwm + 4.1n}

* supplies, ramped from 0 in 1 us, with 10 MHz ripple in series with VDD
vvdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
vripple vdd_rippled vdd_ramp pulse({-ripple_mvpp/2000} {ripple_mvpp/2000} 1.2u 2n 2n 48n 100n)
vvdd vdd_rippled vdd_in dc 0
rvdd vdd_in VDD 0.1
vvdd5_ramp vdd5_ramp 0 pwl(0 0 1u {vdd5})
vvdd5 vdd5_ramp vdd5_in dc 0
rvdd5 vdd5_in VDD5 0.1

* measurement thresholds
vhalf half 0 {vdd/2}
vhalf5 half5 0 {vdd5/2}

* bias current from a real source
ibias 0 ibias_src pwl(0 0 1u 10u)
rbias_out ibias_src 0 20meg
rbias ibias_src IBIAS 1k

* buck PWM command, 2 MHz, 40 % duty
vpwm pwm_src 0 pulse(0 {vdd} {t_pwm} 200p 200p 199.8n 500n)
rpwm pwm_src PWM 50

* switching node: PWM delayed by 4 ns, 2 V/ns, 50 Ohm into C_SUB
vsw sw_src 0 pulse(0 {vdd5} {t_sw} {vdd5*0.5n} {vdd5*0.5n} {200n - vdd5*0.5n} 500n)
rsw sw_src vsw 50
csub vsw PIN {csub_pf*1p}

* protected pin, recessive
vbus bus 0 pwl(0 0 1u 5)
rbus bus PIN 2k
cbus PIN 0 100p

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 1.507u 200p 200p 9.8n 20n)
rclk clk_src CLK 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vdd})
ren en_src EN 50

xdut PIN PWM CLK EN IBIAS DONE CCODE4 CCODE3 CCODE2 CCODE1 CCODE0 SCODE3 SCODE2 SCODE1 SCODE0
+ VDD VDD5 VSS mote_null
vvss VSS 0 dc 0

* output pins into a tester's input
cdone DONE 0 1p
ccode4 CCODE4 0 1p
ccode3 CCODE3 0 1p
ccode2 CCODE2 0 1p
ccode1 CCODE1 0 1p
ccode0 CCODE0 0 1p
cscode3 SCODE3 0 1p
cscode2 SCODE2 0 1p
cscode1 SCODE1 0 1p
cscode0 SCODE0 0 1p

.save v(half) v(half5) v(PIN) v(vsw) v(DONE) v(EN) v(VDD) v(VDD5) i(vvdd) i(vvdd5)
+ v(xdut.vout_p) v(xdut.vout_n) v(xdut.di_strobe) v(xdut.do_cmp)
+ v(xdut.di_chalf) v(xdut.b_fix) v(xdut.b_half) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
+ v(CCODE4) v(CCODE3) v(CCODE2) v(CCODE1) v(CCODE0) v(SCODE3) v(SCODE2) v(SCODE1) v(SCODE0)

.option klu

.control
set num_threads=1

* ngspice lowers trtol to 1 for the whole circuit because of the co-simulated logic,
* and xtrtol gives the analog devices their own. At 2 the loop at tt with 6, 10.25 and
* 16 pF and at ss 125 C with 6 pF lands on the same codes as at 1, with every slice's
* edges within 4.2 ps and the reduction within 0.005 dB, in 0.77 of the time points,
* and it keeps every signoff point's codes, but moves the worst skew by up to 23 ps at
* ss_cold; at 3, 4 and 7 the edges moved by up to 35 ps at tt (doc/failures.rst, Run
* time of the loop).
set xtrtol=2

* DONE comes 24 periods after EN at 4.05 us, and the run ends after one more
* period and the four measured ones.
let periods = 4
let t_stop = 18.7u
tran 0.25n $&t_stop 0 2n

* calibration time
* A run whose DONE never rises reports its whole length as the calibration
* time and is measured over its last four periods.
let level = v(half)[0]
let level5 = v(half5)[0]
meas tran t_en when v(EN)=$&level rise=1
let last = length(time) - 1
let t_end = time[last]
let t_done = t_end
let cal_time_us = t_end / 1u
let done_at = -1
meas tran done_at when v(DONE)=$&level rise=1
if done_at gt 0
  let t_done = done_at
  let cal_time_us = (t_done - t_en) / 1u
end
echo "cal_time_us = $&cal_time_us"

* measured periods start 50 ns before a rising PWM edge, away from every edge
let t_record = periods * 500n
let t_from = 1.2u - 50n + 500n * ceil((t_done + 500n - 1.2u + 50n) / 500n)
if t_from + t_record gt t_end
  let t_from = 1.2u - 50n + 500n * floor((t_end - t_record - 1.2u + 50n) / 500n)
end

* landing codes
let ccode = 16 * (v(CCODE4)[last] gt 0.9) + 8 * (v(CCODE3)[last] gt 0.9)
let ccode = ccode + 4 * (v(CCODE2)[last] gt 0.9) + 2 * (v(CCODE1)[last] gt 0.9)
let ccode = ccode + (v(CCODE0)[last] gt 0.9)
let scode = 8 * (v(SCODE3)[last] gt 0.9) + 4 * (v(SCODE2)[last] gt 0.9)
let scode = scode + 2 * (v(SCODE1)[last] gt 0.9) + (v(SCODE0)[last] gt 0.9)
echo "ccode = $&ccode"
echo "scode = $&scode"

* integrator outputs and decision at every strobe
echo "strobe  time_us  vout_p  vout_n  cmp"
let strobe = 1
while strobe lt 12
  let strobe_at = -1
  meas tran strobe_at when v(xdut.di_strobe)=$&level rise=$&strobe
  if strobe_at lt 0
    break
  end
  meas tran strobe_p find v(xdut.vout_p) at=$&strobe_at
  meas tran strobe_n find v(xdut.vout_n) at=$&strobe_at
  let read_at = strobe_at + 20n
  meas tran strobe_cmp find v(xdut.do_cmp) at=$&read_at
  let strobe_us = strobe_at / 1u
  echo "strobe $&strobe $&strobe_us $&strobe_p $&strobe_n $&strobe_cmp"
  let strobe = strobe + 1
end

* slices that the codes drive
let driven = vector(7)
let driven[0] = 1
let driven[1] = v(xdut.di_chalf)[last] gt level
let driven[2] = v(CCODE4)[last] gt 0.9
let driven[3] = v(CCODE3)[last] gt 0.9
let driven[4] = v(CCODE2)[last] gt 0.9
let driven[5] = v(CCODE1)[last] gt 0.9
let driven[6] = v(CCODE0)[last] gt 0.9
.endc

.include ../tools/skew.inc

.control
* power from both supplies over the measured periods
let t_to = t_from + t_record
let supply_power = v(VDD) * i(vvdd) + v(VDD5) * i(vvdd5)
meas tran power_w avg supply_power from=$&t_from to=$&t_to
let power_mw = power_w / 1m
echo "power_mw = $&power_mw"

* pin records for the reduction measurement, on a 0.25 ns grid, the disabled
* one ending before EN
let samples = floor(t_record / 0.25n + 0.5)
linearize v(PIN)
let step = 0.25n
let first = floor((tran1.t_en - 50n - tran1.t_record) / step + 0.5)
let last = first + tran1.samples - 1
let disabled_time = time[$&first, $&last]
let disabled_pin = v(PIN)[$&first, $&last]
let first = floor(tran1.t_from / step + 0.5)
let last = first + tran1.samples - 1
let enabled_time = time[$&first, $&last]
let enabled_pin = v(PIN)[$&first, $&last]
setplot new
let time = tran2.disabled_time
let pin = tran2.disabled_pin
setscale time
wrdata pin_disabled.txt pin
setplot new
let time = tran2.enabled_time
let pin = tran2.enabled_pin
setscale time
wrdata pin_enabled.txt pin
.endc

.end
