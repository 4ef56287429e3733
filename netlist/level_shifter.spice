.subckt level_shifter in out outb VDD VDD5 VSS

* input buffers
XM1 inb_lv in VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two gate loads on pwm_d, drives the wide XM6 at 1.62 V
XM2 inb_lv in VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two gate loads on pwm_d, drives the wide XM6 at 1.62 V
XM3 in_lv inb_lv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ extra stage balances the two input paths
XM4 in_lv inb_lv VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ extra stage balances the two input paths

* cross-coupled stage
XM5 nb in_lv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ wide, so the fight with XM7 moves less with VDD5
XM6 na inb_lv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ wide, so the fight with XM8 moves less with VDD5
XM7 nb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak, sets the slow edge, sized with XM10 for equal delays from 4.5 to 5.5 V
XM8 na nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ equal to XM7

* output inverters
* Both thresholds sit low so that the slow rising edges of na and nb are caught early and the
* two output delays come out equal.
XM9 out nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ rise and fall delays within 40 ps
XM10 out nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ rise and fall delays within 40 ps
XM11 outb na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ rise and fall delays within 40 ps
XM12 outb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.4 L=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ rise and fall delays within 40 ps

* wire loads
Cw_na na VSS 2f $ wire load
Cw_nb nb VSS 2f $ wire load
Cw_in_lv in_lv VSS 1f $ wire load
Cw_inb_lv inb_lv VSS 1f $ wire load
.ends
