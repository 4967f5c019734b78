=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed. Each finding below was
shown with a concrete failing case and recomputed before the plan was changed,
and no limit of the specification was eased. The last column names the test or
run that covers the finding today; where that test has not been written yet,
the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactors put about 1.2 pF on vctrl, not the 0.31 pF once taken for
       C3. With the old R3 the third pole fell to 7 MHz and peaking reached 3 to
       6 dB.
     - high
     - Filter rescaled (Icp 1.2 mA, R 1.6 kOhm, C1 200 pF, C2 3.5 pF, R3
       5 kOhm), C3 is the varactor node itself, and the oscillator bench
       measures that node's capacitance for the model.
     - vco bench prints cvctrl_pf. Bench model, rows bandwidth_low,
       bandwidth_high and peaking at every corner.
   * - R2
     - Block budgets allowed a loop-gain spread of 0.68 to 1.38 and the kit's
       RC corners were left out, so bandwidth fell to 4.7 MHz and peaking rose
       to 2.5 dB at the extremes.
     - high
     - The pump reference is a supply fraction across a resistor of the
       filter's type, the logic trims icp_scale from a two-point count, and the
       filter is sized for 0.8 to 1.25 with the RC corners.
     - Bias design deck (Icp times R over corners), logic bench cases kvco_low
       and kvco_high, bench model rows with the calibrated icp_scale.
   * - R3
     - Band search that ends on the bracketing band leaves the lock up to
       0.37 V from the centre, where Kvco is 0.4 to 0.7 of nominal, and the old
       band span did not cover the corner spread.
     - high
     - Nearest-band search, 1.83 to 2.19 GHz span at typical with 96 MHz
       bands, staggered varactor bias, INL and spur tested at 0.65 and 1.05 V.
     - vco bench rows band_low, band_high and band_overlap at every corner,
       logic bench case band_boundary, bench pump at both window ends, and
       the tuning curves of `make tuning`.
   * - R4
     - Starting the lock run from the oscillator bench's voltage leaves a
       frequency offset of a few MHz on the loop deck, which decays only
       through the 0.5 MHz zero.
     - high
     - The lock bench finds the lock voltage on its own deck in short
       open-loop runs and starts from it.
     - lock bench (open-loop search, then start_error_lsb and the lock rows).
   * - R5
     - One missing reference pulse flips PFD Q to the mirror pairing with the
       count unchanged, and a stopped reference freezes the logic clock while
       vctrl runs to ground.
     - high
     - PFDC pairing monitor at the quiet-half strobe re-arms the PFDs and
       raises pair_error; a watchdog on clk_fb4 disables the PFDs.
     - pfdc design deck (missing-pulse case), logic bench cases
       reference_stop, missing_pulse_5 and missing_pulse_21, the model's
       missing pulses at codes 5 and 21 (bench model).
   * - R6
     - At codes 0 and 16 the reference sits on the PFDC's arming edge, so a
       release just after it can catch the reference and lock at the mirror
       code.
     - high
     - The PFDC synchronises the coarse bit itself and releases 1 ns after the
       second arming edge, on a div2 edge, at least 0.875 ns from the
       reference.
     - bench pfdc rows at every corner, and the model's steps across the four
       coarse transitions with the reference 100 ps either side (bench model,
       rows step_settling and step_slips).
   * - R7
     - The code crossing into the reference's falling edge had no timing, and a
       split update 01111 to 10000 could read 00000 for a cycle.
     - medium
     - First retime rank on the reference's falling edge in the middle of the
       logic cycle, second rank on the PFDC strobe.
     - retime rows at every corner, bench model rows step_settling and
       step_slips.
   * - R8
     - The closed-loop deck holds about 1,100 devices, so 500 ns could take 28
       to 113 CPU minutes a corner.
     - medium
     - Lock run cut to 400 ns with clkdiv4 and the logic left out, and its CPU
       time measured and printed.
     - lock bench prints cpu_minutes at every corner; CI wall time is in the
       README.

