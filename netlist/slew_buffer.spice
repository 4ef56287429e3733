.subckt slew_buffer in inb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2 di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 VSS

* bias from i_slew
XMI0 i_slew i_slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ wide for a low gate, bias side keeps 0.3 V at 1.62 V
XMI1 pref i_slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ copy of MI0
XMI2 pref pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ long for a small lambda error
XMI3 vref pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ about 0.9 i_slew into the reference string, long against its 4 V drop

* reference string
XRR1 vref rr1 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR12 rr11 rr12 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR13 rr12 rr13 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR14 rr13 rr14 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR15 rr14 rr15 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR16 rr15 rr16 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR17 rr16 rr17 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR18 rr17 rr18 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR19 rr18 rr19 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR20 rr19 rr20 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR21 rr20 rr21 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR22 rr21 rr22 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR23 rr22 rr23 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR24 rr23 rr24 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR25 rr24 rr25 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR26 rr25 rr26 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR27 rr26 rr27 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR28 rr27 rr28 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR29 rr28 rr29 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR30 rr29 rr30 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR31 rr30 rr31 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR32 rr31 rr32 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR33 rr32 rr33 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR34 rr33 rr34 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR35 rr34 rr35 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR36 rr35 rr36 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR37 rr36 rr37 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR38 rr37 rr38 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR39 rr38 rr39 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR40 rr39 rr40 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR41 rr40 rr41 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR42 rr41 rr42 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR43 rr42 rr43 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR44 rr43 rr44 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR45 rr44 rr45 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR46 rr45 rr46 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR47 rr46 rr47 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR48 rr47 rr48 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR49 rr48 rr49 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR50 rr49 rr50 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR51 rr50 rr51 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR52 rr51 rr52 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR53 rr52 rr53 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR54 rr53 rr54 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR55 rr54 rr55 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR56 rr55 rr56 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR57 rr56 rr57 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR58 rr57 rr58 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR59 rr58 rr59 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR60 rr59 rr60 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR61 rr60 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string

* dac string
XRS1 vset rmin1 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS2 rmin1 rmin2 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS3 rmin2 rmin3 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS4 rmin3 rmin4 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS5 rmin4 rmin5 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS6 rmin5 rmin6 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS7 rmin6 rmin7 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS8 rmin7 rmin8 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS9 rmin8 rmin9 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS10 rmin9 rmin10 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS11 rmin10 nmin VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ sets the fastest code
XRS12 nmin nhalf VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ half step
XRS13 nhalf s01 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 0
XRS14 s01 ns0 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 0
XRS15 ns0 s11 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 1
XRS16 s11 s12 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 1
XRS17 s12 s13 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 1
XRS18 s13 ns1 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 1
XRS19 ns1 s21 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS20 s21 s22 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS21 s22 s23 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS22 s23 s24 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS23 s24 s25 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS24 s25 s26 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS25 s26 s27 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS26 s27 ns2 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 2
XRS27 ns2 s31 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS28 s31 s32 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS29 s32 s33 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS30 s33 s34 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS31 s34 s35 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS32 s35 s36 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS33 s36 s37 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS34 s37 s38 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS35 s38 s39 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS36 s39 s310 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS37 s310 s311 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS38 s311 s312 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS39 s312 s313 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS40 s313 s314 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS41 s314 s315 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3
XRS42 s315 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ bit 3

* code switches
* Each switch is sized so that its on-resistance is about 2 % of the segment it shorts, which
* keeps the steps equal.
XMSHALF nmin di_shalf nhalf VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92  $ shorts 1 unit
XMSS0 nhalf di_scode0 ns0 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96  $ shorts 2 units
XMSS1 ns0 di_scode1 ns1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  $ shorts 4 units
XMSS2 ns1 di_scode2 ns2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ shorts 8 units
XMSS3 ns2 di_scode3 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ shorts 16 units

* servo amplifier, holds vset at vref
XMA0 tail pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of MI2
XMA1 fold vset tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ offset only scales all slices
XMA2 stage1 vref tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ equal to MA1
XMA3 fold fold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long load
XMA4 stage1 fold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to MA3
XMA5 gdac stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice MA3 for no systematic offset
XMA6 gdac pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of MI2
XRZ stage1 zero VSS sky130_fd_pr__res_high_po W=0.69 L=90  $ three times 1/gm of MA5, puts the zero in the left half plane
XCC gdac zero sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF miller

