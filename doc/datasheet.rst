==============
minrot core
==============

1. Description
==============

minrot_core is the analog loop of minrot: the reference path, the two PFDs
and their controller, the code retiming and decoder, the weighted charge
pumps with their bias, the loop filter, the LC oscillator with its coil, the
clock buffer and the divider. The logic and the two clkdiv4 instances sit
above it. The loop locks with the reference at Phi0 + c x 125 ps for code c.
The measured figures are in the results table of the README, each with the
run that made it.

2. Ports
========

The table below lists the ports of minrot_core (spice/minrot_core.spice).
Logic levels are CMOS.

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

3. Blocks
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
decode     176      2           mirrored thermometer, one OAI21 a select
pumpdrv    32       0           eight two-inverter chains with skewed final
                                stages, so each switch pair makes before it breaks
pump       176      drawn       sixteen cascoded 75 uA cells steered to two
                                pumps, one switch pair a pump and polarity,
                                replica cell (drawn in Magic, section 7)
bias       127      1           beta multiplier, V/R pump reference, replica
                                amplifier, dump buffer, cascode bias, cp average,
                                eight-level preset ladder and buffer
lpf        11       2           1.6 kOhm, 200 pF varactor C1, 3.5 pF, 5 kOhm
=========  =======  ==========  ==================================================

The coil (spice/coil.spice) is a pi model of 2.0 nH with a Q of 8 at 2 GHz
and 27 C. There is no EM solver on this machine, so its values are stated
assumptions.

4. Logic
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

5. Phase-domain model
=====================

The model (model/) is NumPy and SciPy. Its linear part gives the bandwidth,
peaking, phase margin and jitter by source. Its event-driven part steps the two
PFDs with their pairing, the PFDC, the weighted pumps, the exact filter state
and the oscillator phase edge by edge. It runs all 64 one-LSB steps, the four
coarse transitions with the reference moved 100 ps either side from the code
change on (a lasting step, the harder reading), a missing reference
pulse at codes 5 and 21, and the cold start with the logic's band search and
calibration. Bench model measures every parameter from block runs at the same
corner. The table below gives them (model, from the schematics with the pump
extracted from its layout, bench model at each corner in the CI run on commit
c72b6cc). The noise figures are estimates from .noise at bias points over the
oscillator's cycle weighted by its impulse sensitivity, and from .noise of the
pump cells, because ngspice has no periodic noise analysis.

=====================================================  ==============  ==============  ==============
Parameter                                              tt              slow            fast
=====================================================  ==============  ==============  ==============
lock band, lock vctrl (V)                              4, 0.802        6, 0.939        1, 0.977
Kvco at lock (MHz/V)                                   119.9           109.4           115.4
Kvco at 0.65 and 1.05 V (MHz/V)                        111.0, 121.5    111.6, 93.6     83.6, 115.9
vctrl node capacitance (pF)                            1.783           1.210           1.946
Icp at icp_scale 3 (mA)                                1.206           0.951           1.517
UP to DN mismatch (percent)                            +0.0001         -0.004          -0.001
filter R with C1's channel, kit resistor alone (Ohm)   1816, 1600      2203, 1910      1508, 1340
C1 (pF), C2 (pF), R3 (Ohm)                             200.8, 3.57,    186.8, 4.01,    213.4, 3.16,
                                                       4992            5943            4194
PFD minimum pulse (ps)                                 207.0           271.5           161.4
oscillator noise at 1 MHz (dBc/Hz), estimate           -113.0          -109.2          -101.4
edge jitter of reference path and PFDs (fs), estimate  194             252             185
icp_scale set by calibration                           3               5               3
bandwidth (MHz)                                        8.19            8.54            8.25
peaking (dB), phase margin (deg)                       0.97, 55.0      0.95, 54.5      0.86, 57.9
jitter 10 kHz to 100 MHz (ps rms), estimate            0.48            0.56            0.58
of which oscillator, pump (ps rms)                     0.13, 0.46      0.21, 0.51      0.44, 0.38
worst one-LSB step, error left after 0.5 us (ps)       5.53            5.47            5.21
cycle slips over the steps                             0               0               0
=====================================================  ==============  ==============  ==============

