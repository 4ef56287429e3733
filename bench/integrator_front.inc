* trial settings, changed between runs
.param csub=6p cerr=-0.25p skew=0 lon=1 eon=0 apulse=0 tpulse=1n enable=1 ramp=0 cpon=1 rsta=1

* timing: PWM rises at tp0 + n*per, trials start at the fourth rising edge
.param per=500n thigh=200n tp0=10n edge=0.1n
.param tsw={vdd5*0.5n}
.param t0={tp0+edge+3*per}

* supplies, one source per block for its current, ramped from 0 in 1 us when ramp=1
VDDB VDDB 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
VDDS VDDS 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
VDDP VDDP 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
VDDN VDDN 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
VDD5B VDD5B 0 PWL(0 {vdd5*(1-ramp)} 1u {vdd5})
VDD5S VDD5S 0 PWL(0 {vdd5*(1-ramp)} 1u {vdd5})
VDD5P VDD5P 0 PWL(0 {vdd5*(1-ramp)} 1u {vdd5})
VDD5N VDD5N 0 PWL(0 {vdd5*(1-ramp)} 1u {vdd5})
IBIAS 0 IBIAS 10u
RBIAS IBIAS 0 20Meg
CBIAS IBIAS 0 1p
* CLK is held low, because the bias block's clocked references feed only the delay
* line and the slew buffer, which this bench leaves out.
VCLK clksrc 0 0
RCLK clksrc CLK 50

* pin network, V_SW rises 4 ns after PWM at 2 V/ns, V_CP is its inverse
VPU pullup 0 5
RPU pullup PIN 2k
CPIN PIN 0 100p
VSW swsrc 0 PULSE(0 {vdd5} {tp0+edge+4n} {tsw} {tsw} {thigh-tsw} {per})
RSW swsrc sw 50
CSUB sw PIN {csub}
VCP cpsrc 0 PULSE({vdd5} 0 {(1-cpon)*1+tp0+edge+4n+skew} {tsw} {tsw} {thigh-tsw} {per})
RCP cpsrc cp 50
CCAN cp PIN {csub+cerr}

* test pulse for the flatness runs, about 20 mV and 0.75 ns at vsense
VTEST testsrc 0 PULSE(0 {vdd5} {(1-apulse)*1+tp0+edge+tpulse} 250p 250p 500p {per})
CTEST testsrc PIN 0.8p

* logic from the window block: 200 ps edges through 50 Ohm
* A source switched off by its parameter has its first edge moved 1 s out, which avoids a pulse of zero height.
VENA ensrc 0 {vdd*enable}
RENA ensrc di_en 50
VRS rssrc 0 PWL(0 0 0.2n {vdd} 171.8n {vdd} 172n 0 {thigh} 0 {thigh+0.2n} {vdd} {thigh+171.8n} {vdd} {thigh+172n} 0 {per} 0) r=0 td={tp0+edge+0.1n}
RRS rssrc di_rst_b 50
VRI rstsrc 0 PWL(0 {vdd} {t0-20n} {vdd} {t0-19.8n} 0 {rsta} 0 {rsta+0.2n} {vdd})
RRI rstsrc di_rst 50
VWLP lpsrc 0 PULSE(0 {vdd} {(1-lon)*1+tp0+edge+50n-0.1n} 200p 200p 119.8n {per})
RWLP lpsrc win_long_p 50
VWLN lnsrc 0 PULSE(0 {vdd} {(1-lon)*1+tp0+edge+thigh+50n-0.1n} 200p 200p 119.8n {per})
RWLN lnsrc win_long_n 50
VWEP epsrc 0 PWL(0 0 0.2n {vdd} 11.1n {vdd} 11.3n 0 {thigh+11.1n} 0 {thigh+11.3n} {vdd} {thigh+16.65n} {vdd} {thigh+16.85n} 0 {per} 0) r=0 td={(1-eon)*1+tp0+edge-0.1n}
RWEP epsrc win_early_p 50
VWEN enmsrc 0 PWL(0 0 11.1n 0 11.3n {vdd} 16.65n {vdd} 16.85n 0 {thigh} 0 {thigh+0.2n} {vdd} {thigh+11.1n} {vdd} {thigh+11.3n} 0 {per} 0) r=0 td={(1-eon)*1+tp0+edge-0.1n}
RWEN enmsrc win_early_n 50

* blocks
XBIAS IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDDB VDD5B 0 bias
XSENSE PIN di_rst_b vsense vsense_buf vcm_buf vcm nbias di_en VDDS VDD5S 0 sense
XP vsense_buf vcm_buf vcm vout_p win_long_p win_early_p di_rst di_en nbias pbias pcas ncas VDDP VDD5P 0 integrator
XN vsense_buf vcm_buf vcm vout_n win_long_n win_early_n di_rst di_en nbias pbias pcas ncas VDDN VDD5N 0 integrator

* next stages: comparator inputs and the bias current sinks
CCP vout_p 0 20f
CCN vout_n 0 20f
XLDL i_dl i_dl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL i_slew i_slew 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* The integrators hold a few fC per window, and at the default tolerances the switch
* edges alone leave errors of that size, so the tolerances are tightened here. The
* early weight at ss_cold moved from -1.9 to +1.6 % with chgtol at its default.
.options reltol=1e-4 chgtol=1e-16
