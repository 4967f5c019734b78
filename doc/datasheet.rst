======
minrot
======

1. Description
==============

minrot is a phase-rotating integer-N LC charge-pump PLL in SKY130. It
multiplies a 250 MHz reference by 8 to 2.0 GHz, and a 5-bit code places the
output edge over the 4 ns reference cycle in 125 ps steps, so that regions of
a clock fabric can be deskewed against each other. Two tristate PFDs compare
the reference with the divider's complementary outputs Phi0 and Phi180, and
sixteen unit current cells are steered between their two charge pumps with
weights k/16 and 1 - k/16. The loop locks where the weighted charges cancel,
at Phi0 + c x 125 ps for code c. The coarse bit swaps Phi0 and Phi180, and a
transistor-level PFD controller re-arms both PFDs after every change of it, so
the lock point is deterministic (X. Jin et al., "A 1.25 GHz Low Power
Multi-phase PLL Using Phase Interpolation between Two Complementary Clocks",
JSTS, 2015, sections II and III).

The analog loop (minrot_core) is a set of xschem leaf cells. The logic runs on
the reference divided by four and holds the start-up sequencer, band search,
loop-gain calibration, lock detection and the code register. The pump with
its unit array is drawn in Magic, and the loop's benches simulate its
extracted netlist. Supply is 1.8 V +/- 5 percent over -40 to 125 C.

2. Block diagram
================

The diagram below shows the signal flow. clkdiv4 is used twice, on the
buffered reference (clk_ref4) and on Phi0 (clk_fb4).

::

   ref -> refbuf --+----------> pfd P <------------- Phi0 ---+
                   +----------> pfd Q <------------- Phi180 -+
                   |              ^ arm, strobe (pfdc)       |
                   |   up/dn P, Q |                          |
                   |              v                          |
   code[4:0] -> retime -> decode -> pump (16 cells) -> lpf -> vctrl -> vco + coil <- band[2:0]
                   ^ ref fall, strobe   ^ bias (V/R, replica, icp_scale)      |
                   |                                                          v
                   +-> clkdiv4 -> logic (62.5 MHz)           cml2cmos -> clkbuf -> clk_out 2 GHz
                                                                            |
                                  Phi0, Phi180 <-- div4 <-- div2 <----------+

3. Ports
========

The table below lists the ports of minrot (spice/minrot.spice), the level
that an integrator takes. Logic levels are CMOS.

===============================  =========  ===========================================
Port                             Direction  Function
===============================  =========  ===========================================
ref                              in         250 MHz reference
clk_out                          out        2.0 GHz clock to the fabric (200 fF)
rst_n                            in         asynchronous reset of the logic, low active
start                            in         high runs start-up, low opens the loop
target_code0 to target_code4     in         phase code to walk to, target_code4 coarse
locked                           out        lock, from the logic
cal_fail                         out        band or loop gain out of reach, loop open
vdd, vss                         supply     1.71 to 1.89 V
===============================  =========  ===========================================

Inside minrot, one clkdiv4 divides the buffered reference to clk_ref4 and
gives retime its phase, and a second divides Phi0 to clk_fb4. An inverter of
the same size hangs on Phi180, so that both divider outputs carry equal
loads. The logic (rtl/minrot_logic.sv) runs in simulation through ngspice's
d_cosim with Icarus, from build/logic/minrot_logic.vvp (`make
build/logic/minrot_logic.vvp`), which must lie in the folder that ngspice runs
in. Its bridges switch at vdd/2, and its outputs drive the core through 1 kOhm
with 100 ps edges.

The ports of minrot_core (spice/minrot_core.spice), the analog loop below
the logic, are listed in the table below.

===============================  =========  ===========================================
Port                             Direction  Function
===============================  =========  ===========================================
ref                              in         250 MHz reference
clk_out                          out        2.0 GHz clock to the fabric (200 fF)
enable                           in         high runs the loop, low holds both PFDs in reset
watch                            in         high lets the PFDC pairing monitor act
preset                           in         high connects the filter to vmid
code0 to code4                   in         phase code, code4 is the coarse bit
phase                            in         clkdiv4 phase, qualifies the first retime rank
band0 to band2                   in         oscillator band, 0 lowest
icp_scale0 to icp_scale2         in         pump current, (0.7 + 0.1 k) x 1.2 mA
preset_sel0 to preset_sel2       in         preset level 0.55 + 0.1 k V at 1.8 V, a fraction of vdd
pair_error                       out        latched pairing error, cleared by enable low
phi0, phi180                     out        divider outputs, for clkdiv4
ref_r                            out        buffered reference, for clkdiv4
vdd, vss                         supply     1.71 to 1.89 V
===============================  =========  ===========================================

4. Operating sequence
=====================

After power-up the supply must be within its range and the reference running
before rst_n is released. Reset holds the loop open, vctrl at the 0.85 V
preset, band 4 and code 0. When start rises, the logic runs the steps below
on clk_ref4 (16 ns a cycle). Their lengths follow from the sequencer's fixed
values in section 7 and assume that no step is repeated.

=====================  ==============================================  ============
Step                   Action                                          Length
=====================  ==============================================  ============
band search            successive approximation over band[2:0], a      3 x 576
                       64-cycle settle and a 512-cycle count each      cycles, 28 us
calibration            8192-cycle counts at two presets 0.2 V apart,   16,512 cycles,
                       then icp_scale                                  264 us
acquisition            preset at 0.85 V, loop closed at code 0, four   about 1,100
                       256-cycle windows within one count              cycles, 18 us
re-arm, lock           enable low for one cycle, then locked, watch    1 cycle
                       and enable high
code walk              one LSB every 64 cycles toward target_code,     up to 16 x 64
                       the shorter way round                           cycles, 16 us
=====================  ==============================================  ============

From start to locked at the target code takes about 330 us. A change of
target_code in lock is walked one LSB every 1.024 us. A count error of more
than two in a window, or pair_error, drops locked and restarts acquisition.
When clk_ref4 stops for four clk_fb4 cycles, the watchdog drops locked and
enable, so both PFDs hold and vctrl stays where it was. cal_fail is raised
and the loop left open when even the extreme band misses the target, or when
the calibration's counts fall outside their acceptance range; start must fall
and rise again to retry.


5. Results
==========

