.subckt integrator vsense_buf vcm_buf vcm vout win_long win_early di_rst di_en nbias pbias pcas ncas VDD VDD5 VSS
* input paths
* Both paths work between the follower outputs near 0.25 V, where thin nmos switches conduct at every corner.
XSL vsense_buf gate_long long VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, about 1 % of R_long
XRL long nb VSS sky130_fd_pr__res_high_po w=0.35 l=111.8 $ 112 kOhm, long-mode gain in one period with C_INT
XSE vsense_buf gate_early early VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm, small against R_early
XRE early nb VSS sky130_fd_pr__res_high_po w=1 l=48.0 $ 16 kOhm, early-mode gain with C_INT
XSB nb di_rst vcm_buf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles nb in 20 ns

* hold and integrating capacitors
* Within a window the ota barely moves, so the charge lands on XCH and on XCX in series with XCS
* (13.6 pF, 218 ns with R_early, flat within 5 % over an 11 ns window), and the ota moves the share
* held by XCX, about 40 %, into C_INT afterwards. XCS goes to vcm so that vcm steps reach
* both ota inputs alike. A reset stores the ota offset and the 0.6 V from nb to sum on XCX.
* The reset lasts 120 ns and the ota charges the whole 10 pF at sum through XSR, so the island is kept
* small and the ota fast. A slower reset leaves part of the last trial for the next one, amplified 50x.
XCX sum nb sky130_fd_pr__cap_mim_m3_1 W=63.25 L=63.25 $ 8 pF, couples nb to the summing node
XCS sum vcm sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF, holds sum within a window, 50 C_INT
XCI sum vout sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47 $ 40 fF, C_INT, 0.64 ns with R_early
XCH nb VSS sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 $ 12 pF on nb, flat early weight with R_early

* window switch drivers
* The long switch turns off slowly, so most of its channel charge leaves through the follower, and
* a pmos that never conducts takes back the gate swing coupled into the resistor end.
XIL1 win_long_b win_long VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XIL2 win_long_b win_long VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XIL3 gate_long win_long_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak for a slow turn-off
XIL4 gate_long win_long_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast turn-on
XIL5 trim_long gate_long VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XIL6 trim_long gate_long VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XDL long trim_long VSS VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.5 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ overlap only, never conducts at 0.25 V

* The early switch turns off fast. A slow edge here smeared the W1 to W2 handover and was
* also resolved poorly by the loop testbench's 2 ns time step.
XIE1 win_early_b win_early VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XIE2 win_early_b win_early VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XIE3 gate_early win_early_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XIE4 gate_early win_early_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XIE5 trim_early gate_early VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XIE6 trim_early gate_early VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XDE early trim_early VSS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overlap only, sized so P and N drift alike

* reset of C_INT
XSR sum rst5 vout VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 V gate for 0.9 V nodes, under 1 kOhm
XSD sum rst5_b sum VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, half of XSR
XMI1 rst_b di_rst VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMI2 rst_b di_rst VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XML1 rst5_b di_rst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XML3 at ss_cold
XML2 rst5 rst_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XML4 at ss_cold
XML3 rst5_b rst5 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, ratioed against XML1
XML4 rst5 rst5_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, ratioed against XML2

* amplifier
XOTA vcm sum vout nbias pbias pcas ncas di_en VDD VSS ota_fc

* wire loads
Cw_sum sum VSS 5f $ wire load, summing node
Cw_nb nb VSS 5f $ wire load, resistor ends
Cw_long long VSS 2f $ wire load
Cw_early early VSS 2f $ wire load
Cw_gate_long gate_long VSS 2f $ wire load, switch gate
Cw_gate_early gate_early VSS 2f $ wire load, switch gate
Cw_rst5 rst5 VSS 3f $ wire load, reset switch gate
.ends
