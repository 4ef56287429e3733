.subckt level_shifter in out outb VDD VDD5 VSS

* input buffers
XM1 inb_lv in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one gate load on pwm_d
XM2 inb_lv in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one gate load on pwm_d
XM3 in_lv inb_lv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ extra stage balances the two input paths
XM4 in_lv inb_lv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ extra stage balances the two input paths

* cross-coupled stage
XM5 nb in_lv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ wide, so the fight with XM7 moves less with VDD5
XM6 na inb_lv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ wide, so the fight with XM8 moves less with VDD5
XM7 nb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, sets the slow edge
XM8 na nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, sets the slow edge

* output inverters
* Both thresholds sit low so that the slow rising edges of na and nb are caught early and the
* two output delays come out equal.
XM9 out nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ rise and fall delays within 40 ps
XM10 out nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ rise and fall delays within 40 ps
XM11 outb na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ rise and fall delays within 40 ps
XM12 outb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rise and fall delays within 40 ps

* wire loads
Cw_na na VSS 2f $ wire load
Cw_nb nb VSS 2f $ wire load
Cw_in_lv in_lv VSS 1f $ wire load
Cw_inb_lv inb_lv VSS 1f $ wire load
.ends