The table below gives every row of the specification and the project's own
rows at the three locked corners (tt: typical at 1.8 V and 27 C, slow: ss at
1.71 V and 125 C with high R and C, fast: ff at 1.89 V and -40 C with low R
and C). Every
figure comes from the CI run of `.ci/run` on a clean clone of commit a8a014f
with an empty HOME, copied by hand from that run's values.csv and the pump
configuration's values.csv. The pump is simulated from its drawn layout (Magic's
extraction, capacitance only) and every other circuit from its schematic. The
model rows come from the phase-domain model with every parameter measured by
block runs at the same corner, the oscillator's tuning in its fast and slow
parts and the pumps' transfer from their step record with the pulses on
included, and its jitter is an estimate from simulated device noise.
The lock figures come from a noiseless transient, so they are
settling and ripple, not random jitter.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 25

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source, bench
   * - band_low: lowest frequency in the window (GHz)
     - at most 1.95
     - 1.816
     - 1.709
     - 1.920
     - schematic, vco
   * - band_high: highest frequency in the window (GHz)
     - at least 2.05
     - 2.202
     - 2.081
     - 2.290
     - schematic, vco
   * - band_overlap: smallest overlap of adjacent bands (MHz)
     - at least 10
     - 38.1
     - 20.6
     - 44.2
     - schematic, vco
   * - bandwidth_low, bandwidth_high: closed-loop bandwidth (MHz)
     - 5 to 12
     - 6.69
     - 6.96
     - 6.20
     - model, model
   * - peaking: closed-loop peaking (dB)
     - at most 1.5
     - 0.88
     - 1.23
     - 0.99
     - model, model
   * - jitter: 10 kHz to 100 MHz, estimate (ps rms)
     - at most 1.5
     - 0.47
     - 0.58
     - 0.49
     - model, model
   * - jitter_stretch (stretch row)
     - at most 1.0
     - 0.47
     - 0.58
     - 0.49
     - model, model
   * - step_settling: error 0.5 us after a one-LSB step, worst step (ps)
     - at most 12
     - 6.06
     - 5.15
     - 5.52
     - model, model
   * - step_slips: cycle slips over the steps
     - 0
     - 0
     - 0
     - 0
     - model, model
   * - reference_spur: 250 MHz spur, worst code (dBc)
     - at most -40
     - -44.66
     - -48.12
     - -43.09
     - extracted pump, pump
   * - rotation_inl: end-point INL over 32 codes, worst window end (LSB)
     - at most 0.6
     - 0.202
     - 0.258
     - 0.257
     - extracted pump, pump
   * - rotation_inl_mismatch: ten mismatch samples at tt (LSB)
     - at most 0.6
     - 0.124 to 0.243
     -
     -
     - extracted pump, pump
   * - rotation_inl_stretch (stretch row, LSB)
     - at most 0.3
     - 0.202
     - 0.258
     - 0.257
     - extracted pump, pump
   * - pump_window (signoff/pump.toml): UP and DN change over cp 0.65 to 1.05 V (percent)
     - at most 2.5
     - 0.51
     - 1.08
     - 0.24
     - extracted pump, pump_alone
   * - lock_typical, lock_corners: reference-to-Phi0 offset, last 100 ns, peak to peak (ps)
     - at most 12
     - 2.20
     - 0.85
     - 4.41
     - extracted pump, lock
   * - lock_position_typical, lock_position_corners: reference place against code 21 (LSB)
     - at most 0.6
     - 0.127
     - 0.206
     - 0.014
     - extracted pump, lock
   * - power: supply power in lock (mW)
     - at most 36
     - 19.1
     -
     -
     - extracted pump, lock
   * - model_agreement: model against transistors after a one-LSB phase step in lock (percent of the step)
     - at most 20
     - 1.20
     - 2.23
     - 3.56
     - extracted pump and model, lock
   * - lock_agreement_project: the same figure held to 10 percent (project row)
     - at most 10
     - 1.20
     - 2.23
     - 3.56
     - extracted pump and model, lock
   * - logic_bench, logic_scenarios: failed self-checks, scenarios on the three corners' plants
     - 0, at least 5
     - 0, 27
     -
     -
     - RTL, logic
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL, reset
   * - flow_derate: on-chip variation derate, early and late (percent)
     - at least 5
     - 5
     -
     -
     - routed logic, flow
   * - flow_setup_slow, flow_hold_slow: slack at the slow corner (ns)
     - at least 0
     - 0.762, 0.324
     -
     -
     - routed logic, flow
   * - flow_setup_fast, flow_hold_fast: slack at the fast corner (ns)
     - at least 0
     - 2.705, 0.123
     -
     -
     - routed logic, flow
   * - flow_routing: detailed-route violations
     - 0
     - 0
     -
     -
     - routed logic, flow
   * - retime_torn_codes, retime_glitches (project rows)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic, retime
   * - decode_steady_swing: worst swing of a select that keeps its level over every code step (mV, project row, signoff sim on commit 8caa3da, section 6.1)
     - at most 180
     - 2.95
     - 2.65
     - 3.15
     - schematic, decode
   * - decode_pattern: selects at the wrong level after the 65 code steps (project row, signoff sim on commit 8caa3da)
     - 0
     - 0
     - 0
     - 0
     - schematic, decode
   * - pfdc_release_early, pfdc_release_late: PFD release after the arming edge (ns, project rows)
     - 0.9 to 1.1
     - 1.030 to 1.031
     - 1.011 to 1.012
     - 1.035 to 1.036
     - schematic, pfdc
   * - pfdc_pairing_errors: wrong pairings over the coarse steps (project row)
     - 0
     - 0
     - 0
     - 0
     - schematic, pfdc
   * - clkdiv4_division, clkdiv4_phase: mid-cycle samples over twenty input cycles with a wrong division, with a wrong phase output (project rows)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic, clkdiv4

.. image:: lock-tt.png

The figure above shows the lock run at tt from that CI run (bench lock,
plotted from its run folder by scripts/plot_lock.py), with the model's
response to the same step. Open-loop runs of 32 ns on the same deck find the
band and the lock voltage, reading the frequency over 24 to 32 ns, after the
oscillator's start-up. The first sits at the search preset, and its count
over the logic's 512-cycle window picks the preset pair as the logic does.
Runs at that pair give the two calibration counts, the logic's rule (run by
`python3 -m model calibrate` on the model's own code, with the model's
counter start phase) gives icp_scale, which the bench prints with the margin
of each decision in counts. The presets are those that the bias cell gives
at the corner's supply, so at slow the rule sees their 5 percent short span
as the product does. The rule gives 3, 5 and 3 at tt, slow and fast, and
the closed run takes it, as the product's calibration leaves it. On the
cells before the dump node and the loads on cp were carried, slow's scale of
5 read model_agreement of 20.00 percent, and 24.96 with the step reversed
(doc/failures.rst 6.25 to 6.29 and 8.7). ``make lock-scale`` closes the loop
at any other scale, outside CI. The
start voltage and the divider's phase at enable are taken between the
pair's two runs. The closed run starts at code 21 at that lock
position, with the divider and both retime ranks set by initial conditions,
and runs 400 ns after enable with trap and steps of at most 10 ps. 40 ns
after enable the reference source steps one LSB (125 ps), earlier at tt and
slow and later at fast, the worse direction at each corner in the
reversed-step runs (doc/failures.rst 6.30). The model runs the same step
from the deck's offset and frequency error just before it, with the
oscillator's tuning in two parts from the bench's own step run and the
pumps' dump node and the loads on cp from its block runs, and
model_agreement is the largest difference of the two responses from the
step, each about its own settled value, as a percent of the step. The hold
rows are read in the last 100 ns.

The deck's step is also fitted with the model's linear loop (model/fit.py,
`python3 -m model fit`), built from the same block parameters with the pump
current scaled by a free gain (0.5 to 1.2) and a free loop delay (0 to 20 ns),
each response taken about its own settled value as for model_agreement. The
fitted gain and delay, the rms residual, the fitted loop's peaking and
bandwidth, the lowest and highest peaking of every grid fit within 20 percent
of the best rms, and the undershoot of the deck and of the model are printed
as figures (the fit and undershoot lines) and judge no row. In a fit of one step
the gain trades against the delay, and two loop structures that fit the same
step differ by 0.2 to 0.6 dB of peaking (minrot design review, section 5.1), so the
peaking and bandwidth rows stay with the model built from block runs. The
fit's own tests are in tests/test_fit.py. The lock runs at the calibrated
scale (doc/failures.rst 6.25) gave a gain of 0.90, 0.80 and 0.93 with 2.9,
7.8 and 2.1 ns of delay and 1.36, 2.04 and 1.32 dB of peaking at tt, slow
and fast (signoff sim of bench lock on commit c4c0768, extracted pump,
other cells schematic).

The lock bench also measures the pumps' gain at code 21, at its icp_scale
and start voltage (parameters::pump_gain), and the model's step response
takes Icp times that gain (0.933, 0.898 and 0.933 in the same runs).

