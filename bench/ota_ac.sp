ota_fc loop gain as a unity-gain follower
* Netlists: each block's schematic from netlist/, which signoff substitutes; no layout is extracted yet.
* Measures the loop gain of ota_fc as a unity-gain follower with its integrator load, biased by the bias block.
.include ../netlist/bias.spice
.include ../netlist/ota_fc.spice
.param vdd=1.8 vdd5=5.0

* supplies and bias
VDD VDD 0 {vdd}
VDD5 VDD5 0 {vdd5}
VEN di_en 0 {vdd}
IBIAS 0 IBIAS 10u
RBIAS IBIAS 0 20Meg
CBIAS IBIAS 0 1p
VCLK clksrc 0 PULSE(0 {vdd} 3n 200p 200p 9.8n 20n)
RCLK clksrc CLK 50
XBIAS IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 0 bias

* next stages of the bias outputs
XLDL i_dl i_dl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL i_slew i_slew 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* follower with the loop opened for ac only
XOTA vcm inn out nbias pbias pcas ncas di_en VDD 0 ota_fc
LLOOP out inn 1G
CINJ inn inj 1
VINJ inj 0 dc 0 ac 1

* integrator load: C_INT to the held summing node, comparator input, wire
CINT out 0 40f
CCMP out 0 20f
CWIRE out 0 10f

.control
set num_threads=1
save out inn
ac dec 40 1 10G
let loop = -v(out)/v(inn)
let mag = db(loop)
let pmv = 180 + 180/pi*cph(loop)
let fmhz = frequency/1e6
meas ac gain_db find mag at=10
meas ac ugf_mhz find fmhz when mag=0
meas ac pm_deg find pmv when mag=0
.endc
.end
