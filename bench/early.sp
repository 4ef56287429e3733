mote-null early trial through the real front end
* Netlists: each block's schematic from netlist/, which signoff substitutes.
* Measures the skew that an early trial reads as zero for unequal edges and for a C_CAN step, and P - N per 100 ps of skew.
* V_SW and an ideal inverse V_CP stand in for the buck and the slew buffer as bench sources, each through 50 Ohm with finite edges.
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

* Each case runs one early trial with V_CP 40 ps early and one 40 ps late, and the skew
* read as zero comes from a straight line through both.

* unequal edges, 6 pF
alterparam edges=1
alterparam csub_pf=6
alterparam cerr_pf=0
alterparam skew_ps=-40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set edges6_low = "$&pn"

alterparam skew_ps=40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set edges6_high = "$&pn"

let slope = ($edges6_high - $edges6_low)/80
let zero = -40 - $edges6_low/slope
set edges6_slope = "$&slope"
set edges6_zero = "$&zero"
echo "edges6: P - N $edges6_low mV at -40 ps, $edges6_high mV at 40 ps"

* unequal edges, 16 pF
alterparam csub_pf=16
alterparam skew_ps=-40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set edges16_low = "$&pn"

alterparam skew_ps=40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set edges16_high = "$&pn"

let slope = ($edges16_high - $edges16_low)/80
let zero = -40 - $edges16_low/slope
set edges16_slope = "$&slope"
set edges16_zero = "$&zero"
echo "edges16: P - N $edges16_low mV at -40 ps, $edges16_high mV at 40 ps"

* equal edges, C_CAN 0.33 pF above 6 pF
alterparam edges=0
alterparam csub_pf=6
alterparam cerr_pf=0.33
alterparam skew_ps=-40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set step6_low = "$&pn"

alterparam skew_ps=40
reset
tran 0.1n 2.33u 0 1n
meas tran p_end find v(vout_p) at=2.327u
meas tran n_end find v(vout_n) at=2.327u
let pn = 1000*(n_end - p_end)
set step6_high = "$&pn"

let slope = ($step6_high - $step6_low)/80
let zero = -40 - $step6_low/slope
set step6_slope = "$&slope"
set step6_zero = "$&zero"
echo "step6: P - N $step6_low mV at -40 ps, $step6_high mV at 40 ps"

* figures
let pn_per_100ps_mv = 100*$edges6_slope
let pn_per_100ps_16_mv = 100*$edges16_slope
let false_skew_edges_6_ps = $edges6_zero
let false_skew_edges_16_ps = $edges16_zero
let false_skew_edges_ps = false_skew_edges_6_ps
if abs(false_skew_edges_16_ps) gt abs(false_skew_edges_6_ps)
  let false_skew_edges_ps = false_skew_edges_16_ps
end
let false_skew_step_ps = $step6_zero
echo "pn_per_100ps_mv = $&pn_per_100ps_mv"
echo "pn_per_100ps_16_mv = $&pn_per_100ps_16_mv"
echo "false_skew_edges_6_ps = $&false_skew_edges_6_ps"
echo "false_skew_edges_16_ps = $&false_skew_edges_16_ps"
echo "false_skew_edges_ps = $&false_skew_edges_ps"
echo "false_skew_step_ps = $&false_skew_step_ps"
.endc
.end
