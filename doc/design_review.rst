Design review
=============

The plan was reviewed before design work began, and a second review of the
plan added one case (C1). The first circuit was then reviewed with its
waveforms and figures (R8 to R12), and the revised plan once more (R13 to
R17). Each finding is listed with the case that fails, its severity, the
fix, and the test or run that covers it. A status names the run that gives
its figures and whether they come from the schematic or the extracted core.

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
     - Fifteen steps of 150 ps span 2.25 ns, short of the V_CP spread, and
       a current DAC makes the midpoint go as 1/I (steps from 625 to 49 ps).
     - fails skew
     - The DAC current is V / R(code) through a binary res_high_po string,
       with V forced to 10 uA times a string of the same unit, so the
       midpoint is linear in code. A half step follows the search.
     - slew_buffer testbench (midpoint per code, least and largest step,
       range); loop landing codes
     - Steps 121 to 157 ps at every corner. Range 2.17 ns at tt, 2.09 ns
       at ss_cold and 2.07 ns at ff_hot against 2.1 ns (slew_buffer
       testbench in the signoff run, schematic), open. At ss_cold the
       loop's slew code saturates at 15, see skew.
   * - R2
     - A 5 % pull-up to pull-down mismatch and the level shifter move one
       edge against the other by up to 190 ps, and the search nulls only
       their mean.
     - fails skew
     - Each PMOS pull-up is mirrored from the NMOS DAC leg and both sides
       are cascoded. The level shifter is symmetric.
     - slew_buffer testbench (rise and fall difference per code, level
       shifter delays); loop prints skew_rise_ps and skew_fall_ps
     - Rise and fall difference 23 ps at tt, 45 ps at ff_hot and 89 ps at
       ss_cold against 60 ps (slew_buffer testbench in the signoff run);
       level shifter mismatch 12 ps or less. Open at ss_cold.
   * - R3
     - The remaining C_CAN step leaks into the early windows, and R_early
       drains vsense within a window.
     - fails skew
     - vsense is released at every buffered PWM edge by the window block's
       gate and reset in the quiet part of every half period. The early
       path runs through a source follower with a matched replica on vcm.
       The delay line's current is proportional to VDD.
     - early testbench, false skew from a 0.33 pF C_CAN step with 6 pF
       (row early_false_skew_step, 30 ps or less)
     - 20.2 ps at tt and -27.1 ps at ff_hot, but 152 ps at ss_cold
       (early testbench in the signoff run, schematic): the delay line is
       slow there and the early windows sit late against V_SW. Open.
   * - R4
     - With one reset per bit, P and N both fall at ss_cold with 6 pF, N
       saturates and the MSB is decided on offset.
     - fails reduction
     - The per-edge release of R3.
     - loop prints both integrator outputs at every strobe
     - In the signoff run, P and N move in opposite directions from vcm
       in every trial at tt with 6 and 10.25 pF and at ss_cold with 16 pF.
       The exceptions are trials near the null, where both sit within
       0.2 V of vcm on the same side (two trials of nine at tt with 16 pF,
       one at ss_cold with 6 pF, four at ff_hot with 6 pF), and the
       comparator follows the sign of N - P in every trial. Closed for
       the first circuit; the common drift at ff_hot is left for the
       corner work.
   * - R5
     - A 50 MHz OTA cannot integrate an 11 ns window with a flat weight, so
       unequal edges of equal area read as 40 to 100 ps of skew.
     - fails skew
     - The window charge lands on an 8 pF coupling capacitor in series
       with a 2 pF capacitor to vcm, which hold the summing node within a
       window, and the OTA moves it into a 40 fF C_INT afterwards. The
       early switch turns off fast so that the two early windows hand over
       cleanly.
     - early testbench (rows early_false_skew_edges, 20 ps or less, and
       early_gain); integrator testbench (flat_pct)
     - False skew from 3.2 ns against 2 ns edges: -10.4 ps at tt, -8.5 ps
       at ss_cold and -11.9 ps at ff_hot, worse of 6 and 16 pF (early
       testbench in the signoff run, schematic). The weight
       is not flat: a test pulse 9.5 ns into the window counts 33 % more
       than one 1 ns in (signoff sim integrator, tt), short of the flat
       weight that the fix asks for. Open.
   * - R6
     - P - N is 1.4 to 1.6 times the step rather than 2, so at k = 0.5 the
       pin-referred offset reaches 3.1 to 3.5 mV at 3 sigma.
     - fails offset
     - k = 0.64 (integrator testbench, tt). The reset stores each OTA's
       offset on its coupling capacitor, in place of an OTA offset sigma
       of 0.28 mV.
     - offset row, 30 samples at tt
     - 3 sigma about the mean 0.66 mV against 3 mV, sigma 0.16 mV (signoff
       sim offset, tt, schematic). Met; the split by contributor is not
       made yet.
   * - R7
     - The early-mode offsets were missing from the skew budget (79 to
       104 ps at 3 sigma with 6 pF).
     - fails skew under mismatch
     - A 40 ps line in the skew budget, met by the auto-zero of R6.
     - early testbench over 30 mismatch samples
     - The early testbench runs at the corners without mismatch; its run
       over 30 samples and the skew-equivalent offset are not made yet,
       open.
   * - C1
     - The corner table pairs ff only with VDD5 at 5.5 V and ss only with
       4.5 V. With a DAC current fixed by IBIAS, V_CP's ramp scales with
       VDD5 faster than V_SW's at slow codes, and at ff with 4.5 V code 0
       leaves V_CP 315 ps early.
     - fails skew at an unsimulated pairing
     - The DAC current stays referred to IBIAS, because a fraction of VDD5
       across R(code) would add the resistor's +/-14 % spread to the
       ramp. The swapped pairings get rows of their own.
     - slew_buffer testbench at ss_cold with VDD5 5.5 V and ff_hot with
       4.5 V (range and level shifter delay); loop skew at the same
       pairings
     - In the signoff run the loop at ff_hot with VDD5 at 4.5 V and 16 pF
       lands on slew code 3 with 200 ps of skew (130 ps at 5.5 V), so the
       case's code 0 is never reached. The midpoint range there falls to
       1.73 ns (slew_range_ff_low_vdd5, open). At ss_cold with 5.5 V and
       6 pF the skew is 1020 ps, from the same slow V_CP path as at
       ss_cold with 4.5 V (skew, open).
