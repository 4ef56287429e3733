mote-null early trial under mismatch: skew read as zero with equal edges
* Netlists: each block's schematic from netlist/, which signoff substitutes.
* One mismatch sample per run; the row takes 3 sigma about the mean over the samples, so the
* skew-equivalent offset of the early trial is what remains after the nominal false skew.
* One trial at zero skew per sample: its P - N is referred to skew by the nominal early gain with
* equal edges and 6 pF, the mean slope of P - N over -40 and +40 ps in six samples at tt
* (0.238 to 0.260 mV/ps, schematic). A sample's own slope differs from it by under 5 %, which
* moves a 20 ps offset by under 1 ps, and one trial in place of two halves the run.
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
let gain_mv_per_ps = 0.25

* the front's defaults: equal edges, C_CAN equal to C_SUB of 6 pF, V_CP on time
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
let offset_skew_ps = -pn/gain_mv_per_ps
echo "equal edges: P - N $&pn mV at 0 ps"
echo "offset_skew_ps = $&offset_skew_ps"
.endc
.end
