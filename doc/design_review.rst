Design review
=============

The plan was reviewed before design work began, and a second review of the
plan added one case (C1). The first circuit was then reviewed with its
waveforms and figures (R8 to R12), and the revised plan once more (R13 to
R17). A case found later in a loop run at a crossed corner is L1, and one
in the documents is D1. Each finding is listed with the case that fails,
its severity, the fix, and the test or run that covers it. A status names
the run that gives its figures and whether they come from the schematic or
the extracted core (cap_bank and slew_buffer drawn and extracted with wire
capacitance, every other block from its schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 28 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Fifteen steps of 150 ps span 2.25 ns, short of the V_CP spread, and a
       current DAC makes the midpoint go as 1/I (steps from 625 to 49 ps).
     - fails skew
     - The DAC current is V / R(code) through a binary res_high_po string,
       with V forced to a current times a string of the same unit, so the
       midpoint is linear in code. A half step follows the search. The
       current now comes from a MIM unit switched at CLK (i_slew of 10 uA
       times VDD5 / 5 V), so the ramps follow neither the resistor nor the
       MIM corner.
     - slew_buffer testbench (rows slew_step_min, slew_step_max, slew_range
       and their swapped-pairing rows); loop landing codes
     - Steps 124 to 159 ps and range 2.16 to 2.35 ns at the three corners,
       2.17 and 2.46 ns with a largest step of 168.1 ps at the swapped
       pairings (slew_buffer testbench in the signoff run, extracted). The
       loop lands on slew codes 3 to 13 at every point, ss at 125 C
       included, none at an end of the range (extracted core). Open: code
       0's edge is 6.19 to 6.81 ns against 6 ns (rows slew_edge_slowest,
       slew_edge_ff_low_vdd5).
   * - R2
     - A 5 % pull-up to pull-down mismatch and the level shifter move one
       edge against the other by up to 190 ps, and the search nulls only
       their mean.
     - fails skew
     - Each PMOS pull-up is mirrored from the NMOS DAC leg and both sides are
       cascoded, with both mirrors 13 times per unit and similar charge on
       both internal nodes. The level shifter is symmetric.
     - slew_buffer testbench (rows slew_rise_fall,
       slew_rise_fall_ss_high_vdd5, shifter_mismatch,
       shifter_mismatch_swapped); loop prints skew_rise_ps and skew_fall_ps
     - Rise and fall 27, 48 and 23 ps apart at tt, ss_cold and ff_hot (met),
       72.2 ps at ss_cold with VDD5 at 5.5 V and 98.0 ps at ff_hot with 4.5 V
       against 60 ps, open (slew_buffer testbench in the signoff run,
       extracted). Level shifter mismatch 3.0 to 33.0 ps (schematic), met. In
       the loop the rising and falling skew of a slice differ by up to 126
       ps (signoff run on a clean clone of f3e3527, extracted core).
   * - R3
     - The remaining C_CAN step leaks into the early windows, and R_early
       drains vsense within a window.
     - fails skew
     - vsense is released at every buffered PWM edge by the window block's
       gate and reset in the quiet part of every half period. The early path
       runs through a source follower with a matched replica on vcm. The
       early windows are centred on V_SW's midpoint at every corner (R14).
     - early testbench, false skew from a 0.33 pF C_CAN step with 6 pF (row
       early_false_skew_step, 30 ps or less)
     - False skew from the 0.33 pF step: -0.3 ps at tt, 9.9 ps at ss_cold and
       -8.0 ps at ff_hot (early testbench in the signoff run, schematic),
       met; 31.6 ps at ss -40 C with the passives low (make crossed), listed.
   * - R4
     - With one reset per bit, P and N both fall at ss_cold with 6 pF, N
       saturates and the MSB is decided on offset.
     - fails reduction
     - The per-edge release of R3.
     - loop prints both integrator outputs at every strobe
     - At ff_hot with 6 pF (signoff run on a clean clone of f3e3527,
       extracted core) P and N sit on the same side of vcm in five of nine
       trials. In the trial of bit 3, with C_CAN 2 pF too large, both fall
       to 0.11 and 0.13 V, 20 mV apart; the comparator decides it rightly
       and the loop lands on code 5 with 63.3 dB.
       A flip there needs 20 mV of comparator offset at 0.12 V common mode,
       beyond what the comparator testbench decides (10 mV from 0.3 to 1.4 V
       and at the rails); the comparator's mismatch run is not made, so this
       stays open with the datasheet.
   * - R5
     - A 50 MHz OTA cannot integrate an 11 ns window with a flat weight, so
       unequal edges of equal area read as 40 to 100 ps of skew.
     - fails skew
     - The window charge lands on a coupling capacitor in series with a
       capacitor to vcm, which hold the summing node within a window, and the
       OTA moves it into C_INT afterwards. A 12 pF MIM capacitor on nb, the
       node that R_long (112 kOhm) and R_early feed, flattens the weight.
     - early testbench (rows early_false_skew_edges, 20 ps or less, and
       early_gain); integrator_flat testbench (row early_flat, within 5 %)
     - False skew from 3.2 ns against 2 ns edges: -2.4 ps at tt, -1.3 ps at
       ss_cold, -1.5 ps at ff_hot, worse of 6 and 16 pF (early testbench in
       the signoff run, schematic), met. Early weight of a pulse 9.5 ns into the
       window against one 1 ns in: -1.9 %, -2.0 % and -3.5 % (integrator_flat
       testbench, CLK held low), met, from 33 % before the fix.
   * - R6
     - P - N is 1.4 to 1.6 times the step rather than 2, so at k = 0.5 the
       pin-referred offset reaches 3.1 to 3.5 mV at 3 sigma.
     - fails offset
     - k = 0.64. The reset stores each OTA's offset on its coupling
       capacitor, in place of an OTA offset sigma of 0.28 mV.
     - offset row, 30 samples at tt
     - 3 sigma about the mean 1.65 mV against 3 mV, mean 0.28 mV, sigma 0.55
       mV (offset row in the signoff run, 30 samples at tt, schematic), met.
       The split by contributor is not made yet.
   * - R7
     - The early-mode offsets were missing from the skew budget (79 to 104 ps
       at 3 sigma with 6 pF).
     - fails skew under mismatch
     - A 40 ps line in the skew budget, met by the auto-zero of R6.
     - early_offset testbench over 30 mismatch samples at tt (row
       early_offset, 3 sigma within 40 ps)
     - Mean and 3 sigma -28.2 to +25.9 ps against 40 ps, sigma 9.0 ps
       (early_offset row in the signoff run, 30 samples at tt, schematic; one
       trial at zero skew per sample, referred by the nominal early gain),
       met. The loop under mismatch (make loop-mismatch, five samples at tt
       with 6 and 16 pF, extracted core, 2026-12-20, on the slew buffer
       before its reference string and predrive changed) landed within one
       slew step of the nominal codes with 101 to 193 ps of skew.
   * - C1
     - The corner table pairs ff only with VDD5 at 5.5 V and ss only with 4.5
       V. With a DAC current fixed by IBIAS, V_CP's ramp scales with VDD5
       faster than V_SW's at slow codes, and at ff with 4.5 V code 0 leaves
       V_CP 315 ps early.
     - fails skew at an unsimulated pairing
     - The DAC current follows VDD5 (R1), so the ramps scale with V_SW's. The
       swapped pairings have rows of their own.
     - slew_buffer testbench at ss_cold with VDD5 at 5.5 V and ff_hot with
       4.5 V (range, steps, edges, rise and fall, level shifter); loop skew
       at the same pairings (rows skew_ss_high_vdd5, skew_ff_low_vdd5)
     - Skew 123 ps at ss_cold with VDD5 at 5.5 V and 6 pF, 214 ps at ff_hot
       with 4.5 V and 16 pF (rows skew_ss_high_vdd5 and skew_ff_low_vdd5,
       signoff run, extracted core), met. Slew range 2.17 and 2.46 ns there,
       met; rise and fall, slowest edge and power at the pairings are open
       (see R1 and R2).
   * - R8
     - The delay line's pwm_d was 2.69 ns at tt, 3.99 ns at ss_cold and 2.27
       ns at ff_hot, and the early-window centre 5.73, 7.22 and 5.40 ns. The
       plan's budget for them had no row and was missed two to three times,
       so the slew code saturated at 15.
     - fails skew and early_false_skew_step at ss_cold
     - Rows for pwm_d and the early-window centre at every corner; delays
       referred to MIM units switched at CLK (R13).
     - delay_line testbench (rows delay_pwm_d_rise, delay_pwm_d_fall,
       early_centre, early_centre_ff_low_supplies); the same bench at six
       crossed corners (make crossed)
     - pwm_d 1.73 to 1.86 ns over the three corners (was 2.27 to 3.99 ns) and
       1.69 to 1.80 ns at the six crossings; early-window centre -25, +18 and
       -84 ps from V_SW's 6 pF midpoint at tt, ss_cold and ff_hot, +244 ps at
       ff_hot with 1.62 V and 4.5 V (delay_line testbench in the signoff run
       and make crossed, schematic), met. At ss -40 C with the passives low
       the centre is -278 ps, listed. The skew at ss_cold is 142 to 203 ps in
       the loop (was 870 to 1220 ps).
   * - R9
     - A loop point took 42 minutes of one core and CI 102 to 113 minutes on
       8 cores.
     - fails CI's 45-minute budget
     - A shorter run and calibration (kept); xtrtol 7 (not kept, it moved
       V_CP's edges by up to 19 ps); xtrtol 2 (kept on the circuit with the
       wider predrive, same codes, worst skew within 23 ps of trtol 1; on
       the first circuit it moved edges by up to 29 ps); one early trial
       per mismatch sample; chgtol at its default in the early trial and a
       bisection of seven steps for the offset row (kept); chgtol of 1e-13,
       5e-14 and 3e-14 in the loop (not kept, the smaller slices' edges
       moved by 18 to 95 ps at ff_hot).
     - CI time and CPU time per bench in the README
     - Wall time met in two runs, not on every day; CPU time not met.
       .ci/run on a clean clone of 6136e11 took 32 minutes on 8 cores and
       235 minutes of CPU with nothing else running (2026-12-22), against
       45 and 200, with loop points of 8.7 to 10.3 minutes, and one of
       f3e3527 31 minutes; the landing CI of the same code took 86 minutes.
       Half of a loop's time points go to the bias block's clocked switches
       (README, run time; doc/failures.rst, CI time).
   * - R10
     - A .meas result keeps seven significant digits, so a difference of two
       absolute times near 26 us is a multiple of 10 ps. skew_ps read the
       fixed slice alone.
     - skew off by up to 10 ps
     - Skew measured with trig and targ as one difference, on every driven
       slice, worst edge of all.
     - tests/skew.test on tests/cases/skew_edges.sp (known delays of 12.3 and
       -40 ps in both orders, run by make test); the loop prints the skew of
       every slice
     - tests/skew.test passes its 6 cases in make test (12.3 ps late and 7.7
       ps early near 26 us read to 0.5 ps; -40 ps against 12.3 ps on two
       slices in both orders; a late falling edge against an early rising
       one; an idle slice left out; a driven slice without an edge failing).
       The loop prints every driven slice's rising and falling skew, and
       skew_ps is the worst of them. Closed.
   * - R11
     - ff_hot with VDD at 1.62 V and VDD5 at 4.5 V, 16 pF: the loop landed on
       slew code 4 with 230 ps of skew, which no row held.
     - near the skew limit at a crossed corner
     - A row of the project's own.
     - row skew_ff_low_supplies (loop at that crossing)
     - 160 ps with slew code 7 at ff_hot with 1.62 V and 4.5 V, 16 pF (row
       skew_ff_low_supplies, signoff run, extracted core), met.
   * - R12
     - At 40 % duty the disabled spectrum has nulls at the 5th and 10th
       harmonics, so h5 and h10 read -9 to -37 dB while the others read 30 to
       60 dB.
     - harmonic figures meaningless at two harmonics
     - A second harmonic figure over the harmonics whose disabled level is
       within 20 dB of the fundamental.
     - the reduction measurement's tests with a 40 % duty record
     - Not built yet; it comes with the model and its stretch rows
       (signoff/pending: model).
   * - R13
     - A delay from VDD over a poly resistor into MIM ramps scales with R
       times C (+22 % at ss_cold), so pwm_d moves +0.58 ns at ss_cold and
       -0.47 ns at ff_hot.
     - fails skew at ss_cold
     - i_dl and i_slew from MIM units switched at CLK, ramps on MIM units of
       the same size, low-Vt threshold inverters and a small IBIAS-referred
       current for their lag, so every delay is a ratio of capacitors times
       the CLK period.
     - delay_line and slew_buffer testbenches at every corner and crossing;
       loop landing codes
     - pwm_d moves by +0.10 to +0.12 ns at ss_cold and +0.01 ns at ff_hot
       from tt, in place of +1.30 and -0.42 ns (delay_line testbench,
       schematic). The loop lands on slew codes 3 to 13 at every corner and
       supply pairing and at ss 125 C, two or more steps from each end
       (signoff run, extracted core). Met.
   * - R14
     - The false skew grows 82 to 104 ps per ns of window offset, and a
       centre 0.5 ns from the 11 pF midpoint is 0.875 ns off the 6 pF
       midpoint at ss_cold.
     - fails early_false_skew_step
     - Early-window centre within 0.25 ns of the 6 pF midpoint at each
       corner's VDD5.
     - rows early_centre and early_centre_ff_low_supplies;
       early_false_skew_step at every corner and crossing
     - Rows early_centre and early_centre_ff_low_supplies met at every corner
       (-84 to +244 ps); early_false_skew_step met at every corner. At ss -40
       C with the passives low the centre is -278 ps and the false skew 31.6
       ps (make crossed), listed in signoff/pending.
   * - R15
     - EN cannot come before 4.1 us, so with 39 periods of calibration a run
       is 28.6 us, about 20 minutes.
     - fails the 15-minute loop point
     - A calibration of 24 periods: two start periods, one period of long
       windows and two of early windows per trial. EN at 4.05 us and four-
       period records.
     - cal_time row; run time of each loop point in the README
     - Calibration 11.88 us at every point (row cal_time, 24 periods), met.
       A loop point takes about 10 minutes alone on one core on the first
       circuit's schematic, and on the extracted core 7.6 to 9.8 minutes
       with eight or nine simulations on 8 cores at xtrtol 2 (clean clone
       of f3e3527, 2026-12-22), but 29 minutes alone at trtol 1 earlier
       that day, so it meets 15 minutes only when the machine is fast. Its
       time points go to what CLK drives at 50 MHz, mostly the bias block's
       clocked references (doc/failures.rst, CI time).
   * - R16
     - A model with one midpoint per code misses the 23 ps rise and fall
       difference by about 7 ps, which alone moves model_agreement by 2 to
       2.7 dB.
     - fails model_agreement
     - A midpoint and edge shape per edge and per code, C_CAN per code from
       the bank as simulated.
     - model_agreement at 6 and 16 pF
     - Not built yet (signoff/pending: model).
   * - R17
     - Two swapped slew bits land 510 ps late, but the model takes the same
       table and lands the same code, so agreement does not move.
     - a planted fault catches nothing
     - A model-only bench over C_SUB at every corner with a row of 18 dB, and
       a circuit fault that its tables carry.
     - the fault's entry, failing model_sweep and passing without the patch
     - Not built yet (signoff/pending: fault_circuit_model). The circuit
       fault of the block benches, a pwm_d ramp capacitor at twice the unit
       (tests/faults/ramp_doubled.patch), is caught by delay_pwm_d_rise in
       every signoff run.
   * - L1
     - ss, 125 C, 1.62 and 4.5 V, 6 pF: the slew search ends on code 15,
       skew 414 ps.
     - fails skew
     - Predrive three times wider, shifter resized.
     - skew_ss_hot
     - Code 13, 277.6 ps (extracted core).
   * - D1
     - V_SW's timing and the skew row's node were not stated; read
       otherwise, the skew row seems missed.
     - misleads a user
     - The README states both.
     - README, Results
     - Edges start 4 ns after PWM's midpoint; skew read at the C_SUB
       terminal.