The position read after the step depends on its direction, because the
loop's slow tail still holds a few picoseconds of the step in the hold
window (minrot design review, W9). The table below gives both directions
from ``make reversed-step`` at the rule's scale on the cells before the
replica's 0.5 us average, not rerun since (the later step from signoff sim
of bench lock, the earlier from the make target's run, on the tree of
commit be6b640 before it was committed,
extracted pump, other cells schematic; doc/failures.rst 6.30) and takes the
larger as the figure. The same target on commit c4c0768, before the dump
node and the loads on cp, gave 0.103, 0.175 and 0.110 LSB and agreement of
9.71 to 24.96 percent (6.27).

==========================================  ========  ========  ========
Figure                                      tt        slow      fast
==========================================  ========  ========  ========
icp_scale                                   3         5         3
position, later step (LSB)                  -0.007    +0.097    -0.002
position, earlier step (LSB)                +0.096    +0.190    +0.106
position, the larger (LSB)                  0.096     0.190     0.106
model_agreement, later and earlier (%)      6.50,     8.62,     5.77,
                                            8.45      9.89      5.25
==========================================  ========  ========  ========

6. Blocks
=========

Each block is one xschem leaf cell. The table below gives its devices
(transistors, resistors and capacitors of the kit) and the labelled wire-load
estimates in its schematic.

=========  =======  ==========  ==================================================
Cell       Devices  Wire loads  Design
=========  =======  ==========  ==================================================
vco        48       2           LVT cross-coupled NMOS, 5.6 mA tail, 3-bit MIM
                                bank, three varactor groups at staggered bias
cml2cmos   20       2           AC-coupled self-biased inverters
clkbuf     6        3           two-stage driver for clk_out and div2
div2       13       2           TSPC divide-by-2
div4       98       3           Johnson counter with shadow flops, two identical
                                output flops for Phi0 and Phi180
clkdiv4    36       2           two-flop Johnson counter
refbuf     8        4           receiver and three matched branches
pfd        58       6           two static flops, AOI reset
pfdc       262      6           coarse synchroniser, arming flop on the div2 pin,
                                strobe, pairing monitor, pair_error latch
retime     246      4           two ranks with a synchronised load flag
decode     374      4           mirrored thermometer, one OAI21 a select,
                                sixteen select flops on the strobe
pumpdrv    32       0           eight two-inverter chains with skewed final
                                stages, so each switch pair makes before it breaks
pump       176      drawn       sixteen cascoded 75 uA cells steered to two
                                pumps, one switch pair a pump and polarity,
                                replica cell (drawn in Magic, section 10)
bias       127      1           beta multiplier, V/R pump reference, replica
                                amplifier, dump buffer, cascode bias, cp average,
                                eight-level preset ladder and buffer
lpf        11       2           1.6 kOhm, 200 pF varactor C1, 3.6 pF, 0.92 kOhm
=========  =======  ==========  ==================================================

The coil (spice/coil.spice) is a pi model of 2.0 nH with a Q of 8 at 2 GHz
and 27 C. There is no EM solver on this machine, so its values are stated
assumptions.

The oscillator's frequency against vctrl in every band is shown below
(schematic, `make tuning` on commit 8552ee8, whose oscillator is the final
one, nine points a band from 0.45 to 1.25 V at each corner).
doc/tuning_curves.txt holds the figures. Adjacent bands overlap by at least
38.1, 20.6 and 43.7 MHz over the whole range at tt, slow and fast, and by 3.3
and 8.0 MHz inside the lock window (0.65 to 1.05 V) at tt and fast. At slow
they leave gaps of up to 7.9 MHz inside the window (doc/failures.rst 1.8).
The sweep takes about 38 CPU minutes.

.. image:: tuning-curves.png

6.1 Decode
----------

decode turns the retimed code into the sixteen cell selects. Select i is
high when the code lies in i + 1 to i + 16, modulo 32, which is the
thermometer of code[3:0] XOR code4, and one OAI21 a select forms it from row
and column predecode. Every select is held in a flop on the PFDC strobe. The
flop loads it one strobe after retime's second rank has loaded the code, so
the decoder has a whole reference cycle to settle and a select that keeps its
level does not move at a step. Without the flops a select swung at every
step where more than one code bit changes, by up to 1.8 V at 31 to 0, and
no decoder of the binary code can avoid that (doc/failures.rst 3.4 and 9.6).
The flops' masters hold only while the strobe is high and have no keeper.
Their slaves are static.

The code therefore reaches the pumps one reference cycle later than before.
At a coarse step the PFDC holds both detectors until 1 ns after the second
arming edge that follows the coarse change (9.7 ns after it in bench pfdc's
timeline), so the selects change 4 ns after the coarse bit while no pulse can
flow.

The decode bench (benches/blocks/decode.sp) steps the code from 0 to 31,
wraps to 0, steps to 31 and counts down to 0, one step every 4 ns, each step
150 ps after a 540 ps strobe. A step is watched from just before the strobe
that loads it to just before the next, which takes in the next code change.
The table below gives its figures (schematic, `signoff sim` of bench decode
at each corner on commit 8caa3da, and on commit ea402d1 for the combinational
decode).

=================================================  ======================  ======================  ======================  ===========
Figure                                             tt                      slow                    fast                    Limit
=================================================  ======================  ======================  ======================  ===========
worst swing of a select that keeps its level (mV)  2.95                    2.65                    3.15                    at most 180
the same at 15-16, 16-15, 31-0 and 0-31 (mV)       2.73, 2.74, 1.81, 2.20  2.43, 2.44, 1.85, 2.21  2.85, 2.87, 1.85, 2.26
worst swing, combinational decode (mV)             1612                    1298                    1798
selects at the wrong level                         0                       0                       0                       0
select delay from the strobe (ps)                  325                     424                     252
CPU minutes                                        1.73                    1.51                    1.91
=================================================  ======================  ======================  ======================  ===========

Bench retime and bench pfdc were run again at every corner on commit 8caa3da,
with decode's strobe inverter in the pfdc deck's load. They give no torn code
and no glitch, releases of 1.030 to 1.031, 1.011 to 1.012 and 1.035 to 1.036
ns and no wrong pairing, as in the CI run of section 5. Bench lock at tt on
the same commit gives a hold wander of 1.413 ps, a position of 0.0089 LSB,
19.05 mW and a model agreement of 14.16 percent, against 1.42, 0.009, 19.0 and
14.28 in that CI run. The operating point leaves the select flops in any
state. In this deck every select stood high until the first strobe loaded code
21 at 3.2 ns, long before enable at 16 ns (a 12 ns copy of the closed deck
that saves the selects). The flops add 198 devices to the closed-loop deck,
and its first 60 ns took 5 percent more CPU time than the same deck with the
combinational decode (164 against 156 CPU seconds at tt on one host). The lock
bench at fast, 50.4 CPU minutes in the CI run, would then take about 53. Bench
lock was not run at slow or fast.

7. Logic
========

The logic (rtl/minrot_logic.sv) runs on clk_ref4, the reference divided by
four, and counts the feedback on clk_fb4, Phi0 divided by four, through a
16-bit Gray counter and a two-flop synchroniser. Every output comes from a
flop on clk_ref4. After reset it searches the band, calibrates the loop gain,
acquires lock at code 0 and then walks the code to target_code.

The table below lists its ports.

=============  =========  =====  ==============================================  =========
Port           Direction  Width  Function                                        Reset
=============  =========  =====  ==============================================  =========
clk_ref4       in         1      reference divided by four, 62.5 MHz
clk_fb4        in         1      Phi0 divided by four, counted, clocks the
                                 counter and the watchdog
rst_n          in         1      asynchronous assert, synchronous release in
                                 each clock domain
