integrator long and early trials through the sense chain
* Netlists: each block's schematic from netlist/, which signoff substitutes.
* Measures how far the P and N integrators move apart in long and early trials driven from a real pin network, and how flat the early weight is (bench/integrator_flat.sp repeats the last for its row).
.include ../netlist/bias.spice
.include ../netlist/sense.spice
.include ../netlist/ota_fc.spice
.include ../netlist/integrator.spice
.param vdd=1.8 vdd5=5.0

.include integrator_front.inc

.control
set num_threads=1
save vout_p vout_n vsense pin vcm i(VDDS) i(VDDP) i(VDD5S) i(VDD5P)

* long trial, C_CAN 0.25 pF short of C_SUB = 6 pF, read 10 ns before the next trial would start
tran 0.1n 2.52u 0 5n
meas tran vcm_v find v(vcm) at=1.4u
meas tran lp0 find v(vout_p) at=1.508u
meas tran ln0 find v(vout_n) at=1.508u
meas tran lp1 find v(vout_p) at=2.5u
meas tran ln1 find v(vout_n) at=2.5u
meas tran is avg i(VDDS) from=1.2u to=1.48u
meas tran ii avg i(VDDP) from=1.2u to=1.48u
meas tran is5 avg i(VDD5S) from=1.2u to=1.48u
meas tran ii5 avg i(VDD5P) from=1.2u to=1.48u
let sense_on_ua = -1e6*is
let int_on_ua = -1e6*ii
let sense5_on_ua = -1e6*is5
let int5_on_ua = -1e6*ii5
echo "sense_on_ua = $&sense_on_ua"
echo "int_on_ua = $&int_on_ua"
echo "sense5_on_ua = $&sense5_on_ua"
echo "int5_on_ua = $&int5_on_ua"
let long_p_mv = 1000*(lp1-lp0)
let long_n_mv = 1000*(ln1-ln0)
let long_dv_mv = long_n_mv - long_p_mv
let long_apart = (long_p_mv lt 0) and (long_n_mv gt 0)
echo "long_p_mv = $&long_p_mv"
echo "long_n_mv = $&long_n_mv"
echo "long_dv_mv = $&long_dv_mv"
echo "long_apart = $&long_apart"

* long trial with C_SUB = 16 pF against the 4 pF fixed part alone
alterparam csub=16p
alterparam cerr=-12p
alterparam rsta=2.51u
reset
tran 0.1n 3.01u 0 5n
meas tran bp0 find v(vout_p) at=1.508u
meas tran bn0 find v(vout_n) at=1.508u
meas tran bp1 find v(vout_p) at=2.5u
meas tran bn1 find v(vout_n) at=2.5u
let big_p_mv = 1000*(bp1-bp0)
let big_n_mv = 1000*(bn1-bn0)
let big_apart = (big_p_mv lt 0) and (big_n_mv gt 0)
echo "big_p_mv = $&big_p_mv"
echo "big_n_mv = $&big_n_mv"
echo "big_apart = $&big_apart"
meas tran rp find v(vout_p) at=3u
meas tran rn find v(vout_n) at=3u
meas tran rcm find v(vcm) at=3u
let reset_p_mv = 1000*(rp - rcm)
let reset_n_mv = 1000*(rn - rcm)
echo "reset_p_mv = $&reset_p_mv"
echo "reset_n_mv = $&reset_n_mv"

* early trial, V_CP 75 ps late with 6 pF
alterparam rsta=1
alterparam csub=6p
alterparam cerr=0
alterparam lon=0
alterparam eon=1
alterparam skew=75p
reset
tran 0.1n 3.52u 0 5n
meas tran ep0 find v(vout_p) at=1.508u
meas tran en0 find v(vout_n) at=1.508u
meas tran ep1 find v(vout_p) at=3.5u
meas tran en1 find v(vout_n) at=3.5u
let early_p_mv = 1000*(ep1-ep0)
let early_n_mv = 1000*(en1-en0)
let early_dv_mv = early_n_mv - early_p_mv
let early_apart = (early_p_mv lt 0) and (early_n_mv gt 0)
echo "early_p_mv = $&early_p_mv"
echo "early_n_mv = $&early_n_mv"
echo "early_dv_mv = $&early_dv_mv"
echo "early_apart = $&early_apart"

