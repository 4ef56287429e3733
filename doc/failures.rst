Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are from the
schematic unless an entry names the extracted core (cap_bank and
slew_buffer from their drawn layout).

Integrator and sense
--------------------

Thin switches at mid-rail
   A transmission gate at 0.9 V measured 630 kOhm at ss_cold. Thin devices
   barely turn on at 0.9 to 1 V there. The mid-rail switches became
   g5v0d10v5 devices with VDD5 gates, and the window switches moved to the
   follower side near 0.3 V.

Follower level shift
   The source followers drop about 0.6 V, so a resistor from the follower
   straight into the 0.9 V summing node carried a large DC current. The
   resistors now feed a coupling capacitor whose far node is reset to the
   replica follower's output.

vcm at 0.52 V, then at 1.07 V
   Mirrors with unequal finger widths copied the wrong current, the resistor
   lengths missed the kit's narrow-width term, and the VDD5 mirror had too
   much channel-length modulation. Finger widths were made equal, the lengths
   corrected and that mirror lengthened to L = 4.

Common drift from the C_INT reset switch
   Releasing the reset moved both integrator outputs by +60 mV. A half-size
   g5v0d10v5 dummy now takes the channel charge.

Common drift from the early window switch
   The gate edge of the window switch coupled into the resistor end after the
   switch had opened, moving both outputs by +200 mV in early mode. A
   half-size NMOS dummy overcorrected to -220 mV. A slower turn-off driver
   and a PMOS that never conducts, which adds only overlap capacitance, fixed
   it.

Early mode at 55 mV
   The first early-mode trial moved vout_n - vout_p by 55 mV against the
   90 mV budget. The OTA's second pole was raised, its compensation cut from
   0.9 to 0.45 pF, the summing and coupling capacitors rebalanced to 3 and
   20 pF and C_INT cut to 5 fF, which gave 115 mV at tt.

Follower gain and mismatch
   Body effect held the followers' gain near 0.8, and their mismatch gave
   both integrators a common drift of 0.2 V sigma with 33 mV sigma on
   P - N. Both followers moved into a deep n-well with the body on the source,
   and larger devices with long sinks brought P - N to 10.8 mV sigma.

Slew search blind to C_SUB
   In the first loop runs at tt the slew search landed on the same code with
   6 and 16 pF, which left -440 ps of skew at 16 pF, and both integrator
   outputs ran up to 1.6 V after each reset release. With a 5 fF C_INT
   behind a 3 pF summing capacitance the charge of a window moved into
   C_INT with a time constant near 1 us, the reset through a slow OTA left
   part of the last trial in the next one, amplified about 50 times, and the
   slow turn-off of the early switch smeared the handover from the first
   early window to the second. C_INT became 40 fF behind 8 pF and 2 pF hold
   capacitors, R_long 224 kOhm and R_early 16 kOhm, the OTA tail 80 uA with
   1.15 pF of compensation, the early switch driver fast, and the follower
   sinks 60 uA to carry the R_early current.

Early weight not flat
   A test pulse 9.5 ns into an early window counted 33 % more than one
   1 ns in (integrator testbench, tt). Charge that had reached the
   resistor node leaked back through R_early into the follower for the
   rest of the window, with a time constant of 26 ns (R_early times XCX
   in series with XCS). XCH, 12 pF from that node to VSS, raises it to
   218 ns, which brings the figure to -2 %, and R_long was halved so that
   one long period moves the integrators as far as two did.

Slew buffer and delay line
--------------------------

Slew buffer dead after a supply ramp
   With both supplies ramped from 0 in 1 us, the loop of the cascode bias
   (MR2, MN1, MQ3, MQ4) settled with no current and pcas one threshold below
   VDD5, and V_CP never moved. Three start-up devices (MQ5, MQ6, MQ7) now
   pull pcas down until nbias rises, and MQ3 and MQ4 were widened to 1.68 um
   so that the pcas decoupling recharges in about 1 us.

V_CP early at typical
   The first cut of the delay line put pwm_d about 0.5 ns ahead of its
   2.70 ns target, so the slew code for 11 pF sat away from mid-range. The
   delay line's two ramp capacitors (XMD1N, XMD2N) were widened from 0.8 to
   1.23 um at about 1.1 ns per um.

Delay line slow at ss_cold
   pwm_d was 2.69 ns at tt, 3.99 ns at ss_cold and 2.27 ns at ff_hot, and
   the early-window centre 5.73, 7.22 and 5.40 ns, which left the slew
   code at 15 and the skew at 1220 ps at ss_cold. Of the 1.30 ns at
   ss_cold, the inverters' response on the slow ramps gave 0.75 ns
   (regular devices with Vtn + Vtp close to VDD at 1.62 V and -40 C), the
   MIM corner 0.40 ns, the buffers 0.11 ns and the starving devices'
   headroom 0.09 ns, while the nMOS gate loads took back 0.09 ns; i_dl
   from VDD over res_high_po added 0.15 to 0.2 ns more in the loop. i_dl
   and i_slew now come from MIM units switched at CLK, the ramps are MIM
   units of the same size, the threshold inverters are low-Vt, and a small
   current referred to IBIAS makes up their lag when VDD - Vtn - Vtp is
   small. pwm_d is 2.66 to 2.73 ns over the corners and the four crossings.

