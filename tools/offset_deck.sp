mote-null sense chain: one C_CAN decision with a C_CAN error made in the bench
* Template for tools/offset.tcl, which fills in the fields between @ signs.
* The sense chain (bias, sense, both integrators, comparator) sees one
* settling period and one period of long windows, timed as the calibration
* logic times them, and its comparator is read after the strobe.

.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ vdd5=@VDD5@ error_pf=@ERROR_PF@
.param csub_pf=6

* supplies and bias
vvdd VDD 0 {vdd}
vvdd5 VDD5 0 {vdd5}
vvss VSS 0 0
ibias 0 ibias_src 10u
rbias_out ibias_src 0 20meg
rbias ibias_src IBIAS 1k
* CLK is held low. The bias block's clocked references feed only the delay line and
* the slew buffer, which this bench leaves out, and with CLK running the bisection
* took the same decisions at four times the run time.
vclk clk_src 0 0
rclk clk_src CLK 50

* pin: V_SW through C_SUB, and V_CP, its inverse, through C_SUB less the error
vsw sw_src 0 pulse(0 {vdd5} 204.1n {vdd5*0.5n} {vdd5*0.5n} {200n - vdd5*0.5n} 500n)
rsw sw_src vsw 50
csub vsw PIN {csub_pf*1p}
vcp cp_src 0 pulse({vdd5} 0 204.1n {vdd5*0.5n} {vdd5*0.5n} {200n - vdd5*0.5n} 500n)
rcp cp_src vcp 50
ccan vcp PIN {(csub_pf - error_pf)*1p}
vbus bus 0 5
rbus bus PIN 2k
cbus PIN 0 100p

* logic controls, driven through 1 kOhm as by the calibration logic
* The sense switch opens at every PWM edge and closes after the windows.
* PWM rises at 0.2, 0.7, 1.2 and 1.7 us. The integrators settle in the
* second period, integrate in the third, and are strobed early in the fourth.
ven en_src 0 {vdd}
ren en_src di_en 1k
vint_rst int_rst_src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rint_rst int_rst_src di_int_rst 1k
vrst rst_src 0 pwl(0 0 0.2001u 0 0.2003u {vdd} 0.3701u {vdd} 0.3703u 0 0.4001u 0 0.4003u {vdd}
+ 0.5701u {vdd} 0.5703u 0 0.7001u 0 0.7003u {vdd} 0.8701u {vdd} 0.8703u 0 0.9001u 0 0.9003u {vdd}
+ 1.0701u {vdd} 1.0703u 0 1.2001u 0 1.2003u {vdd} 1.3701u {vdd} 1.3703u 0 1.4001u 0 1.4003u {vdd}
+ 1.5701u {vdd} 1.5703u 0 1.7001u 0 1.7003u {vdd} 1.8701u {vdd} 1.8703u 0 1.9001u 0 1.9003u {vdd}
+ 2.0701u {vdd} 2.0703u 0 2.2001u 0 2.2003u {vdd} 2.3701u {vdd} 2.3703u 0)
rrst rst_src di_rst_b 1k
vlong_p long_p_src 0 pwl(0 0 1.247u 0 1.2472u {vdd} 1.367u {vdd} 1.3672u 0)
rlong_p long_p_src win_p_long 1k
vlong_n long_n_src 0 pwl(0 0 1.447u 0 1.4472u {vdd} 1.567u {vdd} 1.5672u 0)
rlong_n long_n_src win_n_long 1k
vearly early_src 0 0
rearly early_src win_early 1k
vstrobe strobe_src 0 pwl(0 0 1.8271u 0 1.8273u {vdd} 1.8671u {vdd} 1.8673u 0)
rstrobe strobe_src di_strobe 1k

* sense chain
xbias IBIAS di_en CLK vcm nbias pbias pcas ncas i_dl i_slew VDD VDD5 VSS bias
xsense PIN di_rst_b vsense vsense_buf vcm_buf vcm nbias di_en VDD VDD5 VSS sense
xint_p vsense_buf vcm_buf vcm vout_p win_p_long win_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xint_n vsense_buf vcm_buf vcm vout_n win_n_long win_early di_int_rst di_en nbias pbias pcas ncas
+ VDD VDD5 VSS integrator
xcmp vout_n vout_p di_strobe do_cmp VDD VSS comparator

* loads of the other blocks
rdl i_dl VSS 60k
rslew i_slew VSS 100k
cdo do_cmp VSS 5f

.option klu

.control
set num_threads=1
tran 0.25n 2u 0 2n
meas tran pin_before find v(PIN) at=1.199u
meas tran pin_after find v(PIN) at=1.215u
let pin_step_v = pin_after - pin_before
echo "pin_step_v = $&pin_step_v"
meas tran vout_p_v find v(vout_p) at=1.827u
meas tran vout_n_v find v(vout_n) at=1.827u
meas tran cmp_v find v(do_cmp) at=1.95u
meas tran vdd_v find v(VDD) at=1.95u
.endc

.end
