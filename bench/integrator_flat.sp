integrator early weight: one test pulse early and one late in the window
* Netlists: each block's schematic from netlist/, which signoff substitutes.
* Prints flat_pct, how much more a pulse 1 ns into W1 counts than one 9.5 ns in, each per its area at vsense.
.include ../netlist/bias.spice
.include ../netlist/sense.spice
.include ../netlist/ota_fc.spice
.include ../netlist/integrator.spice
.param vdd=1.8 vdd5=5.0

.include integrator_front.inc

.control
set num_threads=1
save vout_p vout_n vsense pin

alterparam lon=0
alterparam eon=1
alterparam csub=6p
alterparam cerr=0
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
.endc
.end