pwm_d late for the drawn V_CP path
   On the drawn and extracted slew buffer, code 8's midpoint comes 4.0 ns
   after pwm_d at tt (3.9 to 4.3 ns over the corners and swapped
   pairings), so with pwm_d at 2.7 ns V_CP sat about 1 ns after V_SW's
   midpoint (5.4 to 6.2 ns after PWM) and the landing codes moved to the
   end of the range. The pwm_d ramps now
   take four times i_dl in place of 2.7 times (switches 3 and 1.26 um), and
   pwm_d is 1.73 ns at tt, 1.84 ns at ss_cold and 1.74 ns at ff_hot, 1.73
   to 1.79 ns at the four crossings of temperature and supply
   (``signoff sim ... delay_line``, schematic). The early windows are
   timed from pwm_b and did not move.

Slow start of the switched-capacitor reference
   i_dl reached 95 % only 3.4 us after the supply ramp began. The OTA
   slewed into 4 pF and the mirror gates and their filter (about 8 pF)
   were charged only by the 5 uA that the switched capacitor draws. A
   0.46 pF dominant pole with a strong-inversion pair, L = 2 mirrors and
   120 kOhm into the output gate without a filter capacitor bring it to
   1.27 us at tt.

pMOS switch saturating at ss_cold
   The 30 uA pwm_d ramps rose at half speed at ss_cold, because the
   0.84 um switch took most of the headroom and its source current
   fell. A 2 um switch fixed it.

Lag compensation scaled with VDD
   With the compensation limit taken from i_dl, ss_cold at 1.98 V was
   over-compensated and ff_hot at 1.62 V under-compensated (early-window
   centre 290 ps late). The limit is now taken from IBIAS, which gives
   -106 and +242 ps there.

Slew rise and fall apart at ss_cold
   Rising and falling midpoints were 89 ps apart at ss_cold. The pMOS
   mirror was trimmed 4 % weaker to offset the larger charge of its
   internal node, which is junction capacitance and does not follow the
   MIM corner, so the trim held at tt alone. Both mirrors are now 13 times
   per unit and the nMOS stack and switch were widened so that both nodes
   carry similar charge (48 ps at ss_cold, 56 ps with VDD5 at 5.5 V).

Slew range scaled with VDD5
   The range was 1.73 ns at ff_hot with VDD5 at 4.5 V, because the ramp
   current was fixed by IBIAS while the swing scaled with VDD5. With
   i_slew at VDD5/25 on a switched MIM unit, the ramps no longer depend
   on VDD5 or the MIM corner, and the range is 2.16 to 2.35 ns at the
   corners and both swapped pairings.

Slew step too large at ff_hot with VDD5 at 4.5 V
   The step from code 0 to 1 was 170.4 ps at ff_hot with VDD5 at 4.5 V,
   where the range was 2.49 ns against 2.19 ns at ss_cold. The reference
   string now has 62 units in place of 61, which raises every slice
   current by 1.6 %. The step is 167.5 ps there, and at ss_cold the range
   is 2.15 ns and the least step 124.1 ps (extracted, ``signoff sim ...
   slew_buffer`` at each corner and swapped pairing).

Slew servo margin
   The servo had 56 deg at ff_hot, because its zero resistor (about
   15 kOhm) was below 1/gm of MA5 (about 30 kOhm) and left the zero in the
   right half plane. RZ is three times longer (77 deg at ff_hot).

Slew servo margin with the drawn wire loads
   With the wire loads of the drawn slew buffer the margin fell to 44.6 deg
   at ff_hot (schematic with wire loads) and 51.4 deg (extracted), because
   the gdac node carries the route to every slice's mirror and its pole
   moved down to near the crossover. On the schematic with wire loads at
   ff_hot, ``signoff sim ... slew_servo``: a 0.90 pF Miller capacitor gave
   63.8 deg but halved the crossover to 2.3 MHz; RZ of 150 squares alone
   gave 59.3 deg; a 0.66 pF capacitor with RZ of 130 squares (about
   60 kOhm) gives 67.6 deg at 3.2 MHz, 84 deg at tt and 97 deg at ss_cold,
   and is kept.

Slew bias settled in 3.7 us
   ncas was charged by a quarter of the DAC current into about 7 pF, so
   nbias overshot and MQ3 pulled pcas back after start-up had released
   it. MQ8 lifts ncas while the start-up node is high, and MQ6 is 4 um
   long (1.76 to 1.94 us).

Level shifter delay moved with VDD5
   Rise minus fall grew by about 45 ps/V, because the rise is set by XM5
   against XM7, which strengthens with VDD5. Doubling XM5 and XM6 and
   resizing XM10 centred it, but the swapped pairings still sit at about
   40 ps.

