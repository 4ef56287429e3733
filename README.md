# mote-null

mote-null is an active canceller of substrate noise for a SKY130 body-control
microcontroller that shares its die between a 2 MHz buck regulator and a 5 V
LIN-style bus pin. Each edge of the buck's switching node V_SW couples into the
pin through the substrate (C_SUB, 6 to 16 pF). mote-null injects an inverse
pulse V_CP into the pin through an on-chip capacitor C_CAN, timed from the
buck's PWM command. After EN rises, a start-up calibration sets C_CAN with a
5-bit search and then aligns the edge midpoint of V_CP with a 4-bit slew code,
both on the sign of the pin residual integrated over chosen windows. The
technique follows "An Active EMI Cancellation Technique Achieving a 25-dB
Reduction in Conducted EMI of LIN Drivers in System Basis Chips", chapter 4.

```
 PWM -> delay_line -pwm_d-> level_shifter -> slew_buffer -b_*-> cap_bank --+
          | pwm_b, tap1, tap2                     ^ codes                   |
          +-> window -win,rst-> integrator P --+  |                        PIN <- C_SUB <- V_SW
                 ^              integrator N --+-> comparator -> cal_fsm    |
      long_p, long_n, early        ^ vsense_buf <-- sense <----------------+
 IBIAS -> bias -> every block                   CLK, EN -> cal_fsm -> DONE
```

## Results

The figures below come from `signoff run signoff/mote_null.toml` in
`.ci/run` on a clean clone of the project (2026-12-22, f3e3527, whose
circuits, benches and logic CI runs unchanged), read from its run folders,
and from the runs named under each table. cap_bank and slew_buffer are
simulated from their drawn layout, extracted with wire capacitance by Magic
(the **extracted core**); every other block is simulated from its schematic
with junction areas and estimated wire loads. The calibration logic is
co-simulated from its SystemVerilog. Rows still open are in
`signoff/pending`.

In the loop testbench V_SW is a 0 to VDD5 trapezoid with 2 V/ns edges, each
starting 4 ns after PWM's midpoint, driven through 50 Ohm into C_SUB. The
skew rows read V_SW's midpoint at the C_SUB terminal, behind the 50 Ohm,
and V_CP's at the output of each driven slice of the slew buffer. A V_SW
whose midpoint, rather than its edge's start, comes 4 ns after PWM's
midpoint is earlier than the slew code reaches at slow transistors with res
and cap high, 125 C, both supplies low and 6 pF: there the search ends on
its last code and the skew row is missed (a loop run outside CI on
2026-12-22 with t_sw set to t_pwm + 4.1n - vdd5*0.25n in bench/loop.sp,
`signoff sim signoff/mote_null.toml loop --corner ss_cold --at csub_pf=6
--at temp=125 --at vdd=1.62 --at vdd5=4.5 --at ripple_mvpp=0`).

### Rows of the specification

| row | limit | netlist | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt, reduction at 10.25 pF | 18 dB or more | extracted core | 30.8 dB | | | met |
| function, reduction at 10.25 pF | 18 dB or more | extracted core | 30.8 dB | 28.5 dB | 40.1 dB | met |
| reduction at 6 / 16 pF | 18 dB or more | extracted core | 26.4 / 35.0 dB | 36.5 / 29.4 dB | 63.3 / 40.8 dB | met |
| ripple_reduction, 16 pF, 100 mVpp on VDD | 15 dB or more | extracted core | 35.0 dB | 29.4 dB | 40.9 dB | met |
| cal_time at 6 / 16 pF | 30 us or less | extracted core | 11.88 us | 11.88 us | 11.88 us | met |
| skew, worst edge of every driven slice, at 6 / 16 pF | 300 ps or less | extracted core | 187 / 234 ps | 203 / 151 ps | 135 / 199 ps | met |
| offset, mean and 3 sigma, 30 samples | within 3 mV | schematic | -1.34 to +1.91 mV | | | met |
| power at 16 pF | 5 mW or less | extracted core | 2.23 mW | | | met |
| ota_pm | 60 deg or more | schematic | 68.3 deg | 69.2 deg | 65.5 deg | met |
| model_agreement, logic_bench, logic_reset, flow | | | | | | not built, open |