start          in         1      high runs start-up, low opens the loop; after
                                 cal_fail it must fall and rise to retry
target_code    in         5      code that the register walks to, synchronised
pair_error     in         1      latched by the PFDC, synchronised, acted on in
                                 lock
band           out        3      oscillator bank word                            4
preset         out        1      preset switch closed                            1
preset_sel     out        3      preset level 0.55 + 0.1 k V                     3
icp_scale      out        3      Icp = (0.7 + 0.1 k) x 1.2 mA                    3
enable         out        1      PFDs armed and loop closed, forced low by the   0
                                 watchdog
watch          out        1      PFDC monitor unmasked, high in lock only        0
code           out        5      phase code, one LSB at a time on clk_ref4       0
locked         out        1      lock, forced low by the watchdog                0
cal_fail       out        1      lock cannot be placed in the window, loop open  0
=============  =========  =====  ==============================================  =========

The sequencer's fixed values are given in the table below.

=========================================  ==================================================
Parameter                                  Value
=========================================  ==================================================
settle after a band or preset change       64 cycles (1.02 us)
band-search window and target              512 cycles, 512 counts
band-search miss limit                     more than 12 counts from target raises cal_fail
calibration window and presets             8192 cycles at two presets 0.2 V apart, whose
                                           middle is nearest the predicted lock voltage
calibration acceptance                     count difference 16 to 511, lock voltage from the
                                           two counts within 0.45 to 1.25 V
icp_scale choice                           k that brings (7 + k) x dcount nearest to
                                           983.04, the lower k on a tie
lock window                                256 cycles, lock after four windows within one
                                           count, loss on an error above two or pair_error
code steps                                 every 64 cycles (1.024 us) in lock, every 4
                                           cycles back to 0 while the loop is open
watchdog                                   4 clk_fb4 cycles without a move of clk_ref4's
                                           Gray phase, armed with enable
=========================================  ==================================================

The sequencer's states are listed in the table below.

==================================  =========================================================
State                               Holds
==================================  =========================================================
IDLE                                preset at 0.85 V, loop open
SEARCH_SETTLE, SEARCH_COUNT         successive approximation over band[2:0]
NEIGHBOUR_SETTLE, NEIGHBOUR_COUNT   window on band 0, needed only when every trial was fast
SEARCH_DECIDE                       nearest band and the calibration presets, or FAIL
CAL_LOW_SETTLE to CAL_HIGH_COUNT    the two 8192-cycle counts
CAL_CHECK, CAL_SELECT               acceptance checks, then icp_scale
ACQ_PRESET                          preset at 0.85 V, code back to 0, 64-cycle settle
ACQ                                 loop closed at code 0, watch low
REARM                               enable low for one cycle
LOCKED                              enable, watch and locked high, code stepping
LOST                                reference-lost handshake with the watchdog
FAIL                                cal_fail high, loop open
==================================  =========================================================

Successive approximation has already counted bands b and b + 1 when it ends
on band b, so the nearest band is chosen from those two counts and a window
of its own is needed only for band 0. enable must rise at least two div2
periods after the divider starts, so that the PFDC's synchronisers hold the
coarse bit.

7.1 Implementation
------------------

The logic goes through the stock OpenROAD flow scripts on sky130hd by one
script (flow/flow.tcl, `make flow` and bench flow). Yosys reads the
SystemVerilog with read_slang and synthesises without the platform's adder
map (doc/failures.rst 7.8). The flow repairs the slow and fast corners
together with 0.1 ns of setup and hold margin. The routed design is then timed
in one OpenROAD session a corner, each with one Liberty file and its own RC
extraction, with cell and net delays derated by 0.95 early and 1.05 late. The
settings are listed in the table below.

==================================  =========================================================
Parameter                           Value
==================================  =========================================================
slow corner                         sky130_fd_sc_hd__ss_100C_1v60, rules.openrcx.sky130A.max
fast corner                         sky130_fd_sc_hd__ff_n40C_1v95, rules.openrcx.sky130A.min
on-chip variation                   0.95 early, 1.05 late on cell and net delays, read back
                                    from the timer's own write_sdc
clock uncertainty                   0.20 ns setup, 0.05 ns hold
clk_ref4, clk_fb4                   16 ns, 13.5 ns (clk_fb4 reaches 72 MHz at the top of
                                    the fast corner's bands during band search)
core utilisation, density           40 percent, 0.60
cell padding                        one free site either side of each cell, in global and
                                    detailed placement
global routing capacity held back   70 percent on met1, 50 on met2, 20 on met3 to met5
==================================  =========================================================

The figures of the routed design are given below (bench flow in the CI run
named in section 5). The bench took 18.2 CPU minutes (doc/failures.rst 7.9).

==================================  ==============  ==============
Figure                              slow            fast
==================================  ==============  ==============
setup slack (ns)                    0.762           2.705
hold slack (ns)                     0.324           0.123
detailed-route violations           0
==================================  ==============  ==============

The clock crossings and their constraints are listed in the table below.

==================================  =======================  ===========================================
Signal                              From, to                 Constraint
==================================  =======================  ===========================================
Gray count fb_gray[15:0], ref_lost  clk_fb4 to clk_ref4      two-flop synchroniser a bit, max delay
                                                             13.5 ns without clock latency, no hold
enable, locked (gated by ref_lost)  clk_fb4 to output ports  as above, less the 8 ns output delay
ref_phase[1:0] (two-bit Gray),      clk_ref4 to clk_fb4      watchdog's synchroniser, max delay 13.5 ns
enable_ref, ack                                              without clock latency, no hold
start, pair_error, target_code,     asynchronous inputs      synchroniser in each domain, max delay
rst_n                                                        4.0 ns, no hold
code[4:0]                           clk_ref4 to retime       output delay 12.0 ns, so 4 ns remain for
                                                             the first rank on the reference's fall
band, preset, preset_sel,           clk_ref4 to the analog   output delay 8.0 ns, settle for many cycles
icp_scale, enable, watch            blocks
locked, cal_fail                    clk_ref4 to the SoC      output delay 8.0 ns
==================================  =======================  ===========================================

target_code's bits are synchronised one by one, so a change can be read torn
for one cycle. The code register moves one LSB toward what it reads, and only
every 64 cycles in lock, so a torn read costs at most one step the wrong way,
which the next updates undo.

8. Phase-domain model
=====================

The model (model/) is NumPy and SciPy. Its linear part gives the bandwidth,
peaking, phase margin and jitter by source. Its event-driven part steps the two
PFDs with their pairing, the PFDC, the weighted pumps, the exact filter state
and the oscillator phase edge by edge. It runs all 64 one-LSB steps, the four
coarse transitions with the reference moved 100 ps either side from the code
change on (a lasting step, the harder reading), a missing reference
pulse at codes 5 and 21, and the cold start with the logic's band search and
calibration. The oscillator's tuning has two parts, because the varactor
groups' far plates sit behind coupling capacitors biased through the ladder:
a vctrl step moves the frequency by a fast fraction of the DC gain at once
and the rest with a slow time constant, and both parts enter the linear and
the event-driven model. The step run reads the stepped oscillator against a
held twin in the same deck, because the held oscillator itself drifts after
start-up (doc/failures.rst 1.7, 8.2). Bench model measures every parameter
from block runs at the same corner. The table below gives them with the
loop's margins and the jitter by source (model, from the schematics with the
pump extracted from its layout, bench model at each corner in the CI run on
a clean clone of commit 2cbe7fb, whose netlists are those of the run named
in section 5 and whose rows give that run's figures). The noise
figures are estimates from .noise at bias points over the oscillator's cycle
weighted by its impulse sensitivity, and from .noise of the pump cells,
because ngspice has no periodic noise analysis.

=====================================================  ==============  ==============  ==============
Parameter                                              tt              slow            fast
=====================================================  ==============  ==============  ==============
lock band, lock vctrl (V)                              4, 0.802        6, 0.958        1, 1.007
Kvco at lock (MHz/V)                                   120.0           107.7           114.3
Kvco at 0.65 and 1.05 V (MHz/V)                        111.0, 121.7    111.5, 100.4    81.6, 115.5
fast fraction of Kvco, slow time constant (ns)         0.885, 237.4    0.911, 153.4    0.863, 156.6
vctrl node capacitance (pF)                            1.782           1.184           1.901
Icp at icp_scale 3 (mA)                                1.209           0.955           1.521
UP to DN mismatch (percent)                            +0.0000         -0.002          -0.000
filter R with C1's channel, kit resistor alone (Ohm)   1816, 1600      2204, 1910      1508, 1340
C1 (pF), C2 (pF), R3 (Ohm)                             200.8, 3.57,    186.5, 4.01,    213.3, 3.16,
                                                       922             1078            786
PFD minimum pulse (ps)                                 207.0           271.3           161.5
oscillator noise at 1 MHz (dBc/Hz), estimate           -117.9          -111.0          -107.6
edge jitter of reference path and PFDs (fs), estimate  194             254             186
icp_scale set by calibration, Icp there (mA)           3, 1.209        5, 1.144        3, 1.521
phase margin (deg), unity gain (MHz)                   61.8, 4.17      54.2, 4.23      64.9, 4.06
jitter of oscillator, pump (ps rms), estimate          0.10, 0.45      0.25, 0.51      0.31, 0.38
=====================================================  ==============  ==============  ==============

The pumps' gain is their settled charge per second of phase error over their
DC current at the same icp_scale and vctrl. A block run of the PFDs, pump
drivers, pump, bias cell and filter measures it at codes 5 and 21 at the
icp_scale that the model's calibration picks, and the model multiplies Icp by
it in the linear loop, in the event-driven runs and for the pumps' noise at
the output (doc/failures.rst 8.4). Each row takes the code that is worse for
it, and the bandwidth row the lower gain. The table below gives the gain and
the model's figures with it (model, from the schematics with the pump
extracted from its layout, signoff sim of bench model at each corner on
commit 8e7b8ce).

