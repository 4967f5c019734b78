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
     - vco bench prints cvctrl_pf. The model rows (bandwidth, peaking) come
       with the model and are pending.
   * - R2
     - Block budgets allowed a loop-gain spread of 0.68 to 1.38 and the kit's
       RC corners were left out, so bandwidth fell to 4.7 MHz and peaking rose
       to 2.5 dB at the extremes.
     - high
     - The pump reference is a supply fraction across a resistor of the
       filter's type, the logic trims icp_scale from a two-point count, and the
       filter is sized for 0.8 to 1.25 with the RC corners.
     - Bias design deck (Icp times R over corners). The calibration case of the
       logic bench and the model rows are pending.
   * - R3
     - Band search that ends on the bracketing band leaves the lock up to
       0.37 V from the centre, where Kvco is 0.4 to 0.7 of nominal, and the old
       band span did not cover the corner spread.
     - high
     - Nearest-band search, 1.83 to 2.19 GHz span at typical with 96 MHz
       bands, staggered varactor bias, INL and spur tested at 0.65 and 1.05 V.
     - vco bench rows band_low, band_high and band_overlap at every corner.
       The logic case and the pump bench are pending.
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
     - pfdc design deck (missing-pulse case). The watchdog and the model's
       missing-pulse cases are pending with the logic and the model.
   * - R6
     - At codes 0 and 16 the reference sits on the PFDC's arming edge, so a
       release just after it can catch the reference and lock at the mirror
       code.
     - high
     - The PFDC synchronises the coarse bit itself and releases 1 ns after the
       second arming edge, on a div2 edge, at least 0.875 ns from the
       reference.
     - pfdc design deck (release timing at every corner). The model's
       coarse-transition steps are pending.
   * - R7
     - The code crossing into the reference's falling edge had no timing, and a
       split update 01111 to 10000 could read 00000 for a cycle.
     - medium
     - First retime rank on the reference's falling edge in the middle of the
       logic cycle, second rank on the PFDC strobe.
     - retime design deck at the slow corner. Rows step_settling and
       step_slips come with the model and are pending.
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
     - watch input in the pfdc design deck. The logic and its bench case are
       pending.
   * - C3
     - A pairing error lasts 4 to 12 ns and can fall between two edges of the
       16 ns logic clock, so locked stays high through a loss of lock.
     - medium
     - pair_error is latched in the PFDC until enable falls, and the logic
       synchronises it.
     - pfdc design deck (pair_error held until enable falls). The logic's
       synchroniser and its missing-pulse case are pending.