The reduction at 6 pF fell from 75 dB on the schematic bank to 26.4 dB on
the extracted one. The schematic's code 4 gave exactly 6.0 pF; the drawn
units are 5 % larger (0.262 pF), so the nearest code is 5 % off, and half a
step of 0.25 pF is 4.2 % of 6 pF: a reduction near 26 dB is what the
quantization of C_CAN leaves at 6 pF, unless the codes happen to fall on
C_SUB as at ff_hot. At tt the other points match the same estimate: code
22 gives 15.75 pF for 16 pF (36 dB) and code 11 gives 9.98 pF for 10.25 pF
(31 dB), against 35.0 and 30.8 dB simulated.

### Rows of the project

Block budgets of the architecture, the supply pairings that the corner table
leaves out, and the early trial. The swapped pairings are ss_cold with VDD5
at 5.5 V and ff_hot with VDD5 at 4.5 V.

| row | limit | netlist | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| skew at ss_cold 5.5 V, 6 pF / ff_hot 4.5 V, 16 pF / ff_hot 1.62 V and 4.5 V, 16 pF | 300 ps or less | extracted core | | 109 ps | 202 ps / 160 ps | met |
| skew_ss_hot, ss_cold's process and passives at 125 C, 1.62 V and 4.5 V, 6 pF | 300 ps or less | extracted core | | 278 ps | | met |
| slew_step_min / slew_step_max | 120 to 170 ps | extracted | 147 / 158 ps | 124 / 153 ps | 151 / 159 ps | met |
| slew_steps_ff_low_vdd5 (largest step) | 170 ps or less | extracted | | | 168.1 ps | met |
| slew_range | 2.1 ns or more | extracted | 2.31 ns | 2.16 ns | 2.35 ns | met |
| slew_range at the swapped pairings | 2.1 ns or more | extracted | | 2.17 ns | 2.46 ns | met |
| slew_rise_fall | 60 ps or less | extracted | 27 ps | 48 ps | 23 ps | met |
| slew_rise_fall at the swapped pairings | 60 ps or less | extracted | | 72.2 ps | 98.0 ps | open |
| slew_edge_fastest / slew_edge_slowest | 1.5 to 6 ns | extracted | 1.78 / 6.44 ns | 1.79 / 6.19 ns | 1.81 / 6.53 ns | open |
| slew_edge_ff_low_vdd5 (slowest edge) | 6 ns or less | extracted | | | 6.81 ns | open |
| shifter_rise / shifter_fall | 1000 ps or less | schematic | 508 / 505 ps | 609 / 627 ps | 472 / 456 ps | met |
| shifter_mismatch, also swapped | 40 ps or less | schematic | 3.0 ps | 18.4 / 33.0 ps | 16.5 / 4.1 ps | met |
| slew_power | 2 mW or less | extracted | 1.75 mW | 1.54 mW | 1.98 mW | met |
| slew_power_ss_high_vdd5 | 2 mW or less | extracted | | 2.40 mW | | open |
| slew_servo_pm | 60 deg or more | extracted | 88.8 deg | 102.8 deg | 72.3 deg | met |
| slew_bias_start | 2 us or less | extracted | 1.68 us | 1.80 us | 1.54 us | met |
| slew_islew_headroom | 0.3 V or more | extracted | 0.61 V | 0.53 V | 0.71 V | met |
| delay_pwm_d_rise / fall | 1.6 to 1.95 ns | schematic | 1.73 / 1.75 ns | 1.84 / 1.86 ns | 1.74 / 1.75 ns | met |
| early_centre | within 250 ps | schematic | -25 ps | 18 ps | -84 ps | met |
| early_centre_ff_low_supplies | within 250 ps | schematic | | | 244 ps | met |
| delay_current_pm / slew_current_pm | 60 deg or more | schematic | 67.8 / 70.0 deg | 77.1 / 71.0 deg | 65.8 / 69.1 deg | met |
| delay_current_start / slew_current_start | 2 us or less | schematic | 1.27 / 1.61 us | 1.51 / 1.95 us | 1.14 / 1.30 us | met |
| slew_current (i_slew against 10 uA times VDD5 / 5 V) | within 3 % | schematic | -0.34 % | | | met |
| bias_power | 200 uW or less | schematic | 170 uW | 148 uW | 199 uW | met |
| vcm_ripple | 1 mV or less | schematic | 0.46 mV | 0.52 mV | 0.47 mV | met |
| early_flat | within 5 % | schematic | -1.9 % | -2.0 % | -3.5 % | met |
| early_gain, P - N per 100 ps at 6 pF | 10 mV or more | schematic | 26.0 mV | 17.6 mV | 35.4 mV | met |
| early_false_skew_edges, 3.2 ns against 2 ns edges | within 20 ps | schematic | -2.4 ps | -1.3 ps | -1.5 ps | met |
| early_false_skew_step, 0.33 pF C_CAN step at 6 pF | within 30 ps | schematic | -0.3 ps | 9.9 ps | -8.0 ps | met |
| early_offset, 3 sigma about the mean, 30 samples | within 40 ps | schematic | -28.2 to +25.9 ps | | | met |