=====================================================  ==============  ==============  ==============
Figure                                                 tt              slow            fast
=====================================================  ==============  ==============  ==============
pump gain, codes 5 and 21                              0.935, 0.934    0.904, 0.906    0.933, 0.931
pump gain in the first cycle after a step, the same    0.792, 0.793    0.763, 0.765    0.776, 0.777
fitted fast part over the settled gain, the same (*)   0.730, 0.731    0.726, 0.728    0.727, 0.730
fitted time constant of the slow part (ns), same (*)   32.7, 32.6      198.9, 173.1    15.1, 14.6
icp_scale of the gain run                              3               5               3
bandwidth, lower and higher gain (MHz)                 6.92, 6.93      7.10, 7.11      6.72, 6.74
peaking (dB), phase margin (deg)                       1.15, 55.1      1.10, 54.6      1.20, 57.7
unity gain (MHz)                                       3.94            4.02            3.93
jitter 10 kHz to 100 MHz (ps rms), estimate            0.48            0.59            0.51
of which oscillator, pump (ps rms)                     0.11, 0.46      0.27, 0.52      0.33, 0.38
worst one-LSB step, error left after 0.5 us (ps)       6.12            6.13            5.40
cycle slips over the steps                             0               0               0
=====================================================  ==============  ==============  ==============

The rows marked (*) come from bench model on commit 549196b at tt and 291ce90
at slow and fast. The model of those commits did not carry this lag, because
with it the peaking reached 1.93, 1.77 and 1.47 dB at tt, slow and fast on
those cells (doc/failures.rst 8.4).

The lag comes from the pumps' dump node (doc/failures.rst 8.6). The switches'
common nodes carry a charge S (vrep - cp) into cp at each pulse, and vrep
follows cp only after the mean delay d of the dump buffer and its input,
which adds (S / T) s d / (1 + s d) to the cp node. The model bench and the
lock bench measure S and d by block runs, and the model's rows and the lock
bench's comparison carry them. On the old cells (10 ns cp average at the
buffer's input, R3 of 5 kOhm) the model with the dump node put peaking at
1.67, 2.13 and 1.45 dB at tt, slow and fast, against 1.38, 1.81 and 1.32 dB
fitted to the transistor loop's step (signoff sim of bench model on commit
09ce5a4; lock bench in the CI run on commit 6a1a8c5). The dump buffer now
takes cp through its own 2.5 ns input with four times its tail current.

The bias cell's two averages of cp, the replica's 10 ns and the dump
buffer's 2.5 ns, each hung a capacitor on cp behind its resistor, about 1 pF
each beside C2's 4.4 pF (doc/failures.rst 8.7). parameters::cp_load reads
them from the dump-tracking run, where cp is stepped by a source with the
pulses off: the charge that the step draws is the node's own capacitance at
once and each load's C through its time constant. The model puts the first
beside C2 and each load, s C / (1 + s tau), on cp. Both capacitors are now a
quarter of their size, R3 is 0.92 kOhm at tt, and the replica's resistor is
about 2 MOhm, which puts its average at 0.5 us, below the loop's band
(doc/failures.rst 8.8), so cp sees its capacitor only below about 0.3
MHz. Those runs with the pulses off now give the loop printed beside the
rows, and the rows take the pumps' step record, which holds what the dump
node and loads take with the pulses on (section 8 below, doc/failures.rst
8.8). The table gives the figures on the final cells (CI run on commit
a8a014f; model, from the schematics with the pump extracted, and the lock
bench's step fit on the same run, at the rule's scale and in the step
direction of section 5; the other direction from ``make reversed-step`` on
commit be6b640, before the replica's slower average and the step record,
not rerun, doc/failures.rst 6.30). The fits' peaking lies within 0.12 dB
of the model's at tt and fast and 0.27 dB above it at slow, where it lay
0.7 dB above before the model took the step record. The fits judge no row.

=====================================================  ==============  ==============  ==============
Figure                                                 tt              slow            fast
=====================================================  ==============  ==============  ==============
step record at code 21, cycles 0, 1 and 10             0.816, 0.779,   0.757, 0.683,   0.790, 0.791,
                                                       0.960           0.954           0.937
the same, cycle 79                                     0.961           1.055           0.937
record's fit: gain; fast fraction                      0.958; 1.094    1.092; 1.026    0.938; 1.116
record's fit: lags, fraction at tau (ns)               -0.449 at 2.0;  -0.558 at 2.0;  -0.683 at 2.0;
                                                       0.371 at 11.7;  0.438 at 18.2;  0.474 at 4.8;
                                                       -0.017 at 206   0.095 at 320    0.093 at 11.7
dump node charge per volt S at code 21 (pF)            0.979           1.474           0.919
mean delay of vrep behind cp d (ns)                    5.43            7.15            4.00
cp node's own capacitance (pF)                         0.193           0.220           0.176
loads on cp, C (pF) behind tau (ns)                    0.24, 1.9;      0.27, 2.7;      0.21, 1.3;
                                                       0.30, 651       0.35, 833       0.26, 475
peaking, the row (dB), model with the step record      0.88            1.23            0.99
peaking of the loop from the pulses-off runs (dB)      0.90            0.97            0.98
bandwidth, the row (MHz), model                        6.69            6.96            6.20
peaking fitted to the transistor step (dB), lock       1.00            1.51            0.97
the same, step in the other direction (dB), be6b640    0.90            1.33            1.08
model_agreement (%), lock                              1.20            2.23            3.56
=====================================================  ==============  ==============  ==============