2. Cases worked through the plan later
======================================

Three more cases were found by reading the plan and the specification. Each is
kept here with its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Locked at code 7 the reference falls 125 ps before the strobe, so the
       second retime rank samples the first rank while it changes. On the step
       0111 to 1000 it can load 1111 or 0000 for a cycle, a kick of about
       115 ps at the output. The lock deck holds its code, so no row saw it.
     - high
     - The first rank toggles a load flag. The flag is synchronised by two
       strobe flops, and the second rank loads only when the synchronised flag
       changes, so its data has been stable for a full strobe period.
     - retime design deck (steps 7 to 8, 23 to 24, 15 to 16 and 31 to 0 at
       every corner).
   * - C2
     - After a long loss of reference, vctrl leaks to 0.4 V. Acquisition at
       code 0 then sees UP at the strobe, the monitor re-arms the PFDs into a
       DN-heavy pairing, and the loop runs to the bottom rail.
     - high
     - The PFDC has a watch input that masks the monitor, held low by the
       logic until the frequency count matches. The logic presets vctrl to
       0.85 V before every reacquisition.
     - watch input in the pfdc design deck, logic bench cases reference_stop
       and cold_start_walk (acquisition from 0.85 V at code 0 with watch low);
       the logic fault logic_watch_early.
   * - C3
     - A pairing error lasts 4 to 12 ns and can fall between two edges of the
       16 ns logic clock, so locked stays high through a loss of lock.
     - medium
     - pair_error is latched in the PFDC until enable falls, and the logic
       synchronises it.
     - pfdc design deck (pair_error held until enable falls), logic bench
       cases missing_pulse_5 and missing_pulse_21.

3. Review of the first loop
===========================

