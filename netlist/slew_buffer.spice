.subckt slew_buffer in inb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2 di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 VSS

* bias from i_slew
XMI0 i_slew i_slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ wide for a low gate, bias side keeps 0.3 V at 1.62 V
XMI1 pref i_slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ copy of MI0
XMI2 pref pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=30 L=8 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 15 fingers, the length of MI3 so that their ratio holds over temperature
XMI3 vref pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=28 L=8 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64  $ 14 of the fingers of MI2, long against its 3.5 V drop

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
XRR61 rr60 rr61 VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string
XRR62 rr61 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=7.5  $ same unit as the dac string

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
XMSHALF nmin di_shalf nhalf VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5  $ shorts 1 unit
XMSS0 nhalf di_scode0 ns0 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ shorts 2 units
XMSS1 ns0 di_scode1 ns1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ shorts 4 units
XMSS2 ns1 di_scode2 ns2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ shorts 8 units
XMSS3 ns2 di_scode3 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ shorts 16 units

* servo amplifier, holds vset at vref
XMA0 tail pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=14 L=8 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 7 of the fingers of MI2
XMA1 fold vset tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ offset only scales all slices
XMA2 stage1 vref tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ equal to MA1
XMA3 fold fold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long load
XMA4 stage1 fold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to MA3
XMA5 gdac stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice MA3 for no systematic offset
XMA6 gdac pref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=14 L=8 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 7 of the fingers of MI2
XRZ stage1 zero VSS sky130_fd_pr__res_high_po W=0.69 L=130  $ about 60 kOhm, twice 1/gm of MA5: a left half plane zero below the output pole
XCC gdac zero sky130_fd_pr__cap_mim_m3_1 W=18 L=18  $ 0.66 pF miller, 60 deg at ff_hot

* dac leg
XMD0 pbias gdac vset VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ gate below 1.9 V at the largest current
XMR1 pr1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.18 L=0.5 nf=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94  $ one thirteenth of a slice unit
XMR2 pbias pcas pr1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.18 L=0.5 nf=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94  $ one thirteenth of a slice unit

* pull-down reference
XMC1 pc1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.18 L=0.5 nf=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94  $ equal to MR1
XMC2 pc2 pcas pc1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.18 L=0.5 nf=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94  $ equal to MR2
XMC3 nbias nbias pc2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=6.55 L=0.5 nf=1 ad=1.899 as=1.899 pd=13.68 ps=13.68  $ lifts MC2 drain near that of MR2
XMN2 nbias ncas nr1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.81 L=0.5 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2  $ one thirteenth of a slice unit, trimmed for equal rising and falling ramps
XMN1 nr1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.81 L=0.5 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2  $ one thirteenth of a slice unit, trimmed for equal rising and falling ramps

* cascode bias
XMQ1 ncas pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.55 L=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ a quarter of MR1
XMQ2 ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ leaves MN1 about 1.5 Vov
XMQ3 pcas nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=2 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ recharges the pcas decoupling in about 1 us
XMQ9 pcas i_slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one finger of MI0, a fixed half of i_slew through MQ4 keeps MR1 saturated at code 0
XMQ4 pcas pcas VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2.18 L=2.25 nf=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94  $ leaves MR1 about 1.5 Vov at high codes

* start-up
* With the supplies ramped from zero the loop of MR2, MN1, MQ3 and MQ4 settles with no current and
* pcas one threshold below VDD5. MQ6 pulls pcas down and MQ8 lifts ncas until nbias rises and
* MQ7 turns both off.
XMQ5 start VSS VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ under 1 uA, loses to MQ7
XMQ7 start nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds start low once nbias is up
XMQ6 pcas start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, pulls pcas down only until MR2 conducts
XMQ8 VDD5 start ncas VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ lifts ncas so that MN2 can conduct, long so that ncas is not lifted past its final level