* dac leg
XMD0 pbias gdac vset VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ gate below 1.9 V at the largest current
XMR1 pr1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ one thirteenth of a slice unit
XMR2 pbias pcas pr1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ one thirteenth of a slice unit

* pull-down reference
XMC1 pc1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ equal to MR1
XMC2 pc2 pcas pc1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ equal to MR2
XMC3 nbias nbias pc2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=5.04 L=0.5 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ lifts MC2 drain near that of MR2
XMN2 nbias ncas nr1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one thirteenth of a slice unit
XMN1 nr1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one thirteenth of a slice unit

* cascode bias
XMQ1 ncas pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ a quarter of MR1
XMQ2 ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ leaves MN1 about 1.5 Vov
XMQ3 pcas nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=2 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ recharges the pcas decoupling in about 1 us
XMQ4 pcas pcas VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=2.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ leaves MR1 about 1.5 Vov

* start-up
* With the supplies ramped from zero the loop of MR2, MN1, MQ3 and MQ4 settles with no current and
* pcas one threshold below VDD5. MQ6 pulls pcas down and MQ8 lifts ncas until nbias rises and
* MQ7 turns both off.
XMQ5 start VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ under 1 uA, loses to MQ7
XMQ7 start nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds start low once nbias is up
XMQ6 pcas start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, pulls pcas down only until MR2 conducts
XMQ8 VDD5 start ncas VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ lifts ncas so that MN2 can conduct

* decoupling
XMK0 VDD5 pcas VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=240 L=20 nf=4 ad=69.6 as=69.6 pd=482.32 ps=482.32  $ 14 pF
XMK1 VSS ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ about 5 pF
XMK2 VDD5 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ about 5 pF
XMK3 VSS nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ about 5 pF

* slice enables
* Static, so a long pull-up against a two-high stack is enough. The stack draws about 4 uA
* while its slice is on, and a cleared bit turns its slice off within about 150 ns.
XMEfix_a enfix_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEfix_b enfix_b di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEhalf_a enhalf_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEhalf_b enhalf_b di_chalf enhalf_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEhalf_c enhalf_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit4_a enbit4_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEbit4_b enbit4_b di_ccode4 enbit4_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit4_c enbit4_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit3_a enbit3_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEbit3_b enbit3_b di_ccode3 enbit3_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit3_c enbit3_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit2_a enbit2_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEbit2_b enbit2_b di_ccode2 enbit2_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit2_c enbit2_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit1_a enbit1_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEbit1_b enbit1_b di_ccode1 enbit1_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit1_c enbit1_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit0_a enbit0_b VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 4 uA, loses to the stack
XMEbit0_b enbit0_b di_ccode0 enbit0_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive
XMEbit0_c enbit0_m di_cp_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins at 1.62 V gate drive

* predrive
XMP0 na in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load on out and outb
XMP1 na in VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same load on out and outb
XMP2 nb inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load on out and outb
XMP3 nb inb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same load on out and outb
XMP4 nb na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak cross pair aligns na and nb
XMP5 nb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak cross pair aligns na and nb
XMP6 na nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak cross pair aligns na and nb
XMP7 na nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak cross pair aligns na and nb
XMP8 pre1 na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout about 3
XMP9 pre1 na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ fanout about 3
XMP10 pre2 pre1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout about 3
XMP11 pre2 pre1 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16  $ fanout about 3
XMP12 drive pre2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16  $ all slice gates
XMP13 drive pre2 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=45 L=0.5 nf=4 ad=13.05 as=13.05 pd=92.32 ps=92.32  $ all slice gates
Cdrive drive VSS 40f  $ wire load, route along all slices

* Each slice returns channel charge to nbias, pbias and ncas when its sources come out of
* triode at switch-on. Dummies on its x node take the same charge back on the same edge,
* so the ramp does not depend on how many slices are enabled.