Slew code short at ss 125 C
   At ss with the passives high, 125 C, VDD at 1.62 V and VDD5 at 4.5 V
   the slew search ended on code 15 with 6 pF, and the skew was 414 ps
   (bit 1's rising edge, b_fix 210 ps; loop, extracted core). V_SW's
   midpoint there comes 5.42 ns after PWM's, and V_CP's earliest about 5.6
   ns. Its fixed part, from pwm_d through the level shifter and six
   g5v0d10v5 inverters to the slice switches' gates, took 2.73 ns there and
   1.55 ns at ff -40 C with 1.98 and 5.5 V, where the range's late end
   must reach V_SW's latest midpoint (16 pF). That spread of 1.18 ns, 0.59
   ns of it in the shifter and the predrive's first stage, took more than
   half of the code range, while pwm_d itself moves by 40 ps.
   The predrive (MP0 to MP13) is now three times as wide and the shifter's
   input buffers twice, with the shifter's cross pair and output pMOS
   resized to keep its rise and fall together. Code 15's midpoint at ss
   125 C comes 0.74 ns earlier and code 0's at ff -40 C 0.38 ns earlier
   (slew_buffer testbench, extracted), so the spread is 0.36 ns smaller.
   The loop lands on code 13 at ss 125 C with 6 pF (280.9 ps of skew) and
   on code 3 at ff -40 C with 16 pF (247.8 ps), with the loop deck at
   trtol 1; at xtrtol 2 the point at ss 125 C reads 277.6 ps.
   Three cuts were dropped (``signoff sim ... slew_buffer``). The shifter
   at twice its widths throughout moved its rise minus fall by 60 ps
   between 4.5 and 5.5 V at ff_hot (schematic). Slice x and switch drivers
   1.6 times wider gained 44 ps more but put bit 1 58 ps after b_fix at tt
   (schematic). A smaller shifter output stage (XM9 5.5 um, XM10 2.8 um)
   left its rise and fall 41 ps apart at ss_cold (extracted). The falling
   output waits for nb, which rises slowly through XM7, to reach the
   threshold of XM9 and XM10, so the shifter's rise minus fall is steep in
   their ratio: XM10 at 3.2 um in place of 3.0 um moved it by about 130 ps
   (schematic).

Calibration logic
-----------------

Strobe before the charge had moved
   The integrators move the charge of their 3 pF summing capacitance into
   the 5 fF C_INT with a time constant near 1 us. The first sequence strobed
   the comparator 20 to 40 ns after the last window of a trial, when the N
   integrator had moved almost none of its last window's charge. The strobe
   now waits for the next rising PWM edge, which gives P about 450 ns and N
   about 250 ns without adding a period to the sequence.

Layout
------

Overlaid devices
   Hundreds of DRC errors showed two devices drawn in one cell. Magic names
   a generated cell by a hash of its parameters, two different devices
   hashed alike, and the second was drawn into the first's cell. Each
   generated cell is renamed as soon as it is placed.

One extracted device per finger
   Magic extracted the b0 slice's 34 devices as 152, and the whole slew
   buffer as 5,114 against 294, which would have slowed the loop several
   times. The layout script extracts the flattened cell again with
   ``ext2spice merge aggressive``, which gives 298 devices, and signoff
   takes that netlist through ``extracted``.

Shorted and open nets in the slew buffer
   LVS found vref shorted to rr2 and pc2 to pbias where a lane was
   stretched into a slot of another net, W = 14 where 15 was drawn because
   Tcl divided integers, and an open MIM plate where a metal3 tab ended
   flush with the plate and rounding left 5 nm. Each was mended in the
   script.

MIM dummies below the minimum width
   Two charge dummies of the slew buffer (the half slice's and bit 0's)
   were 0.62 and 0.94 um wide, below the 1 um minimum of cap_mim_m3_1, so
   the layout could not draw them and LVS refused it.

Extracted bank 5 % above the schematic
   The extracted bank unit is 0.262 pF against 0.250 pF. Magic adds the
   met4 over met3 overlap under each MIM (about 12 fF per unit) to the
   device, although the capm plate lies between them. The ratio of the
   bits is not affected (15.998), and the calibration takes the larger
   unit.

Benches and tools
-----------------

vlnggen writes a bare ".so"
   ngspice's vlnggen takes the library's name from a source ending in ".v",
   so with SystemVerilog sources it wrote a hidden file named ".so". The
   Makefile renames it.

Comparisons in ngspice's control language
   A ``>`` inside ``let`` or ``if`` is read as an output redirect, which left
   files named after the right-hand side and made the comparison fail. The
   loop testbench uses ``gt`` and ``lt``.

Loop runs on a stale logic library
   A loop run in a copy of the working tree never raised DONE and read
   324 to 866 ps of skew: the copy carried build/cosim/cosim_top.so built
   before the calibration sequence was shortened, so the logic still ran
   39 periods. The Makefile rebuilds the library from rtl/ whenever a
   source is newer, and CI builds it from a clean clone; a copied tree
   needs ``make cosim`` before a loop run.

Run time of the loop
   A loop point took 35 to 45 minutes of one core at the first circuit, and
   CI 102 to 113 minutes on 8 cores. ngspice keeps trtol at 1 for the whole
   circuit because of the co-simulated logic, and ``.options trtol`` does
   not reach it. ``set xtrtol=7`` does, and about halved the run time, but
   against a reference run at trtol 1 it moved V_CP's edges by 17 to 19 ps
   and the reduction at 6 pF from 74.9 to 65.5 dB, with the same codes.
   ``set xtrtol=2`` moved them by 8 to 29 ps. Neither is kept. The run was
   shortened instead: EN at 4.05 us, both pin records over four periods,
   and a calibration of 24 periods in place of 39 (two start periods, one
   period of long windows, two of early windows). On the first circuit at
   tt this landed on the same codes as the reference at 6, 10.25 and 16 pF,
   with the skew within 0.6 ps and the reduction within 0.5, 0.004 and
   0.12 dB, and a loop point took 10 minutes beside four to six other
   simulations on 8 cores.

   .. list-table:: loop at tt, first circuit (schematic), ``signoff sim ... loop``
      :header-rows: 1

      * - settings
        - C_SUB
        - codes
        - reduction
        - skew, worst slice
      * - reference: trtol 1, 39 periods, EN at 6 us, 8-period records
        - 6 / 10.25 / 16 pF
        - 4/11, 12/10, 24/8
        - 74.90 / 32.248 / 62.54 dB
        - 119.0 / 118.9 / 196.5 ps
      * - xtrtol 7, reference otherwise
        - 6 / 16 pF
        - 4/11, 24/8
        - 65.46 / 59.64 dB
        - 99.8 / 213.0 ps
      * - xtrtol 2, shorter run and calibration
        - 6 / 16 pF
        - 4/11, 24/8
        - 77.59 / 63.31 dB
        - 148.1 / 204.8 ps
      * - trtol 1, shorter run and calibration (kept)
        - 6 / 10.25 / 16 pF
        - 4/11, 12/10, 24/8
        - 75.44 / 32.244 / 62.66 dB
        - 119.4 / 118.8 / 197.1 ps

   On the circuit with the wider predrive (2026-12-22, scratch decks of the
   clean-clone signoff run of 73e7712, each with ``set xtrtol`` added),
   against trtol 1: xtrtol 2 landed on the same codes at tt with 6, 10.25
   and 16 pF and at ss 125 C with 6 pF, with every slice's edges within 4.2
   ps (worst skew 185.6, 226.3, 234.2 and 277.7 ps against 183.2, 222.6,
   230.8 and 280.9 ps), the reduction within 0.005 dB and 102,000 time
   points against 132,090 at tt with 10.25 pF; xtrtol 3, 4 and 7 kept the
   codes at tt but moved the falling edges by up to 35, 24 and 27 ps.
   xtrtol 2 is kept for the loop. A loop point at tt with 10.25 pF took
   29 minutes of one core alone at trtol 1 that day.

   Away from tt the edges move further. The clean-clone signoff run of
   f3e3527 (xtrtol 2) landed all sixteen loop points on the codes of the
   run of 73e7712 (trtol 1), but the worst skew moved by 1 to 4 ps at tt
   and at ss 125 C, 6 to 14 ps at ff_hot and the swapped pairings and 18
   to 23 ps at ss_cold: 203, 142 and 151 ps with 6, 10.25 and 16 pF
   against 185, 164 and 174 ps. A scratch run of the ss_cold 16 pF point
   at trtol 1 read 174.4 ps (b2's falling edge) and one at xtrtol 2
   151.1 ps, against 151.3 ps in the signoff run, so the difference is
   the setting's and not the run's; b_fix's falling edge moved from
   +16.9 to -8.7 ps, and the reduction by 0.008 dB. Which of the two is
   nearer the converged waveform is not known yet: a reference run of
   that point at trtol 1 with reltol 1e-4 had not finished at signoff's
   120-minute time-out (2026-12-22, beside the CI runs).
   The worst skew of any point, 278 ps at ss 125 C, moved by 3 ps.

Run time of the early trial
   One early trial (2.33 us, tolerances tightened for the few fC that the
   integrators hold) takes about 50,000 time points, 118 s of one core with
   four other simulations beside it and about 240 s with eight, so the
   early_offset testbench over 30 samples took 5 to 6.6 minutes a sample,
   nearly 3 hours of runs, with two trials per sample. On sample 1 at tt: reltol 1e-3 cut the
   points to 17,000 but the time only to 75 s, and moved the
   skew-equivalent offset from -6.10 to -1.46 ps (sample 2: 19.37 to
   18.44 ps), so it is not kept; CLK edges of 1 ns in place of 200 ps left
   the points at 50,500; Gear integration took 67,000 points. The
   testbench now runs one trial at zero skew per sample and refers its
   P - N to skew by the nominal early gain (0.25 mV/ps, the mean of six
   samples' slopes, 0.238 to 0.260 mV/ps), which reads -6.35 and 19.58 ps
   on samples 1 and 2 against -6.10 and 19.37 ps from two trials.

   Most of the early trial's time points went to the bias block's clocked
   switches, whose charges of a few fC fell under chgtol at 1e-16. With
   chgtol back at its default of 1e-14 and reltol kept at 1e-4, sample 1
   took 18,000 time points in place of 50,000 and read -6.91 ps, against
   -6.35 ps before and -6.44 ps from a reference at reltol 1e-5 and chgtol
   1e-16 (103,000 points). The early testbench at tt then read an early
   gain of 25.99 mV per 100 ps (26.21 before), a false skew of -2.38 ps
   from unequal edges (-1.81) and -0.28 ps from the C_CAN step (0.89), so
   the default chgtol is kept for the early trial. integrator_flat read
   -2.24 % at tt (-1.99 % before) but +1.62 % at ss_cold (-1.85 %, and
   -1.90 % at reltol 1e-5), so the integrator testbenches keep chgtol at
   1e-16. Starting the trial one period earlier, after
   0.57 us of settling in place of 1.07 us, moved sample 1 by 1.3 ps more
   and saved a quarter of the points; it is not kept.

Run time of the loop on the extracted slew buffer
   With the drawn slew buffer's extraction in place of its schematic, a
   loop point at tt with 10.25 pF took 32.7 minutes against 26.9
   minutes for the schematic, side by side with up to eleven other
   simulations on 8 cores. The extraction has 2,172 capacitors (774 under
   0.1 fF); dropping those under 0.5 fF (770 left, 2.3 % of the
   capacitance) moved code 8's midpoint by 49 ps at tt with VDD5 at 4.5 V
   and did not change the
   slew_buffer testbench's run time, so all are kept.

Limits still missed
-------------------

These rows miss in the signoff run of 2026-12-22 on a clean clone
(extracted core) and stand in signoff/pending with their figures. Attempts
at each are listed, and each stays open until the rest of the
specification is built.

slew_edge_slowest and slew_edge_ff_low_vdd5
   Code 0's edge (10 to 90 %) is 6.50 ns at tt, 6.25 ns at ss_cold, 6.59
   ns at ff_hot and 6.86 ns at ff_hot with VDD5 at 4.5 V, against 6 ns
   (extracted slew buffer). A midpoint moves by half a ramp, so the range
   of 2.1 ns or more needs code 0's ramp at least 4.2 ns longer than code
   15's, and the current-starved ramp rounds off near the rails, which
   lengthens the 10 to 90 % time further. It was 5.5 to 5.8 ns on the
   first circuit's schematic, before the ramp current followed VDD5 and
   the drawn wire loads came in.
   The edge is long for its range because the ramp is not linear. On the
   extracted slew buffer at ff_hot with VDD5 at 4.5 V, code 0's rising
   ramp takes 3.1 ns from 10 to 50 % and 3.8 ns from 50 to 90 %. The pMOS
   switch drops about 1 V early in the ramp and little near its end, so p2
   follows the output more closely as it rises and adds its capacitance to
   the load, while the charge that p2 gives up at switch-on carries the
   first 10 % in 0.3 ns. Code 0's 10 to 90 % edge therefore lasts about as
   long as a linear ramp from rail to rail with the same midpoint.
   Two attempts are recorded (extracted slew buffer, ``signoff sim ...
   slew_buffer`` at each corner and pairing). The longer reference string
   that brought in the largest step (Slew step too large at ff_hot with
   VDD5 at 4.5 V) gives 6.39 ns at tt, 6.15 ns at ss_cold, 6.48 ns at
   ff_hot and 6.75 ns at ff_hot with VDD5 at 4.5 V, and is kept. One unit
   fewer in the fastest code's segment on top of it made code 15 faster
   (1.65 ns at tt) and gave 6.24 ns at tt, 6.01 ns at ss_cold and 6.59 ns
   at ff_hot with 4.5 V, but the step from code 14 to 15 at ss_cold fell
   to 119.9 ps, so it was dropped.
   Trimming the range and code 15 cannot reach 6 ns alone. Code 0's edge
   exceeds code 15's by about twice the range, and the range is 7 % larger
   at tt and 14 % larger at ff_hot with 4.5 V than at ss_cold, where it
   must stay above 2.1 ns. With code 15 at 1.5 ns, tt would then land at
   6.0 ns and ff_hot with 4.5 V at 6.3 ns.
   Two changes toward a more linear ramp were tried on the extracted
   netlist with device widths edited by hand, codes 0 and 15 only, and
   were not drawn. MQ4 and MQ2 twice as wide, to leave the stacks more
   headroom at the rails, lengthened code 0's edge at ff_hot with 4.5 V
   from 6.59 to 6.70 ns (with the fastest segment cut as above). Slice
   switches twice as wide, with i_slew raised by 71/62 to stand for a
   71-unit reference string, gave 5.93 ns at tt and 6.31 ns at ff_hot with
   4.5 V, but the range at ss_cold fell to 2.07 ns and the falling
   midpoint at code 15 came 90 ps after the rising one at ss_cold with 5.5
   V. With the range restored the gain is about 0.25 ns, which brings no
   row in.
   With the predrive three times as wide (Slew code short at ss 125 C)
   the figures are 6.44 ns at tt, 6.19 ns at ss_cold, 6.53 ns at ff_hot
   and 6.81 ns at ff_hot with VDD5 at 4.5 V.

slew_rise_fall_ss_high_vdd5 and slew_rise_fall_ff_low_vdd5
   Rising and falling midpoints are 62.6 ps apart at ss_cold with VDD5 at
   5.5 V and 91.6 ps at ff_hot with 4.5 V, against 60 ps; 15 to 51 ps at
   the three corners (extracted). Two attempts are recorded above (Slew
   rise and fall apart at ss_cold): a 4 % trim of the pMOS mirror, which
   held at tt alone, and both mirrors at 13 units with the nMOS stack
   widened (48 and 56 ps on the schematic). The level shifter's own
   mismatch moves with VDD5 (Level shifter delay moved with VDD5).
   With the 62-unit reference string the figures are 63.0 ps and 88.0 ps,
   and 14 to 49 ps at the three corners (extracted).
   A fixed trim cannot bring both pairings in, because the difference
   changes sign along the code range and the sign of that slope differs
   between the two. On the extracted slew buffer before the longer string,
   the falling midpoint comes 59 ps before the rising one at code 0 and
   62 ps after it at code 15 at ss_cold with 5.5 V, and 91 ps after it at
   code 0 and 29 ps before it at code 15 at ff_hot with 4.5 V. A trim of
   either mirror tilts both the same way, and a trim of the switch
   drivers' delay shifts every code alike.
   With the predrive three times as wide and the level shifter resized
   (Slew code short at ss 125 C) the figures are 72.2 ps and 98.0 ps, and
   23 to 48 ps at the three corners (extracted). MP12 shifts rise against
   fall alike at every code. With the shifter's cross pair at 1.25 um and
   MP12 at 36 um, ss_cold read 61.8 ps; with the cross pair at 1.2 um,
   which keeps the shifter's own rise and fall within 33 ps at the swapped
   pairings, MP12 at 42 um gives 48 ps there, and the pairings, whose worst
   codes lean the other way, lose about 10 ps.

slew_power_ss_high_vdd5
   2.40 mW at ss_cold with VDD5 at 5.5 V against 2 mW (extracted), most of
   it C_CAN and the slices' load switched at 2 MHz, which goes as VDD5
   squared. No attempt is recorded yet. On the schematic with its wire
   loads (62-unit reference string, code 8) the 428 uA from VDD5 divide
   as follows.

   =========================================  =======
   part                                       current
   =========================================  =======
   slice stacks (C_CAN and their own nodes)   163 uA
   bias, servo and reference legs             162 uA
   x and switch drivers                       55 uA
   slice enables                              29 uA
   predrive                                   15 uA
   =========================================  =======

loop at ff_hot with 16 pF
   This loop point ran past its 60-minute time-out in the signoff run of
   2026-12-20, where the other points took 31 to 43 minutes. Its deck from
   that run, run again alone on one core, finished in 16.8 minutes with
   codes 27 and 7, a reduction of 40.7 dB, a skew of 182.6 ps and a
   calibration time of 11.88 us, and a run of the same deck stopped every
   0.5 us showed no slow stretch. The 90 minutes measured before were a
   `signoff sim ... --at csub_pf=16` run, which runs every loop point of the
   corner at that C_SUB one after the other, and the stop at 13 us was
   timed with twelve simulations on 8 cores. The point is slower than the
   others by about a fifth, not stalled; the bench's time-out stays at 120
   minutes. Still unexplained: ``make demo`` (tt, 10.25 pF, with
   ripple_mvpp given as 0.0 where the signoff run leaves it at the deck's
   0) had not finished after 34 minutes of one core when it was stopped
   (2026-12-21), against 16 to 22 minutes for that point in the signoff
   run, and the earlier slow runs at ff_hot were given the same 0.0. The
   0.0 itself is not the cause: over the first 3 us at ff_hot with 16 pF
   the deck took 11,323 time points with and without it. A loop at tt
   with 6 pF run with device bypass and a CLK without breakpoints was
   also still running after 35 minutes, when the same settings at 10.25
   and 16 pF had taken 19 and 20 minutes. ``make demo`` run again alone on
   the machine (2026-12-21) was stopped after 39 minutes of one core, while
   the first 8 us of its deck took the usual 50,102 time points and 7.5
   minutes, with and without the 0.0. So the demo's run slows down later
   in the calibration or the cancelled record, for a reason not found yet;
   the signoff runs, whose deck differs only in that value and the logic
   library's path, took about 20 minutes.

Crossed corners
   The cases of `make crossed` that miss a row's limit stand in
   signoff/pending under crossed_* and in the README. Beside the slew
   buffer's edges, they are the temperature crossings of the slew
   buffer's rise and fall (103 to 145 ps with the wider predrive), the
   slew bias's start at ss 125 C (2.60 us), the bias power at ff 125 C with
   the passives high (210 uW), and the front end at ss -40 C with the
   passives low, where vcm, referred to a resistor, falls to 0.68 V. The
   level shifter's rise against fall at ff 125 C with both supplies low,
   45.5 ps before its resizing, is 25.1 ps. No attempt at the others is
   recorded yet.

CI time
   The budget is 15 minutes of one core for a loop point and 45 minutes
   of CI on 8 cores. ``.ci/run`` on a clean clone took 135 minutes here
   (2026-12-20), with three or four other loop simulations sharing the
   machine for most of the run, and the project's CI of that submission
   80 minutes. The fifteen loop points took 31 to 43 minutes each under
   that load, the offset bisection 168 minutes of runs and the
   early_offset samples 125. Attempts before: xtrtol 7 and 2 (not kept),
   a shorter run and calibration (kept), reltol 1e-3, 1 ns CLK edges and
   Gear integration on the early trial (not kept), one early trial per
   mismatch sample (kept).

   A loop point takes about 17 minutes of one core (ff_hot with 16 pF,
   16.8 minutes alone). Over its first 3 us at ff_hot, 11,335 time points
   were taken. With CLK stopped there were 2,495, with the bias block's
   switched capacitors unclocked 5,706, with the logic unclocked 11,321,
   and with a CLK free of breakpoints (a tanh of a sine) 10,162, so half
   of the points go to the bias block's clock phases and switches. Gear
   integration took 14,964 and abstol at 1e-10 11,335. chgtol lets those
   steps grow (6,068 points at 1e-13, 7,192 at 5e-14, 8,346 at 3e-14) but
   not without moving V_CP's edges. At 1e-13 the loop at tt kept its codes
   at 6, 10.25 and 16 pF, with the reduction within 0.003 dB and the skew
   7 to 10 ps higher, and ran in 9.3 minutes at ff_hot with 16 pF; but at
   ff_hot with 6 pF b_half's rising edge read +104, -9, +108 and +90 ps
   over the four measured periods against 13 to 14 ps, and the reduction
   fell from 71.2 to 65.6 dB. At 5e-14 the same point read b_fix's rising
   edge at -110 and -112 ps in two periods and -128 ps in the other two,
   the worst skew 131.8 against 150.6 ps; at 3e-14 138.8 ps and 69.9 dB.
   At tt with 6 pF both held within 4 ps. None is kept, because the
   smaller slices' edges lose their period-to-period repeatability at
   ff_hot. Kept in this round: chgtol at its default in the early trial
   (Run time of the early trial) and seven bisection steps over
   0.25 pF for the offset row in place of twelve over 1 pF, which reads
   samples 1 and 2 at -0.757 and 1.094 mV against -0.688 and 1.069 mV,
   within the 0.17 mV of its last interval, in 9 runs a sample in place of
   14. ``.ci/run`` on a clean clone then took 64 minutes on 8 cores and
   477 minutes of CPU (2026-12-21), and the loop point itself still misses
   15 minutes.

   Where the points go: over a whole loop at tt with 10.25 pF (131,491
   points) the count is flat at about 2,950 per 0.5 us from the first CLK
   edge to the end, calibration and cancelled record alike, and about 300
   per 0.5 us before CLK starts. The cost is therefore set by what CLK
   drives at 50 MHz, about 120 points a CLK period, and not by the
   calibration's own events. Over the first 3 us at ff_hot with 16 pF
   (the deck of the last signoff run, ``ng_nomodcheck`` set as signoff
   sets it), the bias block's phases and switches without their C_S took
   8,855 points and with them 11,323, so about 40 points a period go to the
   phase generator and 33 to the charge transfers.

   Attempts in this round, none kept:

   - ngspice's device bypass (``.option bypass=1``) took 91 s in place of
     119 s over those 3 us with about the same number of points (11,395
     against 11,323). Over whole loops at tt it landed on slew code 10 in
     place of 11 at 6 pF, and moved the
     skew from 228.8 to 256.8 ps at 10.25 pF and from 202.1 to 230.2 ps at
     16 pF; at ff_hot with 6 pF from 181.7 to 194.5 ps.
   - A CLK free of breakpoints (a tanh of a sine) with device bypass
     landed on slew code 7 in place of 8 at tt with 16 pF.
   - Phase buffers with 1 um channels, for slower switch edges, took
     13,254 points in place of 11,323.
   - The bias block clocked at CLK/4 or CLK/8, a clock the logic can give
     at no cost in points. An ideal CLK/8 on the bias block alone, its
     capacitors unchanged, took 62 s in place of 136 s. To keep i_dl and
     i_slew, C_S must grow by the same factor, and with C_S, C_H and the
     compensation capacitors scaled together (and the switches, so that
     each transfer settles as fast as now) the 3 us took 98 s at CLK/4 and
     74 s at CLK/8. In the bias testbench at tt, run on variants of the
     schematic in scratch decks outside the project, the currents then ripple at the bias clock: 4.8 and 15 %
     peak to peak at CLK/4 against 0.9 and 0.7 % at CLK, with margins of 68
     and 82 deg. A second RC section in each output mirror's gate filter
     (120 kOhm, 1 pF, 120 kOhm), with C_H and the compensation at twice,
     brought the ripple to 1.2 and 2.0 % at CLK/4 with margins of 66.5 and
     69 deg, but i_dl and i_slew then settled 2.43 and 3.07 us after the
     supply ramp against 2 us, because the filter adds about 1 us. At CLK/8,
     with C_H and the compensation at four times, the same filter left 3.6
     and 5.6 %.

   From those 3 us, a loop point with the bias block at CLK/8 is
   estimated at about 10 minutes of one core, and CI at about 40 minutes.
   What that needs is a reference whose output is not filtered but held:
   a coarse current copied from IBIAS, trimmed by the switched-capacitor
   servo through a sample and hold taken at a fixed phase of the bias
   clock, so that no ripple reaches the mirrors and start-up does not wait
   for the servo. Scratch cuts of the delay line's reference at CLK/8, in
   standalone decks outside the project that are not kept, were run with
   ideal phases from the logic (transfer in CLK periods 0 to 2,
   discharge in 4 to 6, hold in 7), C_S of 72 units and the OTA's inputs
   swapped. With a trim pmos of 2 by 8 um beside the coarse source, i_dl
   settled 2.54 us after the supply ramp with 2.7 % ripple; with a trim of
   1 by 8 um and the coarse source cascoded, the OTA had to slew the trim's
   gate over 1.4 V and i_dl took 6 us. With the trim as a pmos pair that
   steers up to 3 uA into vdr against vdiv, an OTA degenerated by 50 kOhm
   and 1 pF of compensation, i_dl settled in 1.74 us at tt with 1.7 %
   ripple and took back a 5 % step of IBIAS in about 1.5 us, but the trim
   ran out of range at ss_cold (vdr 19 mV short of vdiv), and at ff_hot it
   settled in 2.22 us with 2.9 % ripple. Most of that ripple came through
   vdiv, the reference of both the OTA and the steering pairs, which the
   OTA's input pair kicks with vdr's sawtooth; 1 pF on vdiv took it from 2.0
   to 0.35 % at tt. With the OTA degenerated by 20 kOhm, 0.46 pF of
   compensation and the hold window cut to 10 ns, i_dl settled in 1.90,
   1.61 and 2.38 us at tt, ss_cold and ff_hot, with 0.74, 1.35 and 0.92 %
   ripple, but vdr sat 6 to 9 mV below vdiv, because the OTA's output
   works near 0.2 V, where its nmos mirror leaves saturation. Still to do:
   start-up at ff_hot, that offset, the slew buffer's reference, the
   logic's phases and the bias testbench's rows for both references. Until
   then CI misses 45 minutes on a slow day.

   Kept in this round: CLK held low in the offset bisection and in the
   integrator testbenches, which leave out the delay line and the slew
   buffer, the only loads of the clocked references. The offset row read
   the same 30 samples (-1.34 to +1.91 mV, every bisection step deciding
   alike) in a quarter of the time, 40 s a sample in place of 160 s, and
   early_flat read -1.91, -1.99 and -3.54 % at tt, ss_cold and ff_hot
   against -1.99, -1.85 and -3.57 % with CLK running, in 55 s in place of
   4.5 minutes.
   ``.ci/run`` on a clean clone then took 61 minutes on 8 cores and 459
   minutes of CPU (2026-12-21). The time saved went mostly into the eighth
   core beside the second round of loop points, and the two rounds of
   loop points, 20 to 24.5 minutes each, still set the time. Their decks
   were the same but for the order of the extracted slew buffer's
   capacitors and the names of some of its inner nodes, which Magic writes
   differently from one extraction to the next, and they read within 0.2 ps
   of skew and 0.02 dB of the run before, with the same codes.

   With the loop deck at xtrtol 2 (Run time of the loop), ``.ci/run`` on a
   clean clone of f3e3527 took 31 minutes on 8 cores and 221 minutes of CPU
   (2026-12-22, evening), with loop points of 7.6 to 9.8 minutes and one
   loop simulation outside CI beside it. The same code took 86 minutes at
   the CI of its landing and 84.5 minutes on a clean clone of 8956c77 that
   morning, and at trtol 1 a clean clone took 114 minutes that day. A clean
   clone of 83ebff3, the same but for a comment and documents, took 45.3
   minutes and 302 minutes of CPU that evening with one outside simulation
   beside it, and a clean clone of 6136e11 32 minutes and 235 minutes of
   CPU with nothing else running. The machine's speed changes by a factor
   of about three from run to run, so CI meets 45 minutes on a fast day
   only and 200 minutes of CPU on none yet; the bias references at CLK/8
   remain the lever.