A midpoint of the slew buffer moves by half a ramp, so a range of 2.1 ns
or more needs code 0's ramp at least 4.2 ns longer than code 15's; with the
fastest edge at 1.8 ns and the current-starved ramp rounding off near the
rails, the slowest edge lands at 6.2 to 6.5 ns. doc/failures.rst lists the
rows still missed and what was tried.

### Landing codes and skew per slice

C_CAN = 4.0 + 0.5 CCODE pF on the schematic bank (5 % more drawn). The
skew columns give the worst of every driven slice, rising and falling edge
(V_CP's midpoint before V_SW's is negative).

| corner | C_SUB | CCODE | SCODE | skew | reduction |
|---|---|---|---|---|---|
| tt | 6 pF | 4 | 8 | -187 ps | 26.4 dB |
| tt | 10.25 pF | 11 | 7 | -227 ps | 30.8 dB |
| tt | 16 pF | 22 | 5 | -234 ps | 35.0 dB |
| ss_cold | 6 pF | 2 | 10 | -203 ps | 36.5 dB |
| ss_cold | 10.25 pF | 10 | 8 | +142 ps | 28.5 dB |
| ss_cold | 16 pF | 20 | 6 | +151 ps | 29.4 dB |
| ff_hot | 6 pF | 5 | 7 | -135 ps | 63.3 dB |
| ff_hot | 10.25 pF | 14 | 6 | -236 ps | 40.1 dB |
| ff_hot | 16 pF | 27 | 3 | +199 ps | 40.8 dB |
| tt, ripple | 16 pF | 22 | 4 | -97 ps | 35.0 dB |
| ss_cold, ripple | 16 pF | 20 | 6 | -144 ps | 29.4 dB |
| ff_hot, ripple | 16 pF | 27 | 3 | +146 ps | 40.9 dB |
| ss_cold, VDD5 5.5 V | 6 pF | 2 | 7 | -109 ps | 36.4 dB |
| ff_hot, VDD5 4.5 V | 16 pF | 27 | 7 | -202 ps | 40.8 dB |
| ff_hot, 1.62 V and 4.5 V | 16 pF | 27 | 7 | +160 ps | 40.9 dB |
| ss_cold at 125 C, 1.62 V and 4.5 V | 6 pF | 2 | 13 | -278 ps | 36.5 dB |

The slew code lands between 3 and 13 at every point, so the range has at
least two steps to spare at each end. The early end is set by slow devices
at 125 C with both supplies low, where V_CP's path is slowest and V_SW's
midpoint earliest, and the late end by fast devices with 16 pF. A loop run
outside CI at ff -40 C with 1.98 V, 5.5 V and 16 pF, where V_SW's midpoint
is latest, lands on code 3 with 248 ps of skew and 40.5 dB (2026-12-22,
deck at trtol 1, `signoff sim signoff/mote_null.toml loop --corner ff_hot
--at temp=-40 --at csub_pf=16 --at ripple_mvpp=0 --at vdd=1.98 --at
vdd5=5.5`). At tt every slice's midpoint comes before V_SW's, by up to 234
ps: the early trial nulls the charge of V_CP's whole edge against V_SW's
through its 50 Ohm source and C_SUB, while the skew row compares V_CP's
midpoint with V_SW's at the C_SUB terminal. In the loop the other driven
slices come up to 218 ps after b_fix, against 47 ps or less on the
slew_buffer testbench with every slice on, so at ss 125 C the worst edge is
b_fix's, 278 ps early.

