.subckt bias IBIAS di_en di_clk vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 VSS
* reference
XMR0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 10 uA at 2.5 uA/um, master for every nmos mirror, 1 um fingers
XMR1 pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 5 uA into the pmos reference
XMR2 pref pref VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 1.25 uA/um, master for every pmos mirror, 1 um fingers

* enable
XMEN1 en_b di_en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMEN2 en_b di_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter


* ota tail and follower sinks
XMB1 nb1 pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2.5 uA
XMB2 nbias en_b nb1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA/um like the ota tail
XMB4 nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line off

* ota fold sources
XMP1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA/um like the fold sources
XMP2 pbias di_en pb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMP3 pb1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMP4 pbias di_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line off

* pmos cascode gate
XRPC VDD pcs VSS sky130_fd_pr__res_high_po w=0.35 l=119.46 $ 120 kOhm, 0.3 V across the fold sources
XMC1 pcas pcas pcs VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1 uA/um like the ota cascodes
XMC2 pcas di_en pc1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMC3 pc1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMC4 pcas di_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line off

* nmos cascode gate
XMN1 nc1 pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2.5 uA
XMN2 ncas en_b nc1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
XMN3 ncas ncas ncs VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 2 uA/um like the ota cascodes
XRNC ncs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99.39 $ 100 kOhm, 0.25 V across the ota mirror
XMN4 ncas en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the line off

* vcm reference
* The stack is fed from VDD5 because the follower gate sits near 1.8 V at ss_cold, above VDD.
XMV1 v1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMV2 v5 VDD v1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps v1 below VDD for the thin mirror
XMV3 v5 v5 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2.5 uA diode, long against the 2 V vsd difference
XMV4 vg v5 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 5 uA into the stack, 2x XMV3
XMV5 vg vg vr VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA/um, replica of the follower
XRV vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=176.9 $ 177 kOhm gives 0.9 V at 5.1 uA
XCV1 vg VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF filters the follower gate

* vcm follower
XMV6 VDD vg vcm VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 20 uA at 2.5 uA/um, 4x the replica
XMV7 vcm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 20 uA sink
XCV2 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=71 L=71 $ 10 pF absorbs the sense reset charge

* clock phases
* Each NOR waits for the other phase to fall through its buffer, so ph1 and ph2 never overlap.
XMK1 clk_b di_clk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMK2 clk_b di_clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XMK3 n1 clk_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
XMK4 n1 ph2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
XMK5 k1 clk_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, two in series
XMK6 n1 ph2 k1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, two in series
XMK7 ph1_b n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMK8 ph1_b n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XMK9 ph1 ph1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two switches and a nor input
XMK10 ph1 ph1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two switches and a nor input
XMK11 n2 di_clk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
XMK12 n2 ph1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
XMK13 k2 di_clk VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, two in series
XMK14 n2 ph1 k2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, two in series
XMK15 ph2_b n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMK16 ph2_b n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XMK17 ph2 ph2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two switches and a nor input
XMK18 ph2 ph2_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two switches and a nor input

* delay line current
* vdr is held at VDD/6 while C_S is emptied into it every CLK period, so the current through
* XMD6 is C_S VDD/6 f_CLK and every delay of the line is a ratio of its ramp MIM to C_S.
XRU5 VDD d5 VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XRU4 d5 d4 VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XRU3 d4 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XRU2 d3 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XRU1 d2 vdiv VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XRU0 vdiv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=239 $ six equal units, tap at VDD/6, 1.25 uA
XMD1 dt pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2.5 uA tail
XMD2 dd1 vdiv dt dt sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low gm per uA for slew rate, own well at the tail
XMD3 gdl vdr dt dt sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low gm per uA for slew rate, own well at the tail
XMD4 dd1 dd1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMD5 gdl dd1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XCD gdl VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF dominant pole, 2.4 MHz loop
XMD6 pdl gdl vdr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA pass device, low impedance at vdr
XCH vdr VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 2.9 pF holds vdr within 30 mV while C_S is taken
XMSA vdr ph1 cs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small against charge injection, settles in 1 ns
XMSB cs ph2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small against charge injection, settles in 1 ns
XCS1 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS2 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS3 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS4 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS5 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS6 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS7 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS8 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XCS9 cs VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ C_S, nine units equal to the ramp unit of the delay line
XMD7 pdl pdl VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ low vsg leaves room for XMD6 at ss_cold, long against the vsd difference
XRF pdl pdf VSS sky130_fd_pr__res_high_po w=0.35 l=119.46 $ 120 kOhm into the gate of XMD8 filters the 50 MHz ripple
XMD8 i_dl pdf VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 9 uA, 2x XMD7