* decoupling
XMK0 VDD5 pcas VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=240 L=20 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7  $ 14 pF
XMK1 VSS ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=20 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ about 5 pF
XMK2 VDD5 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=80 L=20 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ about 5 pF
XMK3 VSS nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=20 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ about 5 pF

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
XMP0 na in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ wide, the predrive is the part of V_CP's delay that moves over corners
XMP1 na in VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=10.5 L=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16  $ wide, the predrive is the part of V_CP's delay that moves over corners
XMP2 nb inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ same load on out and outb
XMP3 nb inb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=10.5 L=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16  $ same load on out and outb
XMP4 nb na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak cross pair aligns na and nb
XMP5 nb na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak cross pair aligns na and nb
XMP6 na nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak cross pair aligns na and nb
XMP7 na nb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak cross pair aligns na and nb
XMP8 pre1 na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout about 3
XMP9 pre1 na VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16  $ fanout about 3
XMP10 pre2 pre1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ fanout about 3
XMP11 pre2 pre1 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ fanout about 3
XMP12 drive pre2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=42 L=0.5 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74  $ weaker than MP13, a late falling drive delays the rising output to match the falling one
XMP13 drive pre2 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=110 L=0.5 nf=8 ad=15.95 as=19.94 pd=112.3 ps=140.4  $ all slice gates

* Each slice returns channel charge to nbias, pbias and ncas when its sources come out of
* triode at switch-on. Dummies on its x node take the same charge back on the same edge,
* so the ramp does not depend on how many slices are enabled.

* slice fix, 15 units
XMfix_0 fixp1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=425.1 L=0.5 nf=195 ad=61.96 as=61.96 pd=484.1 ps=484.1  $ 13 x MR1 per unit
XMfix_1 fixp2 pcas fixp1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=425.1 L=0.5 nf=195 ad=61.96 as=61.96 pd=484.1 ps=484.1  $ same density as Mfix_0
XMfix_2 b_fix swfix fixp2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=120 L=0.5 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6  $ 8 um per unit, 0.3 V drop
XMfix_3 b_fix swfix fixn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=120 L=0.5 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6  $ 8 um per unit like Mfix_2, so n2 shares as much charge as p2
XMfix_4 fixn2 ncas fixn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=163.8 L=0.5 nf=195 ad=23.87 as=23.87 pd=221.5 ps=221.5  $ same density as Mfix_5
XMfix_5 fixn1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=163.8 L=0.5 nf=195 ad=23.87 as=23.87 pd=221.5 ps=221.5  $ 13 x MN1 per unit
XMfix_6 fixx drive fixy VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=45 L=0.5 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64  $ x driver, scaled with the slice
XMfix_7 fixy enfix_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=45 L=0.5 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64  $ in series with Mfix_6
XMfix_8 fixx drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ x driver, scaled with the slice
XMfix_9 fixx enfix_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ beside Mfix_8
XMfix_10 swfix fixx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30.75 L=0.5 nf=15 ad=4.756 as=4.756 pd=37.44 ps=37.44  $ weak, delays the pull-up to match the pull-down
XMfix_11 swfix fixx VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=75 L=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ switch driver, scaled with the slice
XMfix_12 b_fix enfix_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16  $ holds a disabled plate at VSS
XMfix_13 fixx nbias fixx VSS sky130_fd_pr__nfet_g5v0d10v5 W=17.55 L=0.7 nf=15 ad=2.714 as=2.714 pd=23.36 ps=23.36  $ dummy on nbias, long so that its channel outweighs its overlap
XMfix_14 fixx pbias fixx VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=46.8 L=0.5 nf=15 ad=7.238 as=7.238 pd=54.56 ps=54.56  $ dummy on pbias
XCfix ncas fixx sky130_fd_pr__cap_mim_m3_1 W=2.732 L=2.732  $ 16.6 fF, with XChalf against the Mfix_4 and Mhalf_4 charge
XCPfix pcas fixx sky130_fd_pr__cap_mim_m3_1 W=8.682 L=8.682  $ 156 fF against the Mfix_1 charge