R4: at ff_hot with 6 pF, P and N sit on the same side of vcm (about 1.05 V)
in five of nine trials. In the trial of bit 3 (C_CAN 2 pF too large) they
fall to 0.13 and 0.11 V, 20 mV apart, and the comparator still decides
rightly; the loop lands on code 5 with 63.3 dB. A flip there needs 20 mV of
comparator offset at 0.12 V common mode; the comparator testbench decides
10 mV steps at 0.3 to 1.4 V and at the rails, and the comparator's offset
under mismatch is not run yet.

### Mismatch

| run | samples | figure | result |
|---|---|---|---|
| offset row (schematic) | 30 at tt | pin-referred offset | mean 0.29 mV, sigma 0.54 mV, mean and 3 sigma -1.34 to +1.91 mV (limit 3 mV) |
| early_offset row (schematic) | 30 at tt | skew-equivalent offset of the early trial | mean -1.2 ps, sigma 9.0 ps, mean and 3 sigma -28.2 to +25.9 ps (limit 40 ps), one trial at zero skew per sample referred by the nominal early gain |
| `make loop-mismatch` (extracted core) | 5 at tt, 6 and 16 pF | reduction, skew, cal_time | every sample met: reduction 26.36 to 26.43 dB at 6 pF and 34.88 to 35.16 dB at 16 pF, skew 101 to 193 ps, cal_time 11.88 us; codes 4 with slew 10 or 11 at 6 pF, 22 with slew 7 or 8 at 16 pF (2026-12-20, with up to eleven other simulations beside it, on the slew buffer before its reference string went from 61 to 62 units and before its predrive was widened; not run again since) |

### Crossed corners

`make crossed` ran each block's shortest bench once at six crossings of the
specification's ranges (2026-12-20; sweeps/crossed.toml, extracted core
where the bench holds it): ss_hot (ss, 125 C, 1.62 V, 4.5 V, res and cap
high), ff_cold (ff, -40 C, 1.98 V, 5.5 V, res and cap low), ff_low_supplies
(ff, 125 C, 1.62 V, 4.5 V), ss_high_supplies (ss, -40 C, 1.98 V, 5.5 V),
ss_passives_low (ss, -40 C, 1.62 V, 4.5 V, res and cap low) and
ff_passives_high (ff, 125 C, 1.98 V, 5.5 V, res and cap high). The rows that
miss there stand in signoff/pending under crossed_*. The slew_buffer and
slew_servo benches were run again at the six crossings after the predrive
was widened and the level shifter resized (`signoff sim sweeps/crossed.toml
slew_buffer slew_servo`, 2026-12-22), and their figures below come from
that run. The loop at ss_hot with 6 pF is the row skew_ss_hot of the
sign-off, and the loop at ff_cold with 16 pF is given under Landing codes
and skew per slice.

| bench | what misses a row's limit |
|---|---|
| slew_buffer | code 0's edge 6.10 to 6.92 ns everywhere; rise and fall 103 to 145 ps apart at ss_hot, ff_cold, ff_low_supplies and ss_high_supplies; at ss_hot a range of 1.99 ns and a least step of 109 ps; at ff_cold a largest step of 177 ps; power 2.06 to 2.40 mW at ff_cold, ss_high_supplies and ff_passives_high (the level shifter's delays within 25.1 ps everywhere) |
| slew_servo | bias start 2.60 us at ss_hot, 2.05 us at ff_cold and 2.03 us at ss_passives_low (phase margin 69 to 96 deg everywhere) |
| bias | power 210 uW at ff_passives_high |
| delay_line | early-window centre -278 ps at ss_passives_low (pwm_d 1.69 to 1.80 ns everywhere) |
| early, integrator | at ss_passives_low vcm falls to 0.68 V with the resistors and the sense current to 34 uA: early gain 5.8 mV, false skew of the C_CAN step 31.6 ps |
| comparator, window, ota_ac | no row misses: decisions within 3.3 ns, OTA margin 66.5 to 81.5 deg |