* early trial without skew, the floor of the flatness runs
alterparam skew=0
reset
tran 0.1n 3.52u 0 5n
meas tran zp0 find v(vout_p) at=1.508u
meas tran zn0 find v(vout_n) at=1.508u
meas tran zp1 find v(vout_p) at=3.5u
meas tran zn1 find v(vout_n) at=3.5u
meas tran zarea integ v(vsense) from=1.5101u to=1.5212u
meas tran zpin integ v(pin) from=1.5101u to=1.5212u
let zero_p_mv = 1000*(zp1-zp0)
set zero_p = "$&zero_p_mv"
set zero_area = "$&zarea"
set zero_pin = "$&zpin"
let early_zero_mv = 1000*((zn1-zn0)-(zp1-zp0))
echo "early_zero_mv = $&early_zero_mv"

* the same test pulse early and late in the P window W1, each step divided by its area at vsense in W1
alterparam apulse=1
alterparam tpulse=1n
reset
tran 0.1n 3.52u 0 5n
meas tran ap0 find v(vout_p) at=1.508u
meas tran ap1 find v(vout_p) at=3.5u
meas tran aarea integ v(vsense) from=1.5101u to=1.5212u
meas tran apin integ v(pin) from=1.5101u to=1.5212u
let k_div = (aarea - $zero_area)/(apin - $zero_pin)
echo "k_div = $&k_div"
let early_pulse_mv = 1000*(ap1-ap0) - $zero_p
let early_weight = early_pulse_mv/(1e12*(aarea - $zero_area))
set early_pulse = "$&early_pulse_mv"
set early_w = "$&early_weight"
alterparam tpulse=9.5n
reset
tran 0.1n 3.52u 0 5n
meas tran cp0 find v(vout_p) at=1.508u
meas tran cp1 find v(vout_p) at=3.5u
meas tran carea integ v(vsense) from=1.5101u to=1.5212u
let late_pulse_mv = 1000*(cp1-cp0) - $zero_p
let late_weight = late_pulse_mv/(1e12*(carea - $zero_area))
let flat_pct = 100*($early_w - late_weight)/$early_w
echo "early_pulse_mv = $early_pulse"
echo "late_pulse_mv = $&late_pulse_mv"
echo "flat_pct = $&flat_pct"

* supply ramp with the pin pull-up already at 5 V and V_SW switching alone
alterparam apulse=0
alterparam eon=0
alterparam cpon=0
alterparam ramp=1
reset
tran 0.1n 3u 0 5n
meas tran vsense_max_v max v(vsense)
meas tran vsense_min_v min v(vsense)

* supply currents with di_en low
alterparam cpon=1
alterparam ramp=0
alterparam enable=0
reset
tran 0.1n 0.6u 0 5n
meas tran iso avg i(VDDS) from=0.3u to=0.5u
meas tran iio avg i(VDDP) from=0.3u to=0.5u
meas tran iso5 avg i(VDD5S) from=0.3u to=0.5u
meas tran iio5 avg i(VDD5P) from=0.3u to=0.5u
let sense_off_ua = -1e6*iso
let int_off_ua = -1e6*iio
let sense5_off_ua = -1e6*iso5
let int5_off_ua = -1e6*iio5
echo "sense_off_ua = $&sense_off_ua"
echo "int_off_ua = $&int_off_ua"
echo "sense5_off_ua = $&sense5_off_ua"
echo "int5_off_ua = $&int5_off_ua"
.endc
.end