* slice half, 1 unit
XMhalf_0 halfp1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=32.11 L=0.5 nf=13 ad=5.014 as=5.014 pd=38.64 ps=38.64  $ 13 x MR1 per unit, +12.9 % for its wiring
XMhalf_1 halfp2 pcas halfp1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=32.11 L=0.5 nf=13 ad=5.014 as=5.014 pd=38.64 ps=38.64  $ same density as Mhalf_0
XMhalf_2 b_half swhalf halfp2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um per unit, 0.3 V drop
XMhalf_3 b_half swhalf halfn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um per unit like Mhalf_2, so n2 shares as much charge as p2
XMhalf_4 halfn2 ncas halfn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=12.35 L=0.5 nf=13 ad=1.928 as=1.928 pd=17.36 ps=17.36  $ same density as Mhalf_5
XMhalf_5 halfn1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12.35 L=0.5 nf=13 ad=1.928 as=1.928 pd=17.36 ps=17.36  $ 13 x MN1 per unit, +12.9 % for its wiring
XMhalf_6 halfx drive halfy VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ x driver, 2.5 x per unit for its wiring
XMhalf_7 halfy enhalf_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ in series with Mhalf_6
XMhalf_8 halfx drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ x driver, 2.5 x per unit for its wiring
XMhalf_9 halfx enhalf_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ beside Mhalf_8
XMhalf_10 swhalf halfx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.29 L=0.5 nf=1 ad=1.2441 as=1.2441 pd=9.16 ps=9.16  $ weak, delays the pull-up to match the pull-down, 2.09 x per unit to align the slice
XMhalf_11 swhalf halfx VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=9.24 L=0.5 nf=2 ad=1.34 as=2.68 pd=9.82 ps=19.64  $ switch driver, 1.85 x per unit for its wiring
XMhalf_12 b_half enhalf_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds a disabled plate at VSS
XMhalf_13 halfx nbias halfx VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.32 L=0.7 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22  $ dummy on nbias, long so that its channel outweighs its overlap
XMhalf_14 halfx pbias halfx VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=3.53 L=0.5 nf=1 ad=1.0237 as=1.0237 pd=7.64 ps=7.64  $ dummy on pbias
XChalf ncas halfx sky130_fd_pr__cap_mim_m3_1 W=1.000 L=1.000  $ smallest mim, its surplus over the Mhalf_4 charge taken from XCfix
XCPhalf pcas halfx sky130_fd_pr__cap_mim_m3_1 W=2.273 L=2.273  $ 12 fF against the Mhalf_1 charge

* slice bit4, 32 units
XMbit4_0 bit4p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=890.24 L=0.5 nf=416 ad=129.1 as=129.7 pd=1011 ps=1016  $ 13 x MR1 per unit, -1.9 % for its wiring
XMbit4_1 bit4p2 pcas bit4p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=890.24 L=0.5 nf=416 ad=129.1 as=129.7 pd=1011 ps=1016  $ same density as Mbit4_0
XMbit4_2 b4 swbit4 bit4p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9  $ 8 um per unit, 0.3 V drop
XMbit4_3 b4 swbit4 bit4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9  $ 8 um per unit like Mbit4_2, so n2 shares as much charge as p2
XMbit4_4 bit4n2 ncas bit4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=341.12 L=0.5 nf=416 ad=49.46 as=49.7 pd=461.8 ps=464  $ same density as Mbit4_5
XMbit4_5 bit4n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=341.12 L=0.5 nf=416 ad=49.46 as=49.7 pd=461.8 ps=464  $ 13 x MN1 per unit, -1.9 % for its wiring
XMbit4_6 bit4x drive bit4y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=96 L=0.5 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  $ x driver, scaled with the slice
XMbit4_7 bit4y enbit4_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=96 L=0.5 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  $ in series with Mbit4_6
XMbit4_8 bit4x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86  $ x driver, scaled with the slice
XMbit4_9 bit4x enbit4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86  $ beside Mbit4_8
XMbit4_10 swbit4 bit4x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=65.6 L=0.5 nf=32 ad=9.512 as=10.11 pd=74.88 ps=79.56  $ weak, delays the pull-up to match the pull-down
XMbit4_11 swbit4 bit4x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9  $ switch driver, scaled with the slice
XMbit4_12 b4 enbit4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ holds a disabled plate at VSS
XMbit4_13 bit4x nbias bit4x VSS sky130_fd_pr__nfet_g5v0d10v5 W=36.8 L=0.7 nf=32 ad=5.336 as=5.669 pd=46.08 ps=48.96  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit4_14 bit4x pbias bit4x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=97.92 L=0.5 nf=32 ad=14.2 as=15.09 pd=107.2 ps=113.9  $ dummy on pbias
XCbit4 ncas bit4x sky130_fd_pr__cap_mim_m3_1 W=4.179 L=4.179  $ 37.5 fF against the Mbit4_4 charge
XCPbit4 pcas bit4x sky130_fd_pr__cap_mim_m3_1 W=12.626 L=12.626  $ 326 fF against the Mbit4_1 charge