* slice fix, 15 units
XMfix_0 fixp1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=327.6 L=0.5 nf=195 ad=95.004 as=95.004 pd=768.3 ps=768.3  $ 13 x MR1 per unit
XMfix_1 fixp2 pcas fixp1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=327.6 L=0.5 nf=195 ad=95.004 as=95.004 pd=768.3 ps=768.3  $ same density as Mfix_0
XMfix_2 b_fix swfix fixp2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=120 L=0.5 nf=15 ad=34.8 as=34.8 pd=248.7 ps=248.7  $ 8 um per unit, 0.3 V drop
XMfix_3 b_fix swfix fixn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=120 L=0.5 nf=15 ad=34.8 as=34.8 pd=248.7 ps=248.7  $ 8 um per unit like Mfix_2, so n2 shares as much charge as p2
XMfix_4 fixn2 ncas fixn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=163.8 L=0.5 nf=195 ad=47.502 as=47.502 pd=440.7 ps=440.7  $ 13 x MN2 per unit
XMfix_5 fixn1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=163.8 L=0.5 nf=195 ad=47.502 as=47.502 pd=440.7 ps=440.7  $ 13 x MN1 per unit, short for little gate charge
XMfix_6 fixx drive fixy VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=45 L=0.5 nf=15 ad=13.05 as=13.05 pd=98.7 ps=98.7  $ scaled with the slice
XMfix_7 fixy enfix_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=45 L=0.5 nf=15 ad=13.05 as=13.05 pd=98.7 ps=98.7  $ scaled with the slice
XMfix_8 fixx drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7  $ scaled with the slice
XMfix_9 fixx enfix_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7  $ scaled with the slice
XMfix_10 swfix fixx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30.75 L=0.5 nf=15 ad=8.917 as=8.917 pd=70.2 ps=70.2  $ weak, delays the pull-up to match the pull-down
XMfix_11 swfix fixx VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=75 L=0.5 nf=15 ad=21.75 as=21.75 pd=158.7 ps=158.7  $ scaled with the slice
XMfix_12 b_fix enfix_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ holds a disabled plate at VSS
XMfix_13 fixx nbias fixx VSS sky130_fd_pr__nfet_g5v0d10v5 W=17.55 L=0.7 nf=15 ad=5.09 as=5.09 pd=43.8 ps=43.8  $ dummy on nbias, long so that its channel outweighs its overlap
XMfix_14 fixx pbias fixx VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=36.036 L=0.5 nf=15 ad=10.45 as=10.45 pd=80.772 ps=80.772  $ dummy on pbias
XCfix ncas fixx sky130_fd_pr__cap_mim_m3_1 W=2.842 L=2.842  $ 17.91 fF against the Mfix_4 charge
XCPfix pcas fixx sky130_fd_pr__cap_mim_m3_1 W=7.596 L=7.596  $ 120 fF against the Mfix_1 charge

* slice half, 1 unit
XMhalf_0 halfp1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=21.84 L=0.5 nf=13 ad=6.334 as=6.334 pd=51.22 ps=51.22  $ 13 x MR1 per unit
XMhalf_1 halfp2 pcas halfp1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=21.84 L=0.5 nf=13 ad=6.334 as=6.334 pd=51.22 ps=51.22  $ same density as Mhalf_0
XMhalf_2 b_half swhalf halfp2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um per unit, 0.3 V drop
XMhalf_3 b_half swhalf halfn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um per unit like Mhalf_2, so n2 shares as much charge as p2
XMhalf_4 halfn2 ncas halfn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10.92 L=0.5 nf=13 ad=3.167 as=3.167 pd=29.38 ps=29.38  $ 13 x MN2 per unit
XMhalf_5 halfn1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10.92 L=0.5 nf=13 ad=3.167 as=3.167 pd=29.38 ps=29.38  $ 13 x MN1 per unit, short for little gate charge
XMhalf_6 halfx drive halfy VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the slice
XMhalf_7 halfy enhalf_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the slice
XMhalf_8 halfx drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the slice
XMhalf_9 halfx enhalf_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the slice
XMhalf_10 swhalf halfx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.05 L=0.5 nf=1 ad=0.594 as=0.594 pd=4.68 ps=4.68  $ weak, delays the pull-up to match the pull-down
XMhalf_11 swhalf halfx VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ scaled with the slice
XMhalf_12 b_half enhalf_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds a disabled plate at VSS
XMhalf_13 halfx nbias halfx VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.17 L=0.7 nf=1 ad=0.339 as=0.339 pd=2.92 ps=2.92  $ dummy on nbias, long so that its channel outweighs its overlap
XMhalf_14 halfx pbias halfx VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.402 L=0.5 nf=1 ad=0.697 as=0.697 pd=5.385 ps=5.385  $ dummy on pbias
XChalf ncas halfx sky130_fd_pr__cap_mim_m3_1 W=0.623 L=0.623  $ 1.194 fF against the Mhalf_4 charge
XCPhalf pcas halfx sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85  $ 8 fF against the Mhalf_1 charge