The first loop on transistors was reviewed by reading its netlists, its lock
bench and the waveforms of a lock run at the typical corner, and by running CI
on a clean clone. The loop locks at all three corners. The findings below are
what stood between that loop and the rest of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole closed loop on transistors cost 28 to 31 CPU minutes a corner
       under sign-off on an idle core, plus about 5 for the open-loop search,
       and CI took 36 to 70 minutes on 8 cores. On a 2-core machine the three
       lock corners alone would take 50 to 95 minutes of CI's 120.
     - high
     - The whole loop stays in CI at every corner. The bench's other runs are
       cut to a few minutes, CI is budgeted at about 195 CPU minutes bench by
       bench, and every bench prints its CPU minutes.
     - every bench prints cpu_minutes, the lock bench also
       closed_cpu_minutes; .ci/run prints its wall time, CPU minutes and
       cores, and the README records them
   * - L2
     - At the steps 15 to 16 and 31 to 0 the PFDC released the PFDs only 0.41
       to 0.64 ns before the reference edge, because the release came 1.24 to
       1.47 ns after the arming edge. A release that reaches the reference edge
       pairs PFD P with the next Phi0.
     - medium
     - arm is set from the div2 pin through lightly loaded gates, so the release
       lands 0.9 to 1.1 ns after the arming edge at every corner.
     - bench pfdc, rows pfdc_release_early, pfdc_release_late and
       pfdc_pairing_errors at every corner; the crossings
   * - L3
     - The loop ends its run with the reference +0.26 to +0.36 LSB from its
       code-21 place at all three corners and still creeping. The suspected
       mechanisms scale with the code's weights, so they would show as INL.
     - medium
     - Cascodes on every unit source and the replica, make-before-break
       switch drivers (pumpdrv), a dump buffer that reaches the window's ends,
       and a cp average at the replica and dump amplifiers' inputs. The
       offsets over codes fell from 0.25 to 0.40 LSB to 0.10 to 0.20 LSB in the
       position deck, with the average at 90 ns; it is 10 ns since the lock
       crept on it (doc/failures.rst 5.16), and the position deck has not been
       run again.
     - bench pump on the extracted pump, rows rotation_inl at every corner
       and rotation_inl_mismatch over ten samples at tt; design deck position
       at tt, slow and fast (doc/failures.rst 5.8, 5.12 to 5.14)
   * - L4
     - The vctrl node is 1.21 to 1.91 pF against the 1.2 pF planned for C3, and
       Kvco is 84 to 121 MHz/V against 120, which moves the third pole toward
       the crossover at the fast corner and drops the uncalibrated bandwidth
       under 5 MHz at the low end of the window.
     - medium
     - The model takes the node capacitance and Kvco from the oscillator at
       each corner and applies the calibrated icp_scale. Peaking above 1.5 dB
       is mended in the filter, never in the calibration target.
     - bench model, rows bandwidth_low, bandwidth_high and peaking at every
       corner, with the node capacitance and Kvco measured at the corner
   * - L5
     - The varactor bias ladder and half of C1 hang on vdd, so the oscillator is
       pushed by -130 to -170 MHz/V of supply, which no row sees.
     - low
     - The oscillator bench prints its pushing. The ladder moves to a quiet
       reference when the oscillator is next changed. The bench first read
       -156 to -177 MHz/V from tanks started off their common mode; started
       on it, the pushing is -65 to -73 MHz/V at tt and the crossings
       (doc/failures.rst 1.9). The presets must move with the ladder (9.3).
     - vco bench prints pushing_mhz_per_v (no row); the ladder is not moved
       yet
   * - L6
     - A 0.2 V preset step moves a 2048-cycle count by only 17 to 25, and the
       presets at 0.75 and 0.95 V miss the lock voltage at the fast corner, so
       the calibrated loop gain reached 1.3 to 1.4 of nominal.
     - high
     - 8192-cycle counts at two presets 0.2 V apart around the lock voltage
       that band search predicts, from an eight-level ladder (0.55 to 1.25 V,
       preset_sel[2:0]).
     - bias deck (eight levels at every corner); logic bench cases kvco_low
       and kvco_high, whose loop-gain check carries the ladder's supply
       scaling; the model's cold start at every corner. The presets' place at
       1.71 V stays open (crossings-preset-supply)
   * - L7
     - Outside sign-off the divider came up 1 ns off, the run started 9 LSB
       from its place, missed the hold row, and the bench still exited 0.
     - high
     - Every lock run sets the divider's state in its initial conditions, the
       bench fails when the start is not within 0.25 LSB of one LSB, and
       `make lock` runs under the same start-up settings as sign-off.
     - lock bench at every corner, start_error_lsb within 0.25 LSB or the
       bench fails; unit tests of the start placement

4. Review of the drawn pump
===========================