* slice bit3, 16 units
XMbit3_0 bit3p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=455.52 L=0.5 nf=208 ad=66.05 as=66.69 pd=515.8 ps=520.8  $ 13 x MR1 per unit, +0.3 % for its wiring
XMbit3_1 bit3p2 pcas bit3p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=455.52 L=0.5 nf=208 ad=66.05 as=66.69 pd=515.8 ps=520.8  $ same density as Mbit3_0
XMbit3_2 b3 swbit3 bit3p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2  $ 8 um per unit, 0.3 V drop
XMbit3_3 b3 swbit3 bit3n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2  $ 8 um per unit like Mbit3_2, so n2 shares as much charge as p2
XMbit3_4 bit3n2 ncas bit3n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=174.72 L=0.5 nf=208 ad=25.33 as=25.58 pd=235 ps=237.3  $ same density as Mbit3_5
XMbit3_5 bit3n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=174.72 L=0.5 nf=208 ad=25.33 as=25.58 pd=235 ps=237.3  $ 13 x MN1 per unit, +0.3 % for its wiring
XMbit3_6 bit3x drive bit3y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  $ x driver, scaled with the slice
XMbit3_7 bit3y enbit3_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  $ in series with Mbit3_6
XMbit3_8 bit3x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ x driver, scaled with the slice
XMbit3_9 bit3x enbit3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ beside Mbit3_8
XMbit3_10 swbit3 bit3x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=34.4 L=0.5 nf=16 ad=4.988 as=5.611 pd=39.04 ps=43.92  $ weak, delays the pull-up to match the pull-down, 1.05 x per unit to align the slice
XMbit3_11 swbit3 bit3x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=84 L=0.5 nf=16 ad=12.18 as=13.7 pd=88.64 ps=99.72  $ switch driver, 1.05 x per unit for its wiring
XMbit3_12 b3 enbit3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ holds a disabled plate at VSS
XMbit3_13 bit3x nbias bit3x VSS sky130_fd_pr__nfet_g5v0d10v5 W=18.72 L=0.7 nf=16 ad=2.714 as=3.054 pd=23.36 ps=26.28  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit3_14 bit3x pbias bit3x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=50.08 L=0.5 nf=16 ad=7.262 as=8.169 pd=54.72 ps=61.56  $ dummy on pbias
XCbit3 ncas bit3x sky130_fd_pr__cap_mim_m3_1 W=2.945 L=2.945  $ 19.2 fF against the Mbit3_4 charge
XCPbit3 pcas bit3x sky130_fd_pr__cap_mim_m3_1 W=8.985 L=8.985  $ 167 fF against the Mbit3_1 charge

* slice bit2, 8 units
XMbit2_0 bit2p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=236.08 L=0.5 nf=104 ad=34.23 as=34.89 pd=266.2 ps=271.4  $ 13 x MR1 per unit, +3.9 % for its wiring
XMbit2_1 bit2p2 pcas bit2p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=236.08 L=0.5 nf=104 ad=34.23 as=34.89 pd=266.2 ps=271.4  $ same density as Mbit2_0
XMbit2_2 b2 swbit2 bit2p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 8 um per unit, 0.3 V drop
XMbit2_3 b2 swbit2 bit2n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 8 um per unit like Mbit2_2, so n2 shares as much charge as p2
XMbit2_4 bit2n2 ncas bit2n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=90.48 L=0.5 nf=104 ad=13.12 as=13.37 pd=120.6 ps=123  $ same density as Mbit2_5
XMbit2_5 bit2n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=90.48 L=0.5 nf=104 ad=13.12 as=13.37 pd=120.6 ps=123  $ 13 x MN1 per unit, +3.9 % for its wiring
XMbit2_6 bit2x drive bit2y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=27.6 L=0.5 nf=8 ad=4.002 as=5.002 pd=29.92 ps=37.4  $ x driver, 1.15 x per unit for its wiring
XMbit2_7 bit2y enbit2_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=27.6 L=0.5 nf=8 ad=4.002 as=5.002 pd=29.92 ps=37.4  $ in series with Mbit2_6
XMbit2_8 bit2x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=0.5 nf=8 ad=1.334 as=1.667 pd=11.52 ps=14.4  $ x driver, 1.15 x per unit for its wiring
XMbit2_9 bit2x enbit2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=0.5 nf=8 ad=1.334 as=1.667 pd=11.52 ps=14.4  $ beside Mbit2_8
XMbit2_10 swbit2 bit2x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10.48 L=0.5 nf=8 ad=1.52 as=1.899 pd=12.8 ps=16  $ weak, delays the pull-up to match the pull-down, 0.64 x per unit to align the slice
XMbit2_11 swbit2 bit2x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ switch driver, 0.8 x per unit for its wiring
XMbit2_12 b2 enbit2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds a disabled plate at VSS
XMbit2_13 bit2x nbias bit2x VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.76 L=0.7 nf=8 ad=1.415 as=1.769 pd=12.08 ps=15.1  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit2_14 bit2x pbias bit2x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=25.92 L=0.5 nf=8 ad=3.758 as=4.698 pd=28.24 ps=35.3  $ dummy on pbias
XCbit2 ncas bit2x sky130_fd_pr__cap_mim_m3_1 W=2.078 L=2.078  $ 9.9 fF against the Mbit2_4 charge
XCPbit2 pcas bit2x sky130_fd_pr__cap_mim_m3_1 W=6.424 L=6.424  $ 86 fF against the Mbit2_1 charge