* slice bit4, 32 units
XMbit4_0 bit4p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=698.88 L=0.5 nf=416 ad=202.675 as=202.675 pd=1639.04 ps=1639.04  $ 13 x MR1 per unit
XMbit4_1 bit4p2 pcas bit4p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=698.88 L=0.5 nf=416 ad=202.675 as=202.675 pd=1639.04 ps=1639.04  $ same density as Mbit4_0
XMbit4_2 b4 swbit4 bit4p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56  $ 8 um per unit, 0.3 V drop
XMbit4_3 b4 swbit4 bit4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56  $ 8 um per unit like Mbit4_2, so n2 shares as much charge as p2
XMbit4_4 bit4n2 ncas bit4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=349.44 L=0.5 nf=416 ad=101.338 as=101.338 pd=940.16 ps=940.16  $ 13 x MN2 per unit
XMbit4_5 bit4n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=349.44 L=0.5 nf=416 ad=101.338 as=101.338 pd=940.16 ps=940.16  $ 13 x MN1 per unit, short for little gate charge
XMbit4_6 bit4x drive bit4y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=96 L=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56  $ scaled with the slice
XMbit4_7 bit4y enbit4_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=96 L=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56  $ scaled with the slice
XMbit4_8 bit4x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ scaled with the slice
XMbit4_9 bit4x enbit4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ scaled with the slice
XMbit4_10 swbit4 bit4x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=65.6 L=0.5 nf=32 ad=19.024 as=19.024 pd=149.76 ps=149.76  $ weak, delays the pull-up to match the pull-down
XMbit4_11 swbit4 bit4x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56  $ scaled with the slice
XMbit4_12 b4 enbit4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ holds a disabled plate at VSS
XMbit4_13 bit4x nbias bit4x VSS sky130_fd_pr__nfet_g5v0d10v5 W=37.44 L=0.7 nf=32 ad=10.858 as=10.858 pd=93.44 ps=93.44  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit4_14 bit4x pbias bit4x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=76.877 L=0.5 nf=32 ad=22.294 as=22.294 pd=172.314 ps=172.314  $ dummy on pbias
XCbit4 ncas bit4x sky130_fd_pr__cap_mim_m3_1 W=4.221 L=4.221  $ 38.208 fF against the Mbit4_4 charge
XCPbit4 pcas bit4x sky130_fd_pr__cap_mim_m3_1 W=11.164 L=11.164  $ 256 fF against the Mbit4_1 charge