The i_slew figure of the bias bench (i_slew against 10 uA times VDD5 / 5 V)
is 12 to 14 % off at every crossing, up with the MIM capacitors high and
down with them low, as intended: i_slew follows the MIM corner so that the
slew ramps, which charge MIM capacitance, do not. Its row holds at tt only.

### Drawn core

`signoff run signoff/core.toml` gives DRC zero and LVS matched on both
cells, the bank's ratio of bit 4 to bit 0 at 15.998 (row bank_ratio, 16
within 0.5 %) and the slew buffer's midpoint range with the drawn bank as
its load at 2.19 ns or more (row slew_range_drawn, 2.1 ns). A unit moved from
bit 3 to bit 4 (tests/faults/unit_moved.patch) fails LVS. cap_bank is
31,454 um2, slew_buffer 357,746 um2.

![cap_bank, metals and MIM](doc/cap_bank.png)
![slew_buffer, metals and MIM](doc/slew_buffer.png)

The plots are written by `make pictures` (layout/picture.py).

### Planted faults

| fault | patch | caught by |
|---|---|---|
| a unit of bit 3 moved to bit 4 in the bank's plan | tests/faults/unit_moved.patch | LVS of signoff/core.toml |
| the first pwm_d ramp capacitor at twice the unit | tests/faults/ramp_doubled.patch | delay_pwm_d_rise of signoff/mote_null.toml |

### Run time

`.ci/run` on a clean clone of 6136e11, with nothing else running, took 32
minutes on this machine's 8 cores (2026-12-22, 1921 s): about 3 minutes for
the build, the tests and signoff/core.toml, and 29 minutes for the spec
check of signoff/mote_null.toml, with 235 minutes of CPU in all. Both
configurations passed signoff's lock check. That meets the budget of 45
minutes on 8 cores and misses the 200 minutes of CPU. Its figures are
within 2.3 ps and 0.003 dB of those above, which come from a clean clone of
f3e3527 (the same circuits, benches and logic) that took 31 minutes with
one loop simulation outside CI beside it. The same code is not always that
fast here: the project's CI of its landing took 86 minutes, a clean clone
of 8956c77 (documents apart) 84.5 minutes earlier the same day, and a clean
clone of 83ebff3 45.3 minutes with an outside simulation beside it
throughout. With the loop deck at trtol 1 a clean clone took 114 minutes
that day (73e7712), and 61 and 59 minutes on 2026-12-21. signoff runs eight
simulations at a time, loop points first, so the sixteen loop points take
two rounds and set the time. Wall time of each run in the 32-minute run:

| bench | runs | minutes each | minutes in all |
|---|---|---|---|
| loop | 16 | 8.7 to 10.3 | 152 |
| slew_buffer (extracted) | 7 | 3.1 to 3.8 | 24 |
| early_offset | 30 | 0.7 to 0.8 | 21 |
| offset (bisection of 7 steps, 9 runs a sample, CLK held low) | 30 | 0.4 | 12 |
| early (six trials) | 3 | 3.7 | 11 |
| delay_line, bias, integrator_flat, slew_servo, ota_ac | 16 | up to 1.2 | 9 |

A loop point simulates 18.7 us, on one core. In that run each took 8.7 to
10.3 minutes with eight simulations on 8 cores, within the budget of 15
minutes; a point at tt with 10.25 pF took 29 minutes alone at trtol 1
earlier that day, and 17 minutes on 2026-12-21. Half of a loop's time
points go to the bias block's clock phases and switched capacitors, which
CLK drives at 50 MHz, and ngspice holds trtol at 1 for the co-simulated
logic. The loop deck sets xtrtol to 2, which gives the analog devices their
own and takes 0.77 of the time points at tt with 10.25 pF. It keeps every
landing code of the run at trtol 1, but moves the worst skew by up to 4 ps
at tt, 14 ps at ff_hot and its swapped pairings and 23 ps at ss_cold (174
against 151 ps with 16 pF); which of the two is nearer the converged
waveform is not known yet (doc/failures.rst, Run time of the loop). Other
numerical settings (chgtol, xtrtol 3, 4 and 7), device bypass and a CLK
without breakpoints moved the skew or the landing codes more, and are not
used. Clocking the bias block's references at CLK/8 is estimated to bring a
loop point to about 10 minutes on the slow days, but it needs both
references redesigned so that they hold their output between charge
transfers, and that is not done yet.