* slice bit1, 4 units
XMbit1_0 bit1p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=117 L=0.5 nf=52 ad=16.96 as=17.62 pd=132.1 ps=137.2  $ 13 x MR1 per unit, +3.2 % for its wiring
XMbit1_1 bit1p2 pcas bit1p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=117 L=0.5 nf=52 ad=16.96 as=17.62 pd=132.1 ps=137.2  $ same density as Mbit1_0
XMbit1_2 b1 swbit1 bit1p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 8 um per unit, 0.3 V drop
XMbit1_3 b1 swbit1 bit1n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 8 um per unit like Mbit1_2, so n2 shares as much charge as p2
XMbit1_4 bit1n2 ncas bit1n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=45.24 L=0.5 nf=52 ad=6.56 as=6.812 pd=60.32 ps=62.64  $ same density as Mbit1_5
XMbit1_5 bit1n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=45.24 L=0.5 nf=52 ad=6.56 as=6.812 pd=60.32 ps=62.64  $ 13 x MN1 per unit, +3.2 % for its wiring
XMbit1_6 bit1x drive bit1y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24  $ x driver, 1.25 x per unit for its wiring
XMbit1_7 bit1y enbit1_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24  $ in series with Mbit1_6
XMbit1_8 bit1x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=4 ad=0.725 as=1.087 pd=6.16 ps=9.24  $ x driver, 1.25 x per unit for its wiring
XMbit1_9 bit1x enbit1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=4 ad=0.725 as=1.087 pd=6.16 ps=9.24  $ beside Mbit1_8
XMbit1_10 swbit1 bit1x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5.64 L=0.5 nf=4 ad=0.8178 as=1.227 pd=6.8 ps=10.2  $ weak, delays the pull-up to match the pull-down, 0.69 x per unit to align the slice
XMbit1_11 swbit1 bit1x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=18.4 L=0.5 nf=4 ad=2.668 as=4.002 pd=19.56 ps=29.34  $ switch driver, 0.92 x per unit for its wiring
XMbit1_12 b1 enbit1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds a disabled plate at VSS
XMbit1_13 bit1x nbias bit1x VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.84 L=0.7 nf=4 ad=0.7018 as=1.053 pd=6 ps=9  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit1_14 bit1x pbias bit1x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=12.88 L=0.5 nf=4 ad=1.868 as=2.801 pd=14.04 ps=21.06  $ dummy on pbias
XCbit1 ncas bit1x sky130_fd_pr__cap_mim_m3_1 W=1.420 L=1.420  $ 4.9 fF against the Mbit1_4 charge
XCPbit1 pcas bit1x sky130_fd_pr__cap_mim_m3_1 W=4.483 L=4.483  $ 43 fF against the Mbit1_1 charge