.. image:: phase-noise-fast.png

The figure above shows the phase noise by source at the fast corner, which has
the largest jitter (model, with the parameters of bench model at fast in the
CI run on commit 5e54972, an estimate from simulated device noise).

6. PFD controller
=================

The PFDC releases both PFDs 1 ns after the second arming edge that follows a
change of the coarse bit or a rise of enable. The table below gives its timing
(schematic, bench pfdc at each corner in the CI run on commit 5e54972).

=================================================  ==============  ==============  ==============  ==========
Figure                                             tt              slow            fast            Limit
=================================================  ==============  ==============  ==============  ==========
release after the arming edge (ns)                 1.012 to 1.015  0.996 to 0.999  1.015 to 1.017  0.9 to 1.1
reference to release, reference 100 ps early (ns)  0.760           0.777           0.759
wrong pairings over the eight transitions          0               0               0               0
=================================================  ==============  ==============  ==============  ==========

7. Pump
=======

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
DC deck at tt and slow that is not kept in the repository). The cascode gates
vcasp and vcasn come from the bias cell and place each source about 0.1 V
above saturation. The replica and dump amplifiers take cp through a 10 kOhm,
1 pF average (10 ns), which takes the 250 MHz ripple down 16 times and
follows cp within the loop's response (doc/failures.rst 5.14 and 5.16).

7.1 Layout
----------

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
below (`signoff run signoff/pump.toml` in the CI run on commit c72b6cc,
extracted layout).

=====================================  ==========================================
Parameter                              Value
=====================================  ==========================================
size                                   403.0 x 121.8 um (49,395 um2)
extracted wiring capacitance           4,763 fF
devices matched by LVS                 176 and 33 ports, 114 shorted dummies
DRC                                    clean in the kit's KLayout deck and in
                                       Magic's full rules
pump_window, tt / slow / fast          0.694 / 1.774 / 0.405 percent (limit 2.5)
=====================================  ==========================================

pump_window is the worst change of the UP and DN currents over cp 0.65 to
1.05 V with all sixteen cells on pump P (benches/pump_alone.sp, biases made
in the deck from 75 uA references). The loop's benches simulate Magic's
extraction with its fingers merged into one device a group
(scripts/merge_fingers.py, capacitance only, 1,017 wiring capacitors), so a
device drawn as eight fingers costs one model evaluation, not eight.

.. image:: pump-layout.png

7.2 Rotation linearity and spur
-------------------------------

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
component of vctrl over the measured cycle. The figures are given below
(bench pump in the CI run on commit c72b6cc, extracted pump, other cells
schematic). The ten mismatch samples at tt gave 0.222 to 0.305 LSB.

=====================================  ==============  ==============  ==============
Figure                                 tt              slow            fast
=====================================  ==============  ==============  ==============
inl_lsb (worst code, window end)       0.284 (22,      0.241 (8,       0.338 (21,
                                       0.65 V)         1.05 V)         0.65 V)
spur_dbc (worst code, window end)      -57.98 (8,      -62.37 (8,      -55.96 (8,
                                       1.05 V)         1.05 V)         1.05 V)
Kvco at 0.65 and 1.05 V (MHz/V)        111.0, 121.5    111.6, 93.6     83.6, 115.9
CPU minutes                            11.4            10.9            12.7
=====================================  ==============  ==============  ==============