The pin at tt with 10.25 pF over 4 periods before EN and 4 periods after
DONE, each less its mean (extracted core; the loop point of the clean clone
of f3e3527 above, codes 11 and 7, drawn by tools/demo_plot.tcl as `make
demo` does):

![pin before and after calibration at tt, 10.25 pF](doc/pin_tt.png)

## Commands

| command | what it does |
|---|---|
| `make test` | the test command: builds the co-simulation library and the drawn core, runs the Tcl tests of the measurements, runs `signoff run` on signoff/core.toml and then on signoff/mote_null.toml, and prints the open items of signoff/pending; it fails on SIGNOFF FAIL or ERROR. CI runs it through `.ci/run`. |
| `make layout` | draws cap_bank and slew_buffer with layout/core.tcl in Magic and writes their GDS, the slew buffer's merged extraction and its LVS schematic into build/layout |
| `make pictures` | writes doc/cap_bank.png and doc/slew_buffer.png from the GDS with layout/picture.py in KLayout |
| `make demo` | the loop at tt with 10.25 pF, its figures, and doc/pin_tt.png (the pin over 4 periods before EN and after DONE) |
| `make crossed` | each block's shortest bench at six crossed corners (sweeps/crossed.toml), outside CI |
| `make loop-mismatch` | the whole loop under mismatch, five samples at tt with 6 and 16 pF (sweeps/loop_mismatch.toml), outside CI |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending; the test command accepts it and prints
the list.

## Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with d_cosim and its `vlnggen` script |
| Verilator | the calibration logic inside ngspice |
| Magic | draws and extracts the core (layout/core.tcl), and signoff's DRC and extraction |
| Netgen | signoff's LVS (Debian package netgen-lvs) |
| KLayout | the layout pictures (Debian package klayout) |
| tclsh with tcltest | the measurement scripts and their tests |
| gnuplot | the demo's plot only (Debian package gnuplot-nox) |

The SKY130 PDK is read from `$PDK_ROOT`. Every package named in the
specification is served on this machine. `.ci/run` installs the Debian
packages that are missing; Magic and signoff have no Debian package, and CI
stops with a message when either is missing.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level mote_null.spice |
| layout/ | core.tcl, the Magic script that draws cap_bank and, through slew_buffer.tcl, the slew buffer; picture.py for the PNGs |
| rtl/ | cal_fsm.sv, the calibration logic, and cosim_top.sv, its wrapper for d_cosim |
| bench/ | ngspice testbenches |
| tools/ | the reduction measurement, the skew measurement included by the loop, the offset bisection and the demo plot |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (core.toml for the drawn core, mote_null.toml for the whole IP), the locked limits and the open items |
| sweeps/ | the configurations of the crossed-corner and loop-mismatch sweeps, outside CI |
| doc/ | the design review, the design failures and the plots |

## Calibration

CLK runs at 50 MHz and the logic sees PWM through two synchronizer flops.
While EN is low the codes are cleared, V_CP is static and the sense node is
held at vcm. After EN rises the bias and the OTAs start during two PWM
periods. The C_CAN search then tries bits 4 to 0, each on one period of long
windows (P for 120 ns after every rising edge, N after every falling edge),
and keeps a bit when P saw the more positive residual. The half cell of
C_CAN is then switched on, and the slew search tries bits 3 to 0, each on two
periods of early windows, keeping a bit when V_CP is late. The half step of
the slew code is then switched on and DONE is asserted. Each trial is
followed by a period in which the comparator is strobed about 130 ns after the
rising PWM edge and the integrators are reset, so the sequence takes 24
periods, 11.88 us after EN.

| output | meaning |
|---|---|
| DONE | calibration finished, codes frozen |
| CCODE[4:0] | C_CAN = 4.0 + 0.5 CCODE pF with the half cell on (schematic; 5 % more on the extracted bank) |
| SCODE[3:0] | slew code, a higher code gives an earlier V_CP midpoint |