* slice bit3, 16 units
XMbit3_0 bit3p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=349.44 L=0.5 nf=208 ad=101.338 as=101.338 pd=819.52 ps=819.52  $ 13 x MR1 per unit
XMbit3_1 bit3p2 pcas bit3p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=349.44 L=0.5 nf=208 ad=101.338 as=101.338 pd=819.52 ps=819.52  $ same density as Mbit3_0
XMbit3_2 b3 swbit3 bit3p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28  $ 8 um per unit, 0.3 V drop
XMbit3_3 b3 swbit3 bit3n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28  $ 8 um per unit like Mbit3_2, so n2 shares as much charge as p2
XMbit3_4 bit3n2 ncas bit3n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=174.72 L=0.5 nf=208 ad=50.669 as=50.669 pd=470.08 ps=470.08  $ 13 x MN2 per unit
XMbit3_5 bit3n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=174.72 L=0.5 nf=208 ad=50.669 as=50.669 pd=470.08 ps=470.08  $ 13 x MN1 per unit, short for little gate charge
XMbit3_6 bit3x drive bit3y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  $ scaled with the slice
XMbit3_7 bit3y enbit3_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  $ scaled with the slice
XMbit3_8 bit3x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ scaled with the slice
XMbit3_9 bit3x enbit3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ scaled with the slice
XMbit3_10 swbit3 bit3x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32.8 L=0.5 nf=16 ad=9.512 as=9.512 pd=74.88 ps=74.88  $ weak, delays the pull-up to match the pull-down
XMbit3_11 swbit3 bit3x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28  $ scaled with the slice
XMbit3_12 b3 enbit3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ holds a disabled plate at VSS
XMbit3_13 bit3x nbias bit3x VSS sky130_fd_pr__nfet_g5v0d10v5 W=18.72 L=0.7 nf=16 ad=5.429 as=5.429 pd=46.72 ps=46.72  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit3_14 bit3x pbias bit3x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=38.438 L=0.5 nf=16 ad=11.147 as=11.147 pd=86.157 ps=86.157  $ dummy on pbias
XCbit3 ncas bit3x sky130_fd_pr__cap_mim_m3_1 W=2.941 L=2.941  $ 19.104 fF against the Mbit3_4 charge
XCPbit3 pcas bit3x sky130_fd_pr__cap_mim_m3_1 W=7.85 L=7.85  $ 128 fF against the Mbit3_1 charge

* slice bit2, 8 units
XMbit2_0 bit2p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=174.72 L=0.5 nf=104 ad=50.669 as=50.669 pd=409.76 ps=409.76  $ 13 x MR1 per unit
XMbit2_1 bit2p2 pcas bit2p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=174.72 L=0.5 nf=104 ad=50.669 as=50.669 pd=409.76 ps=409.76  $ same density as Mbit2_0
XMbit2_2 b2 swbit2 bit2p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64  $ 8 um per unit, 0.3 V drop
XMbit2_3 b2 swbit2 bit2n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64  $ 8 um per unit like Mbit2_2, so n2 shares as much charge as p2
XMbit2_4 bit2n2 ncas bit2n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=87.36 L=0.5 nf=104 ad=25.334 as=25.334 pd=235.04 ps=235.04  $ 13 x MN2 per unit
XMbit2_5 bit2n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=87.36 L=0.5 nf=104 ad=25.334 as=25.334 pd=235.04 ps=235.04  $ 13 x MN1 per unit, short for little gate charge
XMbit2_6 bit2x drive bit2y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64  $ scaled with the slice
XMbit2_7 bit2y enbit2_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64  $ scaled with the slice
XMbit2_8 bit2x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ scaled with the slice
XMbit2_9 bit2x enbit2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ scaled with the slice
XMbit2_10 swbit2 bit2x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16.4 L=0.5 nf=8 ad=4.756 as=4.756 pd=37.44 ps=37.44  $ weak, delays the pull-up to match the pull-down
XMbit2_11 swbit2 bit2x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ scaled with the slice
XMbit2_12 b2 enbit2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds a disabled plate at VSS
XMbit2_13 bit2x nbias bit2x VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.36 L=0.7 nf=8 ad=2.714 as=2.714 pd=23.36 ps=23.36  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit2_14 bit2x pbias bit2x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=19.219 L=0.5 nf=8 ad=5.574 as=5.574 pd=43.078 ps=43.078  $ dummy on pbias
XCbit2 ncas bit2x sky130_fd_pr__cap_mim_m3_1 W=2.035 L=2.035  $ 9.552 fF against the Mbit2_4 charge
XCPbit2 pcas bit2x sky130_fd_pr__cap_mim_m3_1 W=5.507 L=5.507  $ 64 fF against the Mbit2_1 charge

