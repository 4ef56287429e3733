* trial settings, changed between runs
* With edges=1, V_SW ramps in 2 ns and V_CP in 3.2 ns, otherwise both take VDD5 / (2 V/ns).
.param csub_pf=6 cerr_pf=0 skew_ps=0 edges=0
.param tr_sw={edges*2n + (1-edges)*vdd5*0.5n}
.param tr_cp={edges*3.2n + (1-edges)*vdd5*0.5n}

* PWM rises at 0.2 us and every 500 ns after, V_SW starts 4.1 ns later
.param t_sw={0.2u + 4.1n}
.param t_cp={t_sw + tr_sw/2 - tr_cp/2 + skew_ps*1p}

* supplies and bias current
vvdd VDD 0 {vdd}
vvdd5 VDD5 0 {vdd5}
vvss VSS 0 0
ibias 0 ibias_src 10u
rbias_out ibias_src 0 20meg
rbias ibias_src IBIAS 1k
vclk clk_src 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
rclk clk_src CLK 50

* pin network with V_SW and an ideal inverse V_CP, each through 50 Ohm
vbus bus 0 5
rbus bus PIN 2k
cbus PIN 0 100p
vsw sw_src 0 pulse(0 {vdd5} {t_sw} {tr_sw} {tr_sw} {200n - tr_sw} 500n)
rsw sw_src vsw 50
csub vsw PIN {csub_pf*1p}
vcp cp_src 0 pulse({vdd5} 0 {t_cp} {tr_cp} {tr_cp} {200n - tr_cp} 500n)
rcp cp_src vcp 50
ccan vcp PIN {(csub_pf + cerr_pf)*1p}

* buck PWM command
vpwm pwm_src 0 pulse(0 {vdd} 0.2u 200p 200p 199.8n 500n)
rpwm pwm_src PWM 50

* logic controls, through 1 kOhm as from the calibration logic
* The trial's first period starts at 0.7 us. The logic clock runs 7.1 ns after PWM, so the
* integrators are released 367.5 ns into that period, early ends after the second falling edge
* and the strobe comes 127.5 ns after the next rising edge.
ven en_src 0 {vdd}
ren en_src di_en 1k
vint_rst int_rst_src 0 pwl(0 {vdd} 1.0673u {vdd} 1.0675u 0)
rint_rst int_rst_src di_int_rst 1k
vearly early_src 0 pwl(0 0 1.0673u 0 1.0675u {vdd} 2.0273u {vdd} 2.0275u 0)
rearly early_src di_early 1k
vquiet_hi quiet_hi_src 0 pulse(0 {vdd} 0.2873u 200p 200p 159.8n 500n)
rquiet_hi quiet_hi_src di_quiet_hi 1k
vquiet_lo quiet_lo_src 0 pulse({vdd} 0 0.2473u 200p 200p 239.8n 500n)
rquiet_lo quiet_lo_src di_quiet_lo 1k
vstrobe strobe_src 0 pwl(0 0 2.3273u 0 2.3275u {vdd} 2.3673u {vdd} 2.3675u 0)
rstrobe strobe_src di_strobe 1k
vlong long_src 0 0
rlong_p long_src di_long_p 1k
rlong_n long_src di_long_n 1k

* front end
xbias IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 VSS bias
xsense PIN di_rst_b vsense vsense_buf vcm_buf vcm nbias di_en VDD VDD5 VSS sense
xint_p vsense_buf vcm_buf vcm vout_p win_p_long win_p_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xint_n vsense_buf vcm_buf vcm vout_n win_n_long win_n_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xcmp vout_n vout_p di_strobe do_cmp VDD VSS comparator
xdelay PWM i_dl pwm_b pwm_d tap1 tap2 VDD VSS delay_line
xwindow pwm_b tap1 tap2 di_long_p di_long_n di_early di_quiet_hi di_quiet_lo win_p_long win_p_early
+ win_n_long win_n_early di_rst_b VDD VSS window

* next stages: level shifter input, slew buffer current mirror, logic input
cls pwm_d VSS 10f
xlsl i_slew i_slew VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
cdo do_cmp VSS 5f

* wire loads as in the top level
cw_pin PIN VSS 150f
cw_vsense vsense VSS 5f
cw_vsense_buf vsense_buf VSS 20f
cw_vcm_buf vcm_buf VSS 20f
cw_vcm vcm VSS 30f
cw_vout_p vout_p VSS 10f
cw_vout_n vout_n VSS 10f
cw_pwm_b pwm_b VSS 10f
cw_tap1 tap1 VSS 10f
cw_tap2 tap2 VSS 10f
cw_win_pl win_p_long VSS 15f
cw_win_pe win_p_early VSS 15f
cw_win_nl win_n_long VSS 15f
cw_win_ne win_n_early VSS 15f
cw_rst_b di_rst_b VSS 15f

.save vout_p vout_n

* The integrators hold a few fC per window, and at the default reltol the switch edges
* alone leave errors of that size, so reltol is tightened here. chgtol stays at its
* default, because 1e-16 took 2.8 times the time points for 0.5 ps of early offset.
.option klu
.options reltol=1e-4