The first-cut pump (no cascodes, drivers inside the pump, commit f7d1371) gave
0.328 LSB and -57.93 dBc at tt on the schematic in the bench as it was then
(with decode and ten calibration cycles). The plot below gives the end-point
INL against code at both window ends at tt, before and after. Each coarse half
shows the same bow, +0.2 LSB at codes 5 to 7 and 21 to 23, which the cascodes
did not remove; its shape fits a parabola and a cubic in the code, as a
difference between the UP and DN charge per unit of pulse width and a current
that sags over long pulses would give (doc/failures.rst 5.17).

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

8. Crossings
============

Every block's design deck was run at tt and at four crossings of the
specification's ranges: ss at 1.71 V and -40 C with high R and C, ff at
1.71 V and 125 C with low R and C, ss at 1.71 V and 125 C with low R and C,
and ff at 1.89 V and -40 C with high R and C (`make crossings`, schematic).
doc/crossings.md holds every figure. Every block works at every crossing. The
lowest and highest frequencies clear their rows by at least 36 MHz, the
smallest band overlap is 18.9 MHz against 10, the PFDC releases 0.9 to 1.1 ns
after its arming edge, and retime gives no torn code. Three cases are open and
listed in signoff/pending: the oscillator tail follows the bias cell's current
(3.7 to 9.1 mA), the pump's UP and DN differ by 3.2 and 4.8 percent at cp
1.25 V when hot at 1.71 V, and the preset levels follow the supply.

9. Open items
=============

With the cascoded, extracted pump and the 10 ns cp average (doc/failures.rst
5.16) the lock run ends +0.42, +0.53 and +0.36 LSB from its code-21 place at
tt, slow and fast (limit 0.6), with 1.21, 0.94 and 3.04 ps of hold wander
(bench lock in the CI run on commit c72b6cc). The pump bench's offset of code
21 accounts for +0.12 to +0.17, +0.03 to +0.08 and +0.19 to +0.24 LSB of that
over the window's ends. Most of the rest at tt is the PFDs' DN rising about 35
ps late on the divider's Phi edges, which rise in 146 ps against the
reference's 35 (PFD design deck, 5.18); with div4's output stages at W=3/6 the
lock bench gave +0.23 LSB at tt in a working copy, which waits for the other
corners and CI. The model and the transistors differ by 23.4, 44.7 and 16.0
percent of a phase step against 20: the transistor loop starts its correction
about 25 ns later than the model and settles without undershoot. After three
recorded attempts (6.10 to 6.12) the row stays printed as unmet. The
closed-loop run costs 39.4, 40.1 and 42.4 CPU minutes against the
specification's 30.

Rotation INL stays within 0.6 LSB at every corner and mismatch sample, but
misses the 0.3 LSB stretch row at fast (0.338). Each coarse half shows the
same bow of about 0.3 LSB peak to peak, a large part of it from the pumps'
pulses rippling cp on C2 (5.17). With C2 at 4.4 pF instead of 3.5 the pump
bench gave 0.218 to 0.257 LSB at the corners and 0.152 to 0.241 over the
samples, and the model's rows and the lock's wander and position rows stayed
met (peaking within 1.24 dB, position within 0.51 LSB; signoff sim of benches
model, pump and lock in a working copy, extracted pump, other cells
schematic); the change waits for CI. The pump bench costs 10.9 to 12.7 CPU
minutes a run against the plan's 3, so its three corners and ten samples take
about 153 CPU minutes against 40 (6.16).

CI takes 395 CPU minutes (CI run on commit c72b6cc, 8 cores). This host runs
ngspice at the same speed per core with two jobs as with six, so a 2-core
machine like it needs about 200 minutes against CI's 120; the lock and pump
benches alone take 289 CPU minutes (README).

On the slow corner's plant the calibration sets Icp x Kvco to 1.083 of
nominal against its 6 percent target, because the slope between the presets
is 5 percent under the slope at the lock point (logic bench, a listed miss,
doc/failures.rst 7.6). The crossings have not been run again on the cascoded
pump and the new bias cell. Each item is recorded in doc/failures.rst. The
device counts above are read from the netlists that `make netlists` builds.