* slice bit0, 2 units
XMbit0_0 bit0p1 pbias VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=62.66 L=0.5 nf=26 ad=9.086 as=9.785 pd=70.2 ps=75.6  $ 13 x MR1 per unit, +10.4 % for its wiring
XMbit0_1 bit0p2 pcas bit0p1 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=62.66 L=0.5 nf=26 ad=9.086 as=9.785 pd=70.2 ps=75.6  $ same density as Mbit0_0
XMbit0_2 b0 swbit0 bit0p2 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ 8 um per unit, 0.3 V drop
XMbit0_3 b0 swbit0 bit0n2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ 8 um per unit like Mbit0_2, so n2 shares as much charge as p2
XMbit0_4 bit0n2 ncas bit0n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=24.18 L=0.5 nf=26 ad=3.506 as=3.776 pd=31.72 ps=34.16  $ same density as Mbit0_5
XMbit0_5 bit0n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24.18 L=0.5 nf=26 ad=3.506 as=3.776 pd=31.72 ps=34.16  $ 13 x MN1 per unit, +10.4 % for its wiring
XMbit0_6 bit0x drive bit0y VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=10.5 L=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16  $ x driver, 1.75 x per unit for its wiring
XMbit0_7 bit0y enbit0_b VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=10.5 L=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16  $ in series with Mbit0_6
XMbit0_8 bit0x drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16  $ x driver, 1.75 x per unit for its wiring
XMbit0_9 bit0x enbit0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16  $ beside Mbit0_8
XMbit0_10 swbit0 bit0x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7.42 L=0.5 nf=2 ad=1.076 as=2.152 pd=8 ps=16  $ weak, delays the pull-up to match the pull-down, 1.81 x per unit to align the slice
XMbit0_11 swbit0 bit0x VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=17.9 L=0.5 nf=2 ad=2.595 as=5.191 pd=18.48 ps=36.96  $ switch driver, 1.79 x per unit for its wiring
XMbit0_12 b0 enbit0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds a disabled plate at VSS
XMbit0_13 bit0x nbias bit0x VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.58 L=0.7 nf=2 ad=0.3741 as=0.7482 pd=3.16 ps=6.32  $ dummy on nbias, long so that its channel outweighs its overlap
XMbit0_14 bit0x pbias bit0x VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=6.9 L=0.5 nf=2 ad=1 as=2.001 pd=7.48 ps=14.96  $ dummy on pbias
XCbit0 ncas bit0x sky130_fd_pr__cap_mim_m3_1 W=1.000 L=1.000  $ smallest mim, 2.6 fF against 2.6 fF of Mbit0_4
XCPbit0 pcas bit0x sky130_fd_pr__cap_mim_m3_1 W=3.238 L=3.238  $ 23 fF against the Mbit0_1 charge