The findings below are those of the review of the drawn pump (minrot design
review, section 4), which read the netlists, benches and plots of the drawn
pump, the logic, the model, the flow and the top level, ran CI on a clean
clone, and held the model's printed parameters against an independent loop
calculation, together with the plan's additions (the agreement measurement,
the CI budget, the drawn oscillator and spread spectrum). V6 to V9 are worked
with the drawn oscillator and the spread mode, and their last column says so
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI took 116 of its 120 minutes on 8 cores (445 CPU minutes), because
       the lock runs and the single-threaded flow (65 CPU minutes) started
       last, and the logic bench under its fault counted 1.3 million failed
       checks in 5 minutes.
     - high
     - The locked limits list the longest benches first, and the faults the
       longest run first. The flow takes 18.2 CPU minutes with cell padding
       and more of met1 and met2 held back from global routing, and a faulted
       logic scenario stops at its 20th failed check. CI aims at 75 minutes
       on 8 cores.
     - CI's printed wall time, CPU minutes and cores, recorded in the README
       with the CPU minutes that every bench prints (69 minutes and 398 CPU
       minutes on 8 cores on commit 21aa7d1); the lock bench at fast took
       50.4 CPU minutes there against its 50, and 51.4 and 48.5 in the two
       runs before on the same deck (doc/failures.rst 6.24)
   * - V2
     - model_agreement compared a start from enable (PFDC arming, the pump's
       first pulses after idle), and the model was given the oscillator's
       frequency before its start-up had settled (1.2 MHz low at slow).
     - high
     - The lock run starts at the lock position, measures its frequencies
       after the oscillator's start-up, and steps the reference source by one
       LSB about 40 ns after enable. The model runs the same step from the
       deck's phase and frequency at that instant.
     - lock bench at every corner, row model_agreement (met at every corner,
       doc/failures.rst 6.21 to 6.23); unit tests of the step's placement on
       a synthetic edge list and of the model's start in lock
   * - V3
     - The oscillator's tuning has a fast part and a slow part with a time
       constant near 35 ns, at the loop's unity gain, while the model used the
       DC gain. Peaking computed with both parts reached 1.56 and 1.58 dB at
       tt and slow.
     - high
     - The oscillator step run at each corner, read against a held twin,
       gives the fast fraction and the time constant, and the model carries
       both in its linear and event-driven parts. The measured time constant
       is 166 to 237 ns, not 35 ns, so the doublet sits four to six times
       under the unity gain, every model row is met, and no circuit was
       changed (doc/failures.rst 1.7).
     - model bench rows bandwidth_low, bandwidth_high and peaking at every
       corner; unit tests of the step fit and of the two-part response
       against its closed form
   * - V4
     - Four crossing cases stand open with one attempt or none (oscillator
       tail, shared pump output switch at 1.71 V, presets at 1.71 V, pump deck
       edges at ss).
     - medium
     - All four are closed. Eight of the oscillator's ten reference units
       come from a V/R share of the t115 tap (doc/failures.rst 9.1, 9.12).
       The pump's output switch units are W=6, with the replica's unit and
       the UP drivers sized to match (9.2, 9.10). The pump design deck takes
       each corner's own minimum PFD pulse from a PFD run of its own (9.7).
       The presets stay a fraction of vdd, because the oscillator's varactor
       levels are one too and the lock voltage moves 6.7 percent with the
       supply: the presets follow it within 18.2 mV, where levels fixed in
       volts would leave about 54 mV. A bandgap-fed ladder, tried first,
       fixed them in volts and raised the jitter estimate to 3.12 ps (9.3,
       9.11).
     - make crossings on the final design (doc/crossings.md); the bias
       deck's tail-loop margins and the start-up deck on the bias cell's own
       ibias at every corner and crossing; the presets deck's shift at
       every corner and crossing; the model, pump and lock benches in CI
   * - V5
     - The lock at code 21 sits 0.51 LSB from its place at slow against 0.6,
       because Phi0 and Phi180 rise four times slower than the reference at
       the PFD inputs.
     - medium
     - Equal edge rates at each PFD's two inputs, with the PFDC's release kept
       within 0.9 to 1.1 ns. Each div4 output flop drives a two-stage buffer
       whose last stage is refbuf's output stage scaled for the phase net's
       load, and the PFDC takes div2 through a buffer of its own, so arm and
       the strobe move with the phase edges.
     - lock bench rows lock_position_typical and lock_position_corners
       (0.009, 0.097 and 0.020 LSB at tt, slow and fast in the CI run on
       commit 21aa7d1, doc/failures.rst 5.19);
       pfdc rows at every corner, with a case of a late reference at enable
   * - V6
     - A spread profile of each instance's own breaks deskew between
       instances.
     - high
     - A chip-wide profile started by a shared sync pulse.
     - worked with the spread mode, not built yet
   * - V7
     - The 0.5 percent down-spread takes vctrl under the window where INL,
       spur and the pump window are measured.
     - medium
     - Band search prefers a higher lock voltage with the mode enabled, and the
       pump bench adds the INL at the profile's lowest vctrl.
     - worked with the spread mode, not built yet
   * - V8
     - Capacitance-only extraction of a drawn oscillator hides its wiring
       resistance, and its tank capacitance uses up the top band's margin at
       slow.
     - medium
     - The layout script prints each tank net's series resistance, the decks
       add it as a labelled estimate, and the tank is re-centred with its
       fixed capacitor.
     - worked with the drawn oscillator, not built yet
   * - V9
     - The spread mode and the drawn oscillator add CPU time that takes CI
       back past 90 minutes.
     - medium
     - A short spread run from the rotating steady state, and the whole
       budget held at about 480 CPU minutes.
     - worked with the spread mode and the drawn oscillator, not built yet
   * - V10
     - No sign-off bench held clkdiv4, so a divider that divided by three or
       lost its phase output would have passed CI.
     - low
     - A bench of its own on the cell's design deck, with project rows on the
       division and the phase output.
     - clkdiv4 bench at every corner, rows clkdiv4_division and
       clkdiv4_phase; planted fault clkdiv4_divides_by_two
   * - V11
     - `make setup lock` ran the schematic pump while the README's figures
       came from the extracted pump, and nothing said why they differed.
     - low
     - The benches outside sign-off take each drawn cell from its extraction,
       as signoff/minrot.toml gives it, and print which cells come from
       layout.
     - `make lock` prints the drawn cells; unit tests of the joined netlist