* lag compensation
* The delay line's inverters answer a slow ramp late when VDD - Vtn - |Vtp| is small. XMQ1 and
* XMQ2 draw that overdrive's current, and twice what it falls short of 1.25 uA from IBIAS is
* added to i_dl (about 0.5 uA at tt, 1.9 uA at ss_cold, none at ff_hot).
XMQ1 q1 q1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ self-biased inverter of the delay line's devices, 1 uA at tt
XMQ2 q1 q1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ self-biased inverter of the delay line's devices, 1 uA at tt
XMQ3 qc q1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XMQ1
XMQ4 qc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA limit, an eighth of XMR0
XMQ5 qc qc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries what the limit leaves over
XMQ6 i_dl qc VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2x XMQ5

* slew buffer current
* The same servo holds vsl at VDD5/25 against one unit of the capacitor bank, so i_slew is
* 4 C_unit VDD5/25 f_CLK, 10 uA at 5 V, and the slew buffer's ramps into C_CAN are MIM ratios.
XRS6 VDD5 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRS5 s5 s4 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRS4 s4 s3 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRS3 s3 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRS2 s2 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRS1 s1 vdiv5 VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRP1 vdiv5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRP2 vdiv5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRP3 vdiv5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XRP4 vdiv5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1197 $ ten equal units, six in series over four in parallel, 0.67 uA
XMT1 st pref VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA tail
XMT2 sd1 vdiv5 st st sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pair for inputs near 0.2 V, own well at the tail
XMT3 gsl vsl st st sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pair for inputs near 0.2 V, own well at the tail
XMT4 sd1 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMT5 gsl sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XCT gsl VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.52 pF dominant pole, 1.3 MHz loop
XMT6 psl gsl vsl VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA pass device
XCH5 vsl VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 2.9 pF holds vsl while C_S is taken
XMTA vsl ph1 cs5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small against charge injection
XMTB cs5 ph2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small against charge injection
XCSL cs5 VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ C_S, the unit of the capacitor bank
XMT7 psl psl VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 2.5 uA diode, long against the vsd difference
XRF5 psl psf VSS sky130_fd_pr__res_high_po w=0.35 l=119.46 $ 120 kOhm into the gate of XMT8 filters the 50 MHz ripple
XMT8 i_slew psf VDD VDD sky130_fd_pr__pfet_01v8 W=82 L=2 nf=16 ad=23.78 as=23.78 pd=173.28 ps=173.28 $ 10 uA, 4x XMT7, saturated down to 0.4 V across it

* wire loads
Cw_pref pref VSS 5f $ wire load, pmos mirror gates
Cw_nbias nbias VSS 10f $ wire load, line to both otas and the sense sinks
Cw_pbias pbias VSS 10f $ wire load, line to both otas
Cw_pcas pcas VSS 10f $ wire load, line to both otas
Cw_ncas ncas VSS 10f $ wire load, line to both otas
Cw_pdl pdl VSS 5f $ wire load, mirror gates
Cw_vdr vdr VSS 2f $ wire load
Cw_ph1 ph1 VSS 5f $ wire load, both samplers
Cw_ph2 ph2 VSS 5f $ wire load, both samplers
.ends
