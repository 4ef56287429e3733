mote-null early trial under mismatch: skew read as zero with equal edges
* Netlists: each block's schematic from netlist/, which signoff substitutes.
* One mismatch sample per run; the row takes 3 sigma about the mean over the samples, so the
* skew-equivalent offset of the early trial is what remains after the nominal false skew.
* V_SW and an ideal inverse V_CP stand in for the buck and the slew buffer, as in bench/early.sp.
.include ../netlist/bias.spice
.include ../netlist/sense.spice
.include ../netlist/ota_fc.spice
.include ../netlist/integrator.spice
.include ../netlist/comparator.spice
.include ../netlist/delay_line.spice
.include ../netlist/window.spice
.param vdd=1.8 vdd5=5.0

.include early_front.inc

.control
set num_threads=1

* equal edges, C_CAN equal to C_SUB of 6 pF, V_CP 40 ps early and 40 ps late
alterparam edges=0
alterparam csub_pf=6
alterparam cerr_pf=0
alterparam skew_ps=-40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set low = "$&pn"

alterparam skew_ps=40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set high = "$&pn"

let slope = ($high - $low)/80
let offset_skew_ps = -40 - $low/slope
echo "equal edges: P - N $low mV at -40 ps, $high mV at 40 ps"
echo "offset_skew_ps = $&offset_skew_ps"
.endc
.end
