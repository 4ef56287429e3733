.subckt mote_null PIN PWM CLK EN IBIAS DONE CCODE4 CCODE3 CCODE2 CCODE1 CCODE0 SCODE3 SCODE2 SCODE1 SCODE0
+ VDD VDD5 VSS

* bias
xbias IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 VSS bias

* pin sense and integrators
xsense PIN di_rst_b vsense vsense_buf vcm_buf vcm nbias di_en VDD VDD5 VSS sense
xint_p vsense_buf vcm_buf vcm vout_p win_p_long win_p_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xint_n vsense_buf vcm_buf vcm vout_n win_n_long win_n_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xcmp vout_n vout_p di_strobe do_cmp VDD VSS comparator

* timing
xdelay PWM i_dl pwm_b pwm_d tap1 tap2 VDD VSS delay_line
xwindow pwm_b tap1 tap2 di_long_p di_long_n di_early di_quiet_hi di_quiet_lo win_p_long win_p_early
+ win_n_long win_n_early di_rst_b VDD VSS window

* cancellation pulse
xshift pwm_d shift_out shift_outb VDD VDD5 VSS level_shifter
xslew shift_out shift_outb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2
+ di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 VSS slew_buffer
xcan PIN b_fix b_half b4 b3 b2 b1 b0 VSS cap_bank

* wire loads
cw_pin PIN VSS 150f $ pad to bank and divider
cw_vsense vsense VSS 5f $ short, shielded
cw_vsense_buf vsense_buf VSS 20f $ to both integrators
cw_vcm_buf vcm_buf VSS 20f $ to both integrators
cw_vcm vcm VSS 30f $ to sense and both integrators
cw_vout_p vout_p VSS 10f $ integrator to comparator
cw_vout_n vout_n VSS 10f $ integrator to comparator
cw_pwm_b pwm_b VSS 10f $ delay line to window
cw_pwm_d pwm_d VSS 10f $ delay line to level shifter
cw_tap1 tap1 VSS 10f $ delay line to window
cw_tap2 tap2 VSS 10f $ delay line to window
cw_win_pl win_p_long VSS 15f $ window to integrator
cw_win_pe win_p_early VSS 15f $ window to integrator
cw_win_nl win_n_long VSS 15f $ window to integrator
cw_win_ne win_n_early VSS 15f $ window to integrator
cw_rst_b di_rst_b VSS 15f $ window to sense switch
cw_shift_out shift_out VSS 10f $ level shifter to slew buffer
cw_shift_outb shift_outb VSS 10f $ level shifter to slew buffer
* slew buffer to the bank's buses, about 100 um each between VSS shields; the bank's own
* wiring is in its extracted layout
cw_b_fix b_fix VSS 25f $ 3.75 pF slice route, 4 um wide
cw_b_half b_half VSS 10f $ half cell route
cw_b4 b4 VSS 40f $ 8 pF bit route, 8 um wide
cw_b3 b3 VSS 25f $ 4 pF bit route, 4 um wide
cw_b2 b2 VSS 15f $ 2 pF bit route
cw_b1 b1 VSS 10f $ 1 pF bit route
cw_b0 b0 VSS 10f $ 0.5 pF bit route
cw_do_cmp do_cmp VSS 5f $ comparator to logic
cw_i_dl i_dl VSS 20f $ bias to delay line
cw_i_slew i_slew VSS 50f $ bias to slew buffer

* calibration logic
* The logic runs as co-simulated SystemVerilog. Its input and output
* bridges switch in 200 ps, and each output drives through 1 kOhm as a
* standard cell of the sky130_fd_sc_hd library would.
abridge_in [do_cmp pwm_b EN CLK] [logic_cmp logic_pwm logic_en logic_clk] logic_in
afsm [logic_cmp logic_pwm logic_en logic_clk]
+ [logic_done logic_analog_en logic_cp_en logic_int_rst logic_long_p logic_long_n logic_early
+ logic_quiet_hi logic_quiet_lo logic_strobe logic_chalf logic_shalf
+ logic_ccode4 logic_ccode3 logic_ccode2 logic_ccode1 logic_ccode0
+ logic_scode3 logic_scode2 logic_scode1 logic_scode0] cal_fsm
abridge_out [logic_done logic_analog_en logic_cp_en logic_int_rst logic_long_p logic_long_n logic_early
+ logic_quiet_hi logic_quiet_lo logic_strobe logic_chalf logic_shalf
+ logic_ccode4 logic_ccode3 logic_ccode2 logic_ccode1 logic_ccode0
+ logic_scode3 logic_scode2 logic_scode1 logic_scode0]
+ [out_done out_en out_cp_en out_int_rst out_long_p out_long_n out_early out_quiet_hi out_quiet_lo
+ out_strobe out_chalf out_shalf out_ccode4 out_ccode3 out_ccode2 out_ccode1 out_ccode0
+ out_scode3 out_scode2 out_scode1 out_scode0] logic_out
rdone out_done DONE 1k
ren out_en di_en 1k
rcp_en out_cp_en di_cp_en 1k
rint_rst out_int_rst di_int_rst 1k
rlong_p out_long_p di_long_p 1k
rlong_n out_long_n di_long_n 1k
rearly out_early di_early 1k
rquiet_hi out_quiet_hi di_quiet_hi 1k
rquiet_lo out_quiet_lo di_quiet_lo 1k
rstrobe out_strobe di_strobe 1k
rchalf out_chalf di_chalf 1k
rshalf out_shalf di_shalf 1k
rccode4 out_ccode4 di_ccode4 1k
rccode3 out_ccode3 di_ccode3 1k
rccode2 out_ccode2 di_ccode2 1k
rccode1 out_ccode1 di_ccode1 1k
rccode0 out_ccode0 di_ccode0 1k
rscode3 out_scode3 di_scode3 1k
rscode2 out_scode2 di_scode2 1k
rscode1 out_scode1 di_scode1 1k
rscode0 out_scode0 di_scode0 1k
rccode4_pin di_ccode4 CCODE4 1k
rccode3_pin di_ccode3 CCODE3 1k
rccode2_pin di_ccode2 CCODE2 1k
rccode1_pin di_ccode1 CCODE1 1k
rccode0_pin di_ccode0 CCODE0 1k
rscode3_pin di_scode3 SCODE3 1k
rscode2_pin di_scode2 SCODE2 1k
rscode1_pin di_scode1 SCODE1 1k
rscode0_pin di_scode0 SCODE0 1k
cw_clk CLK VSS 20f $ pad to logic
cw_en EN VSS 20f $ pad to logic
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=200p fall_delay=200p)
.model cal_fsm d_cosim(simulation="$ROOT/build/cosim/cosim_top.so" delay=200p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.ends