.. image:: phase-noise-tt.png

The figure above shows the phase noise by source at tt (model, with the
parameters of `make model CORNER=tt` on commit 5e137df, which measures the
blocks on their schematics with the pump's schematic too, an estimate from
simulated device noise, and the oscillator's DC gain alone, before the
tuning's slow part entered the model). That run gave 8.14 MHz, 1.15 dB and
0.484 ps rms.

The step comparison cannot see a gap above the crossover, so the model is
also held to the closed transistor loop's jitter transfer. ``make
jitter-transfer`` runs the lock bench's closed deck for 1.5 us with no step
and the reference's rising edges phase-modulated by three seeded tones of 10
ps, three runs a corner with nine tones from 3.5 to 12 MHz, and fits Phi0's
edges and vctrl at each tone. The figure below shows Phi0's phase over the
reference's on transistors (points) and in the model (lines), at the rule's
icp_scale at each corner (schematic with the pump extracted, the model from
each run's own block parameters; runs on the tree of commit abde6cb,
outside CI). Before that commit the transistors had 2.0 to 2.9 dB more gain
than the model above 4 MHz, and a block run of the pump half alone put the
rise in the replica amplifier's loop, which followed cp inside the band.
Its cp average is now 0.5 us (section 10). At tt and fast the transistors
now follow the model within 0.47 and 0.31 dB at every tone. At slow they
have up to 1.02 dB more between 3.5 and 5.5 MHz and their highest tone
reads 1.86 dB at 3.5 MHz, over the 1.5 dB limit that the model's 1.15 dB
meets: the pump half lagged the model by 4 to 9 degrees, which the pump
half's block runs put in the pumps' dump node with the pulses on.

The model now takes that from a block run with the pulses on:
``parameters::pump_step`` steps the reference by plus and minus 20 ps in
the pump-gain deck, filter and oscillator node as in the loop, and records
the charge into the filter of each of 80 cycles after the step. The model
fits it as a fast part and three lags over the bare filter
(model/pumpstep.py), since the record holds what the dump node, the bias
cell's loads and cp's own capacitance take. With the records of scratch
runs in the closed runs' block parameters, that model follows the
transistors' nine tones within 0.19, 0.35 and 0.20 dB at tt, slow and
fast, and peaks at 1.57 dB at slow, over the limit. By the filter's rule
(design review W10: R3 down, C2 down or held) R3 is now half its length and
C2 0.8 of its value, as far as either was to go, and the model with the
record peaks at 0.88,
1.23 and 0.99 dB (signoff sim of bench model on the changed cells,
doc/failures.rst 8.8). A closed run at slow on the changed filter (run1's
tones, 3.5, 5.5 and 8 MHz, tree of commit a8a014f, outside CI) reads
+1.48, -0.16 and -4.89 dB against the model's +1.19, -0.40 and -4.98, and
its pump half follows the model within 0.10 dB and 1.7 degrees. Tones
under 3.5 MHz, where the model puts its peak, need longer runs, and tt and
fast were not run on this filter. The plot below is of the runs before
the filter changed, with the model of that time (pulses-off runs).

.. image:: jitter-transfer.png

8.1 Supply sensitivity
----------------------

The oscillator's three varactor groups are biased from a ladder of vdd inside
the cell, and the calibration presets are fractions of vdd as well, so the
presets follow the lock voltage over supply (doc/failures.rst 9.3) and the
oscillator is pushed by its supply. No row of the specification covers the
supply, so the figures below are printed and not judged.

Bench model measures the pushing at its own lock band and lock voltage in one
deck of three oscillators with vctrl held. Two of them sit on 0.95 and 1.05
of the corner's supply, each with its band bits, its varactor ladder and its
tail current following that supply, the tail from the bias cell's own
current there, and each tank is started about its own supply (doc/failures.rst
1.9). Their frequency difference over 12 to 22 ns gives the static pushing.
The third starts as the low one, and its supply ramps to the high one over
1 ns at 12 ns with its tail current held. Its difference from the low one
over 1.5 to 5.5 ns after the ramp starts gives the fast pushing. A supply
change reaches the varactors' far plates through their coupling capacitors
at once but reaches the ladder's share only through their bias resistors, as
a vctrl step does, so a fast change pushes harder (doc/failures.rst 8.5). The
deck and the bias cell's two operating points take 20 to 23 CPU seconds a
corner.

The model gives the output's jitter for a sinusoidal supply tone of 10 mV.
The pushing moves from its static to its fast value with the tuning's slow
time constant, the tone moves the free oscillator's phase by the pushing
times the amplitude over the tone frequency, and the closed loop's error
transfer shapes that phase. The figure is the rms time deviation of clk_out,
and its peak is 1.41 times larger. Only the oscillator's own path is carried.
The supply's paths through the pumps' currents, the bias cell's other outputs
and the presets are not, and neither is the delay with which the tail current
follows a fast supply change.

The table below gives the pushing and the tone jitter. The vco bench's row
comes from the CI runs on commits 21aa7d1 and 6a1a8c5, which agree (schematic, at its
own lock point with a fixed 100 uA tail bias). Every other row comes from bench
model at each corner in the CI run on commit a8a014f (model, with block
parameters from the schematics and the pump extracted from its layout), at
that bench's lock points (band 4 at 0.802 V, band 6 at 0.958 V and band 1 at
1.007 V).

=====================================================  ==============  ==============  ==============
Figure                                                 tt              slow            fast
=====================================================  ==============  ==============  ==============
static pushing, vco bench (MHz/V)                      -71.6           -80.2           -71.6
static pushing, model bench (MHz/V)                    -69.13          -74.55          -89.05
oscillator bias at 0.95 and 1.05 of the supply (uA)    90.7, 100.1     76.5, 84.0      110.4, 122.3
fast pushing, model bench (MHz/V)                      -108.90         -97.49          -105.26
jitter for 10 mV at 1 MHz (ps rms)                     12.27           9.83            12.23
jitter for 10 mV at 10 MHz (ps rms)                    7.73            7.02            7.19
jitter for 10 mV at 100 MHz (ps rms)                   0.616           0.551           0.596
=====================================================  ==============  ==============  ==============