* wire loads of the drawn layout, from its extraction
* predrive
Cw_in in VSS 32f
Cw_inb inb VSS 30f
Cw_na na VSS 58f
Cw_nb nb VSS 29f
Cw_pre1 pre1 VSS 33f
Cw_pre2 pre2 VSS 50f
Cw_drive drive VSS 243f
* bias lines
Cw_pbias pbias VSS 1206f
Cw_nbias nbias VSS 1150f
Cw_pcas pcas VSS 1384f
Cw_ncas ncas VSS 1135f
Cw_pr1 pr1 VSS 6f
Cw_pc1 pc1 VSS 7f
Cw_pc2 pc2 VSS 7f
Cw_nr1 nr1 VSS 5f
Cw_start start VSS 52f
* slice fix
Cw_swfix swfix VSS 244f
Cw_fixx fixx VSS 140f
Cw_fixy fixy VSS 22f
Cw_b_fix b_fix VSS 241f
Cw_fixp1 fixp1 VSS 288f
Cw_fixp2 fixp2 VSS 235f
Cw_fixn1 fixn1 VSS 212f
Cw_fixn2 fixn2 VSS 196f
Cw_enfix_b enfix_b VSS 61f
* slice half
Cw_swhalf swhalf VSS 30f
Cw_halfx halfx VSS 63f
Cw_halfy halfy VSS 5f
Cw_b_half b_half VSS 56f
Cw_halfp1 halfp1 VSS 38f
Cw_halfp2 halfp2 VSS 27f
Cw_halfn1 halfn1 VSS 32f
Cw_halfn2 halfn2 VSS 24f
Cw_enhalf_b enhalf_b VSS 38f
* slice bit4
Cw_swbit4 swbit4 VSS 483f
Cw_bit4x bit4x VSS 192f
Cw_bit4y bit4y VSS 48f
Cw_b4 b4 VSS 537f
Cw_bit4p1 bit4p1 VSS 689f
Cw_bit4p2 bit4p2 VSS 573f
Cw_bit4n1 bit4n1 VSS 525f
Cw_bit4n2 bit4n2 VSS 464f
Cw_enbit4_b enbit4_b VSS 71f
* slice bit3
Cw_swbit3 swbit3 VSS 264f
Cw_bit3x bit3x VSS 139f
Cw_bit3y bit3y VSS 24f
Cw_b3 b3 VSS 303f
Cw_bit3p1 bit3p1 VSS 384f
Cw_bit3p2 bit3p2 VSS 296f
Cw_bit3n1 bit3n1 VSS 301f
Cw_bit3n2 bit3n2 VSS 254f
Cw_enbit3_b enbit3_b VSS 62f
* slice bit2
Cw_swbit2 swbit2 VSS 169f
Cw_bit2x bit2x VSS 88f
Cw_bit2y bit2y VSS 14f
Cw_b2 b2 VSS 253f
Cw_bit2p1 bit2p1 VSS 212f
Cw_bit2p2 bit2p2 VSS 167f
Cw_bit2n1 bit2n1 VSS 171f
Cw_bit2n2 bit2n2 VSS 143f
Cw_enbit2_b enbit2_b VSS 43f
* slice bit1
Cw_swbit1 swbit1 VSS 61f
Cw_bit1x bit1x VSS 68f
Cw_bit1y bit1y VSS 8f
Cw_b1 b1 VSS 124f
Cw_bit1p1 bit1p1 VSS 119f
Cw_bit1p2 bit1p2 VSS 88f
Cw_bit1n1 bit1n1 VSS 97f
Cw_bit1n2 bit1n2 VSS 76f
Cw_enbit1_b enbit1_b VSS 52f
Cw_enbit1_m enbit1_m VSS 21f
* slice bit0
Cw_swbit0 swbit0 VSS 44f
Cw_bit0x bit0x VSS 66f
Cw_bit0y bit0y VSS 6f
Cw_b0 b0 VSS 78f
Cw_bit0p1 bit0p1 VSS 60f
Cw_bit0p2 bit0p2 VSS 43f
Cw_bit0n1 bit0n1 VSS 48f
Cw_bit0n2 bit0n2 VSS 37f
Cw_enbit0_b enbit0_b VSS 30f
* servo and strings
Cw_pref pref VSS 228f
Cw_gdac gdac VSS 190f
Cw_vset vset VSS 150f
Cw_vref vref VSS 130f
Cw_nhalf nhalf VSS 120f
Cw_stage1 stage1 VSS 117f
Cw_nmin nmin VSS 92f
Cw_ns0 ns0 VSS 82f
Cw_fold fold VSS 72f
Cw_ns1 ns1 VSS 63f
Cw_ns2 ns2 VSS 57f
Cw_i_slew i_slew VSS 45f
Cw_zero zero VSS 33f
Cw_tail tail VSS 16f
* couplings between switching lines
Cc_swbit1_swbit2 swbit1 swbit2 39f
Cc_b4_swbit4 b4 swbit4 39f
Cc_b4_bit4n2 b4 bit4n2 38f
Cc_bit4x_bit4y bit4x bit4y 35f
Cc_swbit2_swbit3 swbit2 swbit3 35f
Cc_b4_bit4p2 b4 bit4p2 34f
Cc_swbit0_swbit1 swbit0 swbit1 25f
Cc_swbit3_swbit4 swbit3 swbit4 24f
Cc_na_nb na nb 22f
Cc_bit4n2_drive bit4n2 drive 21f
Cc_b2_b3 b2 b3 19f
Cc_bit4x_drive bit4x drive 18f
Cc_nb_pre1 nb pre1 17f
Cc_b3_bit3p2 b3 bit3p2 17f
Cc_b3_bit3n2 b3 bit3n2 17f
Cc_drive_swbit3 drive swbit3 16f
Cc_b_fix_swfix b_fix swfix 16f
Cc_b_fix_fixp2 b_fix fixp2 16f
Cc_b_fix_fixn2 b_fix fixn2 16f
Cc_b3_b4 b3 b4 16f
Cc_b3_swbit3 b3 swbit3 15f
Cc_swfix_swhalf swfix swhalf 13f
Cc_bit4x_swbit4 bit4x swbit4 13f
Cc_swbit4_swhalf swbit4 swhalf 12f
Cc_drive_pre2 drive pre2 12f
Cc_b0_b1 b0 b1 12f
Cc_pre1_pre2 pre1 pre2 11f
.ends