5. Review of the phase-step comparison
======================================

The findings below are those of the review of the phase-step comparison, the
crossings and the position margin (minrot design review, section 5), which
ran CI on a clean clone, read the lock bench's closed runs edge by edge
against the model, and ran the closed deck with the reference step reversed
(section 5.1 there). The last column says what holds each finding now, and
says open where the fix is not complete.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The lock bench closed the loop at icp_scale 3 at every corner, while
       the product's calibration ends on 5 at slow.
     - high
     - The lock bench applies the logic's rule, through the model's own code
       (``python3 -m model calibrate``), to the deck's frequencies at the
       presets as the bias cell gives them, and prints the rule's scale and
       margins. The closed run takes the rule's scale (3, 5 and 3 at tt,
       slow and fast) since the model carries the dump node and the loads on
       cp; on the cells before them the slow corner read model_agreement of
       20.00 percent there (24.96 with the step reversed).
     - lock bench prints icp_scale, icp_scale_rule and both margins;
       ``make lock-scale`` for other scales; tests/test_calibration.py;
       doc/failures.rst 6.25 to 6.29 and 8.7
   * - W2
     - The transistor loop's step differs from the model's from the same
       block parameters.
     - high
     - The pumps' charge per unit of phase error is measured by a block run
       (parameters::pump_gain, 0.90 to 0.93 of the DC current when settled,
       0.76 to 0.79 in the first cycle) and the model takes Icp times the
       settled gain. The settling itself (15 to 200 ns) is fitted and
       printed but not carried, because with it the model's peaking is 1.93,
       1.77 and 1.47 dB at tt, slow and fast. The lock bench prints a fit of
       its own step, which judges no row. The settling comes from the pumps'
       dump node: the switches' common nodes take S (cp - vrep) a cycle
       from cp and vrep follows cp after a mean delay d. The model bench and
       the lock bench measure S and d by block runs, and the model's rows
       and the lock bench's comparison carry them. On the old cells (d 13 to
       23 ns) the model gave 1.67, 2.13 and 1.45 dB of peaking against step
       fits of 1.38, 1.81 and 1.32 dB. The dump buffer now takes cp through
       2.5 ns with four times its tail current (d 4 to 7 ns). The bias
       cell's two cp averages also hung about 1 pF each on cp behind their
       resistors; a block run of a cp step measures them, the model carries
       them, and their capacitors are now a quarter of the size. R3 is 0.24
       of its first length (1.46 kOhm at tt, from 4.99), so the rows meet
       peaking with both carried.
     - model bench pump_gain, dump and cp_load figures; lock bench dump, cp
       load and fit figures;
       ``make reversed-step``; tests/test_fit.py, tests/test_reversed_step.py,
       DumpNodeTest in tests/test_model.py, the dump test in
       tests/test_response.py, CpLoadTest in tests/test_model.py, dump and
       cp load tests in tests/test_parameters.tcl; doc/failures.rst 8.4,
       8.6, 8.7 and 6.27
   * - W3
     - The pushing figure that motivated a quiet varactor ladder came from
       runs started off the tank's common mode.
     - low
     - The ladder stays a fraction of vdd. The model bench measures the
       static and fast pushing and the model prints the jitter of a 10 mV
       supply tone at 1, 10 and 100 MHz.
     - model bench figures supply_pushing and supply_tone_jitter; datasheet
       section 8.1; doc/failures.rst 8.5
   * - W4
     - A select that keeps its level swung 1.3 to 1.8 V at the coarse steps.
     - medium
     - Decode holds its selects in flops loaded on the PFDC strobe, one
       strobe after retime loads the code.
     - decode bench at every corner, rows decode_steady_swing and
       decode_pattern; pump bench step charges of 15 to 16 and 31 to 0;
       doc/failures.rst 3.4, 3.5 and 9.6
   * - W5
     - CI took 69 of its 75 minutes, and the lock bench at fast 50.4 of its
       50 CPU minutes.
     - medium
     - The search runs read 24 to 32 ns. Long transients (the reversed step,
       other scales) are make targets outside CI.
     - CI's printed wall time and CPU minutes in the README (55 minutes
       and 254 CPU minutes on 8 cores on commit abde6cb, the lock bench 29
       to 31 CPU minutes a corner); doc/failures.rst 6.24
   * - W6
     - The in-window band overlap at slow needs about half as much varactor
       again.
     - medium
     - Dropped as a goal; the reachable lock voltages are printed with the
       drawn oscillator.
     - worked with the drawn oscillator, not built yet
   * - W7
     - Rows already met could have stood recorded as pending.
     - high
     - Met rows stay met; only new project rows may be pending.
     - CI at every landing; signoff/pending
   * - W8
     - model_agreement holds in CI's step direction and fails in the other
       at slow.
     - high
     - The lock bench keeps its step direction a corner in one place; the
       worse direction becomes CI's once both meet the row.
     - both directions meet 20 and 10 percent at every corner on the
       present cells (worst 9.89 percent, slow, earlier step); the lock bench
       steps earlier at tt and slow and later at fast (step_direction);
       ``make reversed-step``; doc/failures.rst 6.27 and 6.30
   * - W9
     - The position read after the step depends on the step's direction.
     - low
     - The datasheet gives the position from both directions and the larger
       as its figure.
     - ``make reversed-step``; datasheet section 5
   * - W10
     - The plan's rule for too much peaking (R3 down, C2 up) raises peaking
       in this loop.
     - medium
     - The rule reads R3 down, and C2 down or held.
     - R3 went to 0.6, 0.42 and then 0.24 of its first length with C2 held; C2
       at 0.8 bowed the INL at slow to 0.295 LSB against the 0.3 stretch row
       (doc/failures.rst 8.6 and 8.7)
   * - W11
     - The rule chooses the scale at slow by one or two counts.
     - medium
     - The bench runs the search preset first, then the pair, with the
       model's counter start phase, and prints both margins; where one is
       under two counts the neighbouring scales are a recorded make target.
     - lock bench margins; ``make lock-scale``; doc/failures.rst 6.28

