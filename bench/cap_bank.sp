cap_bank capacitance from PIN to each bottom plate
* Netlists: cap_bank from netlist/, or its extracted layout where signoff has one.
* PIN is driven at 1 MHz while every bottom plate and VSS sit at ground through 10 Ohm sense
* resistors, so each sense current gives the capacitance between PIN and that plate alone.
.include ../netlist/cap_bank.spice
.param vdd=1.8 vdd5=5.0

* pin drive, bias at VDD5 as on the LIN pin
VPIN drive 0 dc {vdd5} ac 1
RPIN drive PIN 50

* bottom plates at ac ground, held low as a disabled slice holds them
VLOW low 0 dc 0
RFIX low b_fix 10
RHALF low b_half 10
RB4 low b4 10
RB3 low b3 10
RB2 low b2 10
RB1 low b1 10
RB0 low b0 10
RVSS low VSS 10

XBANK PIN b_fix b_half b4 b3 b2 b1 b0 VSS cap_bank

.control
set num_threads=1
save PIN b_fix b_half b4 b3 b2 b1 b0
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_fix_pf = real(imag(v(b_fix)/10/(v(PIN)-v(b_fix)))/omega*1e12)
let c_half_pf = real(imag(v(b_half)/10/(v(PIN)-v(b_half)))/omega*1e12)
let c_b4_pf = real(imag(v(b4)/10/(v(PIN)-v(b4)))/omega*1e12)
let c_b3_pf = real(imag(v(b3)/10/(v(PIN)-v(b3)))/omega*1e12)
let c_b2_pf = real(imag(v(b2)/10/(v(PIN)-v(b2)))/omega*1e12)
let c_b1_pf = real(imag(v(b1)/10/(v(PIN)-v(b1)))/omega*1e12)
let c_b0_pf = real(imag(v(b0)/10/(v(PIN)-v(b0)))/omega*1e12)
let ratio_b4_b0 = c_b4_pf/c_b0_pf
let ratio_b1_b0 = c_b1_pf/c_b0_pf
print c_fix_pf c_half_pf c_b4_pf c_b3_pf c_b2_pf c_b1_pf c_b0_pf ratio_b4_b0 ratio_b1_b0
.endc
.end