* slice bit1, 4 units
XMbit1_0 bit1p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=87.36 L=0.5 nf=52 ad=25.334 as=25.334 pd=204.88 ps=204.88  $ 13 x MR1 per unit
XMbit1_1 bit1p2 pcas bit1p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=87.36 L=0.5 nf=52 ad=25.334 as=25.334 pd=204.88 ps=204.88  $ same density as Mbit1_0
XMbit1_2 b1 swbit1 bit1p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ 8 um per unit, 0.3 V drop
XMbit1_3 b1 swbit1 bit1n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ 8 um per unit like Mbit1_2, so n2 shares as much charge as p2
XMbit1_4 bit1n2 ncas bit1n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=43.68 L=0.5 nf=52 ad=12.667 as=12.667 pd=117.52 ps=117.52  $ 13 x MN2 per unit
XMbit1_5 bit1n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=43.68 L=0.5 nf=52 ad=12.667 as=12.667 pd=117.52 ps=117.52  $ 13 x MN1 per unit, short for little gate charge
XMbit1_6 bit1x drive bit1y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  $ scaled with the slice
XMbit1_7 bit1y enbit1_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  $ scaled with the slice
XMbit1_8 bit1x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ scaled with the slice
XMbit1_9 bit1x enbit1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ scaled with the slice
XMbit1_10 swbit1 bit1x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8.2 L=0.5 nf=4 ad=2.378 as=2.378 pd=18.72 ps=18.72  $ weak, delays the pull-up to match the pull-down
XMbit1_11 swbit1 bit1x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ scaled with the slice
XMbit1_12 b1 enbit1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds a disabled plate at VSS
XMbit1_13 bit1x nbias bit1x VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.68 L=0.7 nf=4 ad=1.357 as=1.357 pd=11.68 ps=11.68  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit1_14 bit1x pbias bit1x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=9.61 L=0.5 nf=4 ad=2.787 as=2.787 pd=21.539 ps=21.539  $ dummy on pbias
XCbit1 ncas bit1x sky130_fd_pr__cap_mim_m3_1 W=1.395 L=1.395  $ 4.776 fF against the Mbit1_4 charge
XCPbit1 pcas bit1x sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85  $ 32 fF against the Mbit1_1 charge

* slice bit0, 2 units
XMbit0_0 bit0p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=43.68 L=0.5 nf=26 ad=12.667 as=12.667 pd=102.44 ps=102.44  $ 13 x MR1 per unit
XMbit0_1 bit0p2 pcas bit0p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=43.68 L=0.5 nf=26 ad=12.667 as=12.667 pd=102.44 ps=102.44  $ same density as Mbit0_0
XMbit0_2 b0 swbit0 bit0p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ 8 um per unit, 0.3 V drop
XMbit0_3 b0 swbit0 bit0n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ 8 um per unit like Mbit0_2, so n2 shares as much charge as p2
XMbit0_4 bit0n2 ncas bit0n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=21.84 L=0.5 nf=26 ad=6.334 as=6.334 pd=58.76 ps=58.76  $ 13 x MN2 per unit
XMbit0_5 bit0n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=21.84 L=0.5 nf=26 ad=6.334 as=6.334 pd=58.76 ps=58.76  $ 13 x MN1 per unit, short for little gate charge
XMbit0_6 bit0x drive bit0y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ scaled with the slice
XMbit0_7 bit0y enbit0_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ scaled with the slice
XMbit0_8 bit0x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ scaled with the slice
XMbit0_9 bit0x enbit0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ scaled with the slice
XMbit0_10 swbit0 bit0x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.1 L=0.5 nf=2 ad=1.189 as=1.189 pd=9.36 ps=9.36  $ weak, delays the pull-up to match the pull-down
XMbit0_11 swbit0 bit0x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ scaled with the slice
XMbit0_12 b0 enbit0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds a disabled plate at VSS
XMbit0_13 bit0x nbias bit0x VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.34 L=0.7 nf=2 ad=0.679 as=0.679 pd=5.84 ps=5.84  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit0_14 bit0x pbias bit0x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=4.805 L=0.5 nf=2 ad=1.393 as=1.393 pd=10.77 ps=10.77  $ dummy on pbias
XCbit0 ncas bit0x sky130_fd_pr__cap_mim_m3_1 W=0.943 L=0.943  $ 2.388 fF against the Mbit0_4 charge
XCPbit0 pcas bit0x sky130_fd_pr__cap_mim_m3_1 W=2.678 L=2.678  $ 16 fF against the Mbit0_1 charge

* bias line wire loads
Cw_pbias pbias VSS 30f $ wire load, along all slices
Cw_nbias nbias VSS 30f $ wire load, along all slices
Cw_pcas pcas VSS 30f $ wire load, along all slices
Cw_ncas ncas VSS 30f $ wire load, along all slices
.ends