The two static rows differ by the tail current. With the tail held at the
bias cell's current at the corner's own supply, the model bench's deck gives
-71.7, -79.9 and -72.4 MHz/V at tt, slow and fast (the same deck run outside
the bench on commit 0695b86 with the tail held, schematic), close to the vco
bench. The bias
cell's current rises about 10 percent over the 10 percent of supply, and the
oscillator's frequency rises with its tail current at tt and slow but falls
at fast (the bench's tail sensitivity of +1.06, +2.62 and -4.62 GHz/A), which
moves the static pushing by +2.6, +5.3 and -16.6 MHz/V.

The 10 MHz tone lies near the loop's bandwidth, where the error transfer is
1.28 at tt (the linear loop of that run's tt parameters), so it passes
through the loop amplified. At 1 MHz the loop takes
the phase down to about a fifth, but the phase of a slow tone is large to
begin with. A 10 mV tone between 1 and 10 MHz therefore moves clk_out by 8 to
12 ps rms, more than ten times the random jitter estimate of section 5, so
the oscillator's supply must be kept quiet in that band.

The slow time constant that the model uses (237, 153 and 157 ns) comes from
the vctrl step run. A 100 ns supply step at tt with the tail held (a deck
outside the bench, not kept, schematic, commit da603c4) decayed toward the
static value with about 160 ns, which would put the 1 MHz figure at tt about
7 percent lower. At 10 and 100 MHz the fast pushing alone counts.

9. PFD controller
=================

The PFDC releases both PFDs 1 ns after the second arming edge that follows a
change of the coarse bit or a rise of enable. The table below gives its timing
(schematic, bench pfdc at each corner in the CI run named in section 5).

=================================================  ==============  ==============  ==============  ==========
Figure                                             tt              slow            fast            Limit
=================================================  ==============  ==============  ==============  ==========
release after the arming edge (ns)                 1.030 to 1.031  1.011 to 1.012  1.035 to 1.036  0.9 to 1.1
reference to release, reference 100 ps early (ns)  0.745           0.763           0.740
wrong pairings over the eight transitions          0               0               0               0
=================================================  ==============  ==============  ==============  ==========

10. Pump
========

Sixteen unit cells feed the two pumps. Each cell is an LVT PMOS source
(W=80, L=2) under a W=40, L=0.5 cascode and an NMOS sink (W=16, L=2) under a
W=16, L=0.5 cascode, and its select steers it to pump P or pump Q. Each pump
has one switch pair a polarity, which sends the summed current to cp or to
the dump node vrep. The final stages of pumpdrv are skewed so that the two
switches of a pair are both on at every transition (PMOS gates cross at
0.08 V, NMOS gates at 1.57 V). A replica cell with its switches held on sits in
the middle of the array, and the bias cell's replica amplifier sets the sink
gate ibn so that the replica's midpoint equals cp. The dump buffer holds vrep
within 7 mV of cp over the lock window while it carries 1.2 mA (schematic, a
DC deck at tt and slow that is not kept in the repository, on the buffer
before its tails were raised; not rerun). The cascode gates
vcasp and vcasn come from the bias cell and place each source about 0.1 V
above saturation. The replica amplifier takes cp through an average of
about 2 MOhm and 0.25 pF (0.5 us, a pole near 0.3 MHz), so that it sets the
sink current from cp's level well below the loop's band and does not move
it with cp's slope inside the band, which added loop gain above the
crossover (doc/failures.rst 5.14, 5.16 and 8.8). The dump buffer takes cp
through its own 10 kOhm and 0.25 pF (2.5 ns) and has 40 uA tails, so that
vrep follows cp within a few nanoseconds: the switches' common nodes carry
their charge between cp and vrep at every pulse (doc/failures.rst 8.6).

10.1 Layout
-----------

The pump is drawn in Magic by layout/pump.tcl with the PDK's device
generators. The unit array is one row of 19 columns in common-centroid order
(dummy, cells 8 6 10 4 12 2 14 0, replica, cells 15 1 13 3 11 5 9 7, dummy),
so that cells i and 15 - i sit symmetric about the replica and the cells of
the low codes alternate about it. A row of dummy sources of the same geometry
lies above and below each source row, so every matched source has an equal
neighbour on all four sides. The switch rows lie on the array's axis with
pump Q's wiring the mirror of pump P's, and the replica's wires cross them on
the axis. PMOS devices sit in an n-well inside an n-tap ring to vdd, NMOS
devices inside a p-tap ring to vss. The figures of the drawn cell are given
below (`signoff run signoff/pump.toml` in the CI run named in section 5,
extracted layout).

=====================================  ==========================================
Parameter                              Value
=====================================  ==========================================
size                                   403.0 x 124.8 um (50,606 um2)
extracted wiring capacitance           4,961 fF
devices matched by LVS                 176 and 33 ports, 114 shorted dummies
DRC                                    clean in the kit's KLayout deck and in
                                       Magic's full rules
pump_window, tt / slow / fast          0.506 / 1.077 / 0.238 percent (limit 2.5)
=====================================  ==========================================

pump_window is the worst change of the UP and DN currents over cp 0.65 to
1.05 V with all sixteen cells on pump P (benches/pump_alone.sp, biases made
in the deck from 75 uA references). The loop's benches simulate Magic's
extraction with its fingers merged into one device a group
(scripts/merge_fingers.py, capacitance only, 1,017 wiring capacitors), so a
device drawn as eight fingers costs one model evaluation, not eight.

.. image:: pump-layout.png

10.2 Rotation linearity and spur
--------------------------------

The pump bench (benches/pump.tcl) finds the lock band, measures Kvco at vctrl
0.65 and 1.05 V and the vctrl node capacitance on the oscillator, then runs one
transient at each end of the lock window through all 32 codes in order, one
settling cycle and one measured cycle a code. The reference, Phi0 and Phi180
reach refbuf and the PFDs through source impedances with edges at the code's
ideal place, the sixteen selects change in the quiet half from inverters that
stand in for decode's output gates, and arm is released as the PFDC releases
it (the PFDC and decode are left out of the deck, because the PFDC's flops
switch on every div2 edge and decode's 176 devices switch only at code
changes; both are in the lock bench). The step is at most 20 ps, because
larger steps moved the INL by up to 0.08 LSB (doc/failures.rst 6.16). The
lock offset of a code is its net charge over one cycle divided by the charge
per LSB, taken from code 31 with the reference one LSB early. inl_lsb is the worst end-point INL over codes and
window ends, and spur_dbc is 20 log10(Kvco V1 / 2 fref) with V1 the 250 MHz
component of vctrl over the measured cycle. The table below gives both
figures with their worst code and window end (extracted pump, other cells
schematic, bench pump in the CI run on a clean clone of commit 2cbe7fb, whose
netlists are those of the run named in section 5 and whose figures are the
same). The ten mismatch samples at tt gave 0.124 to 0.243 LSB.

=================================  ===========  ===========  ===========  ============
Figure                             tt           slow         fast         Limit
=================================  ===========  ===========  ===========  ============
inl_lsb                            0.202        0.258        0.257        at most 0.6
inl_lsb worst code, window end     6, 0.65 V    7, 1.05 V    5, 0.65 V
spur_dbc                           -44.66       -48.12       -43.09       at most -40
spur_dbc worst code, window end    8, 1.05 V    8, 1.05 V    8, 1.05 V
=================================  ===========  ===========  ===========  ============

The first-cut pump (no cascodes, drivers inside the pump, commit f7d1371) gave
0.328 LSB and -57.93 dBc at tt on the schematic in the bench as it was then
(with decode and ten calibration cycles). The plot below gives the end-point
INL against code at both window ends at tt, before and after. Each coarse half
shows the same bow, +0.2 LSB at codes 5 to 7 and 21 to 23, which the cascodes
did not remove; its shape fits a parabola and a cubic in the code, as a
difference between the UP and DN charge per unit of pulse width and a current
that sags over long pulses would give. The pumps' pulses ripple cp on C2, and
C2 at 4.4 pF instead of 3.5 took the INL at tt from 0.284 to 0.218 LSB, with
the peaking held within 1.24 dB (doc/failures.rst 5.17). The output switch units at W=6
instead of W=3 keep the cascodes in saturation at the top of the window at
1.71 V, and the charge that passes while a pump's main and dump switches
conduct together grows with their width, which raised the INL at slow from
0.225 to 0.265 LSB (doc/failures.rst 9.9, 9.10).

.. image:: pump-inl-tt.png

The design deck benches/blocks/position.sp gives the lock offset of codes 0,
5, 8, 11, 16, 21 and 27 from the pumps and PFDs with the filter held at cp.
Its spread over those codes is given below, in LSB (schematic, `make block`
at each corner).

================  ===========================  ===========================
Corner, cp        first-cut pump               cascoded pump, pumpdrv
================  ===========================  ===========================
tt, 0.65 V        0.34                         0.13
tt, 1.05 V        0.28                         0.10
slow, 0.65 V      0.31                         0.16
slow, 1.05 V      0.40                         0.20
fast, 0.65 V      0.36                         0.20
fast, 1.05 V      0.25                         0.14
================  ===========================  ===========================

The table was made before decode loaded its selects on the strobe. With
decode's strobe input the deck gives spreads of 0.12 and 0.14 LSB at tt at
0.65 and 1.05 V (schematic, scripts/run_block.tcl on commit 743aae0). It was
not run again at slow or fast.

After its calibration the pump bench steps from code 31 to 0, and it prints
the extra charge of the four cycles after each coarse step against the last
of them. The table below gives it at tt (extracted pump, bench pump in the
CI run named in section 5, from its printed lines in doc/pump_inl_tt.txt).
Steps 16 to 15 and 0 to 31 are not measured, because the deck's reference
cannot move back across a Phi0 edge (doc/failures.rst 3.5).

=========  =====================  =====================
Step       cp 0.65 V (fC, LSB)    cp 1.05 V (fC, LSB)
=========  =====================  =====================
15 to 16   -13.1, -0.101          -27.0, -0.223
31 to 0    10.1, 0.078            -9.4, -0.077
=========  =====================  =====================

11. Top level
=============

`make top` runs minrot (spice/minrot.spice) with the logic in Icarus through
d_cosim, from power-on until the preset has settled and the logic has begun
counting on its first band word. A run to the end of the first 8.2 us count
window would take 7 to 18 CPU hours, so band search and calibration are shown
by the logic bench and the model. The run starts at full supply with rst_n
low, the filter discharged and a 20 mV offset on the tank (a supply ramp
stopped the simulator, doc/failures.rst 11.1), releases rst_n at 80 ns and
raises start at 120 ns with target_code 21. Its figures at tt are given below
(`make top` on commit 425caf8, schematic with the pump's schematic, 500 ns,
54.1 CPU minutes).

==================================  ==============  =============================================
Figure                              Value           What was seen
==================================  ==============  =============================================
reset released in the logic         105.5 ns        rst_n released at 80 ns, synchronised
                                                    on clk_ref4
vmid, vctrl                         0.850 V, 68 ns  vctrl within 10 mV of the centre preset
clk_ref4, clk_fb4                   62.500,         both clkdiv4 outputs running, clk_fb4 at
                                    62.500 MHz      clk_out / 32
Gray count of clk_fb4               24 steps        one count a step, each clk_fb4 edge counted
band, preset_sel, icp_scale         4, 3, 3         the first band word at the core's pins
sequencer state                     SEARCH_SETTLE   the settle before the first count window
==================================  ==============  =============================================

12. Crossings
=============

Every block's design deck was run at tt and at four crossings of the
specification's ranges: ss at 1.71 V and -40 C with high R and C, ff at
1.71 V and 125 C with low R and C, ss at 1.71 V and 125 C with low R and C,
and ff at 1.89 V and -40 C with high R and C (`make crossings` on commit
364277c, schematic, with the PFDC deck run again on commit c8997af, the
oscillator and start-up decks on commits c622925 and 19eb6ff, and the
presets deck on commit 236ccf1).
doc/crossings.md holds every figure. Its runs read two versions of the
netlists, which differ only in the bias cell, and the five runs on the
first version (clockpath) do not contain that cell. The PFDC deck first
missed its release window at ss_cold and ss_lowrc (1.107 and 1.105 ns),
because its phase sources still followed div2 by the old flop's 100 ps
without the phase buffer, and it passes with 150 ps (doc/failures.rst 9.13).
The figures that the crossings set are given below.

===========================================  ===========  =======================
Figure                                       Limit        tt, worst crossing
===========================================  ===========  =======================
lowest, highest frequency (GHz)              1.95, 2.05   1.817, 2.201; 1.907 (ss_lowrc), 2.086 (ff_highrc)
smallest band overlap (MHz)                  10           38.1; 18.9 (ss_cold)
oscillator bias current (uA)                              96.4; 79.2 (ss_cold) to 110.8
tail share phase margin (deg)                45           109.5; 83.9 (ff_hot)
start-up at band 0 and 7, 1.71 and 1.89 V    every case   every case
UP to DN, 8 and 16 cells, cp 0.45 to 1.25 V  3 percent    0.49; 2.66 (ff_hot)
PFD minimum pulse in the pump deck (ps)                   223; 175 to 288
Phi0 to Phi180 (ps)                          2000 +/- 12  2000 at every run
PFDC release after the arming edge (ns)      0.9 to 1.1   1.013; 0.981 (ff_highrc) to 1.057 (ss_cold)
presets' shift over 1.71 to 1.89 V (mV)      20           13.9; 18.2 (ss_cold)
===========================================  ===========  =======================

The four cases that stood open are closed. Eight of the oscillator's ten
bias units come from a V/R share of the ladder's t115 tap, so its current
no longer follows the beta multiplier's 1/R squared (63 to 157 uA before,
doc/failures.rst 9.1). The pump's output switch units are W=6 instead of
W=3, which leaves the cascodes in saturation at the top of the window at
1.71 V (9.2, 9.10). The pump deck drives the switches with each corner's
own minimum PFD pulse, which it measures in a PFD run of its own (9.7). The
calibration presets are fractions of vdd, and so are the oscillator's
varactor bias levels, so the lock voltage moves with the supply by 6.7
percent and the presets by 5: the presets deck (benches/blocks/presets.sp,
make crossings on commit 236ccf1) finds the frequency at each preset within
18.2 mV of vctrl of its 1.8 V value from 1.71 to 1.89 V, where levels fixed
in volts would leave about 54 mV (9.3). A bandgap-fed ladder, tried first,
fixed the presets in volts and raised the jitter estimate to 3.12 ps at tt
through its white noise (9.11).

13. Open items
==============

Every row of the specification is met. The model takes the pumps' step
record with the pulses on and follows the closed transistor runs within
0.35 dB at every measured tone; with R3 halved and C2 at 0.8 the
transistors' highest tone at slow reads 1.48 dB at 3.5 MHz against the
1.5 dB limit, and the model peaks at 1.23 dB (section 8, doc/failures.rst
8.8). The transistors' peak itself, below 3.5 MHz, and tt and fast on
this filter were not run, and the oscillator half keeps 1.2 to 2.0
degrees of lag at slow that the model does not carry. The presets and the varactor levels
share the supply as their reference; when the oscillator's varactor ladder
moves to a quiet reference (design review L5), the presets must move with
it, and the presets deck shows it if they part (doc/failures.rst 9.3).

CI on commit a8a014f took 91 minutes of wall time and 352 CPU minutes on 8
cores, over the 75 minutes of architecture section 9 (README: a closed run
outside CI shared the machine, and the filter fault runs the model bench,
now about 20 CPU minutes, at every corner), and the lock bench 39.3, 36.9
and 39.6 CPU minutes at tt, slow and fast against its budget of 50; in the CI runs on commits 364277c
and 2c6a21a the same bench took 51.4 and 48.5 at fast, before its search
runs were shortened (doc/failures.rst 6.24). The lock at code
21 now ends within 0.10 LSB of its place at every corner, but its hold wander
at slow rose from 2.1 to 3.9 ps with the phase buffers (limit 12), which was
not looked into. Inside the lock window adjacent bands leave gaps of up to
7.9 MHz at slow (1.8). The top level is shown from full supply with rst_n
low, not from a supply ramp (11.1). Each item is recorded in
doc/failures.rst. The device counts of section 6 are read from the netlists
that `make netlists` builds. The select flops of decode (section 6.1) and
the coarse steps of the pump bench add about 5 and 10 percent to those
benches' CPU time, which has not yet been measured in a CI run.
