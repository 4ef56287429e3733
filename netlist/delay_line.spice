.subckt delay_line PWM i_dl pwm_b pwm_d tap1 tap2 VDD VSS

* bias from i_dl
* Every stage kicks both bias lines when its switch closes, and a kick that has not settled by the
* next stage skews rising against falling edges, so both lines carry 2.9 pF of MIM.
XMB1 i_dl i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9  $ diode, 0.5 um fingers
XMB2 pbias i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9  $ equal to XMB1
XMB3 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ diode, 1 um fingers
XCB1 i_dl VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38  $ 2.9 pF against the kicks
XCB2 pbias VDD sky130_fd_pr__cap_mim_m3_1 W=38 L=38  $ 2.9 pF against the kicks
Cw1 i_dl VSS 6f  $ wire load along six stages
Cw2 pbias VSS 6f  $ wire load along six stages

* input buffer
XMI1 pwm_n PWM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, sets pwm_b near 0.2 ns
XMI2 pwm_n PWM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, sets pwm_b near 0.2 ns
XMI3 pwm_b pwm_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ window, sense driver and the tap chain
XMI4 pwm_b pwm_n VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ window, sense driver and the tap chain

* Each ramp is MIM charged by a copy of i_dl, so its delay is a ratio of that MIM to C_S in the
* bias block times the CLK period. A pair of stages passes one rising and one falling ramp on
* either edge, so the threshold of the low-threshold inverter on the ramp cancels.

* tap chain, stage 1
XM1A up1 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=6.692 L=1 nf=7 ad=1.941 as=1.941 pd=17.44 ps=17.44  $ 1.3x i_dl, sets tap1
XM1B ramp1 pwm_b up1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, full current at ss_cold
XM1C ramp1 pwm_b dn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, full current at ss_cold
XM1D dn1 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=3.346 L=1 nf=7 ad=0.9703 as=0.9703 pd=10.75 ps=10.75  $ 1.3x i_dl, sets tap1
XC1A ramp1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XC1B ramp1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XM1E mid1 ramp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XM1F mid1 ramp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XM1G stage1 mid1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on mid
XM1H stage1 mid1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on mid

* tap chain, stage 2
XM2A up2 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=6.692 L=1 nf=7 ad=1.941 as=1.941 pd=17.44 ps=17.44  $ 1.3x i_dl, sets tap1
XM2B ramp2 stage1 up2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, full current at ss_cold
XM2C ramp2 stage1 dn2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, full current at ss_cold
XM2D dn2 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=3.346 L=1 nf=7 ad=0.9703 as=0.9703 pd=10.75 ps=10.75  $ 1.3x i_dl, sets tap1
XC2A ramp2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XC2B ramp2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XM2E mid2 ramp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XM2F mid2 ramp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XM2G stage2 mid2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on mid
XM2H stage2 mid2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on mid

* tap chain, stage 3
XM3A up3 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=7.42 L=1 nf=7 ad=2.152 as=2.152 pd=18.9 ps=18.9  $ 1.5x i_dl, sets W2 to half of T_E
XM3B ramp3 stage2 up3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, full current at ss_cold
XM3C ramp3 stage2 dn3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, full current at ss_cold
XM3D dn3 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=3.71 L=1 nf=7 ad=1.076 as=1.076 pd=11.48 ps=11.48  $ 1.5x i_dl, sets W2 to half of T_E
XC3 ramp3 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XM3E mid3 ramp3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XM3F mid3 ramp3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XM3G stage3 mid3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on mid
XM3H stage3 mid3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on mid

* tap chain, stage 4
XM4A up4 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=7.42 L=1 nf=7 ad=2.152 as=2.152 pd=18.9 ps=18.9  $ 1.5x i_dl, sets W2 to half of T_E
XM4B ramp4 stage3 up4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, full current at ss_cold
XM4C ramp4 stage3 dn4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, full current at ss_cold
XM4D dn4 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=3.71 L=1 nf=7 ad=1.076 as=1.076 pd=11.48 ps=11.48  $ 1.5x i_dl, sets W2 to half of T_E
XC4 ramp4 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XM4E mid4 ramp4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XM4F mid4 ramp4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XM4G stage4 mid4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on mid
XM4H stage4 mid4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on mid

* pwm_d chain, stage 1
XMD1A dup1 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=19.62 L=1 nf=22 ad=5.69 as=5.69 pd=52.02 ps=52.02  $ 4x i_dl, sets the pwm_d delay
XMD1B dramp1 PWM dup1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch, full current at ss_cold
XMD1C dramp1 PWM ddn1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ switch, full current at ss_cold
XMD1D ddn1 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=9.81 L=1 nf=22 ad=2.84 as=2.84 pd=32.39 ps=32.39  $ 4x i_dl, sets the pwm_d delay
XCD1 dramp1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XMD1E dmid1 dramp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XMD1F dmid1 dramp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XMD1G dstage1 dmid1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on mid
XMD1H dstage1 dmid1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on mid

* pwm_d chain, stage 2
XMD2A dup2 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=19.62 L=1 nf=22 ad=5.69 as=5.69 pd=52.02 ps=52.02  $ 4x i_dl, sets the pwm_d delay
XMD2B dramp2 dstage1 dup2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch, full current at ss_cold
XMD2C dramp2 dstage1 ddn2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ switch, full current at ss_cold
XMD2D ddn2 i_dl VSS VSS sky130_fd_pr__nfet_01v8 W=9.81 L=1 nf=22 ad=2.84 as=2.84 pd=32.39 ps=32.39  $ 4x i_dl, sets the pwm_d delay
XCD2 dramp2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ ramp unit, equal to the C_S unit
XMD2E dmid2 dramp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold, fast on a slow ramp
XMD2F dmid2 dramp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, fast on a slow ramp
XMD2G pwm_d dmid2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ level shifter input and wire
XMD2H pwm_d dmid2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ level shifter input and wire

* tap buffers
XMT11 tap1_n stage2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the stage
XMT12 tap1_n stage2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the stage
XMT13 tap1 tap1_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 40 fF of window gates
XMT14 tap1 tap1_n VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 40 fF of window gates
XMT21 tap2_n stage4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the stage
XMT22 tap2_n stage4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the stage
XMT23 tap2 tap2_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 30 fF of window gates
XMT24 tap2 tap2_n VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 30 fF of window gates
.ends