6. Review of the transistor loop as the model's reference
=========================================================

The findings below are those of the review that held the model to the closed
transistor loop's jitter transfer (minrot design review, section 6). It ran
CI on a clean clone of commit 7570c3a, ran ``make setup lock`` on a second
clone, and ran the closed decks of tt and slow for 1.5 us with the
reference's rising edges phase-modulated by two tones of 10 ps. Up to 3 MHz
the transistors followed the model within 0.17 dB and 2 degrees; above it
they had more gain, up to 1.5 dB at 7 MHz at tt and 2.9 dB at slow, where the
transistor loop peaked at about 1.8 dB near 5 MHz against the model's 1.29
dB. The last column says what holds each finding now, and says open where
the fix is not complete.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The datasheet's results table holds the figures of the CI run on
       commit 43a2a36, before R3 and the loads on cp changed, and the README
       still says that minrot ends in SIGNOFF OPEN.
     - medium
     - Every results table carries the figures of one named CI run of the
       circuits as they stand, from a generator committed beside it.
     - open
   * - X2
     - The pump bench judges INL and spur at icp_scale 3 at every corner,
       while the calibration ends on 5 at slow.
     - medium
     - The pump bench takes the rule's scale at each corner, as the lock
       bench does.
     - open
   * - X3
     - The bias cell, the filter and decode changed after the last crossings,
       tuning curves and top-level run.
     - medium
     - All three run again on the present cells and are recorded.
     - open
   * - X4
     - Above 3 MHz the transistor loop's jitter transfer has more gain than
       the model at tt and slow, so the model that signs off peaking,
       bandwidth, jitter and settling is optimistic where those rows are
       decided.
     - high
     - A jitter-transfer target on the closed deck at every corner, its fit
       tested on known transfers; the pump half measured alone at the same
       tones; the element with the extra gain treated at its source and
       carried in the model from block runs, until the transistor transfer
       and the model agree within 0.5 dB and both peak at most 1.5 dB.
     - ``make jitter-transfer`` at tt, slow and fast before and after the
       fix (doc/failures.rst 8.8: before, 2.0 to 2.9 dB more gain than the
       model above 4 MHz and a 1.69 dB peak at slow); ``make pump-half`` at
       slow, which put the rise in the replica amplifier's loop, and on the
       two attempts at its source; the replica's cp average is now 0.5 us
       (commit abde6cb), and tt and fast agree within 0.47 and 0.31 dB;
       tests/test_transfer.py, tests/test_jitter_transfer.py and
       tests/test_pump_half.py. At slow the pump half lagged the model by 4
       to 9 degrees after three recorded attempts at the source; the model
       now takes the pump half's step record with the pulses on
       (parameters::pump_step, model/pumpstep.py, tests/test_pumpstep.py),
       which follows the closed runs within 0.35 dB at every tone and
       corner and put the peaking at slow at 1.57 dB, so R3 and C2 went to
       their bounds (half and 0.8), and the model peaks at 0.88, 1.23 and
       0.99 dB; a closed run at slow on that filter reads 1.48 dB at 3.5
       MHz, 0.28 dB over the model, with the pump half within 1.7 degrees
       (doc/failures.rst 8.8)
   * - X5
     - Halving R3 moved the spur at fast from -57.5 to -47.6 dBc with no
       record of the trade.
     - low
     - The pump bench prints the spur's change with R3 beside the row.
     - open
   * - X6
     - A closed run that keeps every vector holds about 2.6 GB for 416 ns,
       and four 1.5 us runs ended in an out-of-memory kill.
     - low
     - Long runs keep only the vectors that they read (ngspice's save).
     - the modulated lock runs save ref_p, Phi0 and vctrl alone, about 1.15
       GB each; nine ran side by side before the fix and again after it,
       beside three signoff sims, on this 8-core machine (doc/failures.rst
       8.8)
   * - X7
     - The datasheet's sections 8 and 10.2 named section 5's run for older
       figures, so the fast spur showed 17 dB of margin, not 3.
     - low
     - Tables hold their named run's figures.
     - by hand until X1's generator
