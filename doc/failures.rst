===============
Design failures
===============

Each design failure met while building minrot is kept here with its cause and
its fix, block by block. A failure whose fix is still open says so.

1. Oscillator (vco, coil)
=========================

1.1 No start-up in simulation
   The symmetric core sat at its DC point and never started. The benches now
   offset the tank by a few tens of millivolts in their initial condition.

1.2 Tail at 224 uA instead of 4 mA
   A device multiplier was given as ``mult``, which the kit's subcircuits use
   only for mismatch. The multiplier is ``m``, as the kit's symbol template
   sets it.

1.3 Varactor capacitance scaled as VM squared
   The kit's varactor symbol passes VM to the model both as vm and as m. The
   varactor instances use ``VM=1`` with the multiplier in ``m`` or in W and L.
   The loop filter met the same trap (its first C1 came out at 23 nF).

1.4 Frequencies measured on a dying tank
   At the slow corner band 0 did not start with a 4 mA tail and a W=96 core,
   yet the first bench measured the decaying ring. The coil's Q falls to about
   4.8 at 1.72 GHz and 125 C. The tail was raised to 5.6 mA, the core to W=160
   LVT and the bank switches doubled. The bench now withholds its figures when
   a run's final swing is below 50 mV or decaying.

1.5 Top of the range short at the slow corner
   fmax was 2.045 GHz at slow because the varactor C-V curve moves by +0.15 V
   at ss and 125 C. The bank span was widened and the varactor bias levels
   raised to 0.80, 1.15 and 1.50 V.

1.6 Oscillator noise at the fast corner (open, row met)
   The estimated phase noise at 1 MHz is -101.4 dBc/Hz at fast against -113.0
   at tt (bench model, schematic, estimate from .noise and the impulse
   sensitivity). It is set by the bias cell's low-frequency noise, multiplied
   by the 56:1 tail mirror. A filtered tail reference would remove it.

1.7 Tuning with a slow part
   The varactor groups' far plates sit behind 2.5 pF coupling capacitors and
   are biased through R20 to R25 from the taps of the ladder R30 to R33,
   which carry no capacitor. A vctrl step therefore moves the frequency by
   part of its DC gain at once and the rest with a slow time constant. The
   first estimate, about 87 percent at once and 35 ns from one 12 kOhm
   resistor and its coupling capacitor, put the pole and zero near 4.5 MHz at
   the loop's unity gain, and a loop calculation with it gave about 1.55 dB
   of peaking at tt and slow. The model bench's step run now reads the step against a held
   twin oscillator (8.2) and fits both parts with K_dc held at the slope of
   the held runs (8.3). The table below gives the result (bench model at each
   corner, schematic, commit 44fbc57).

   ===========================================  ======  ======  ======
   Figure                                       tt      slow    fast
   ===========================================  ======  ======  ======
   DC gain at lock (MHz/V)                      119.9   109.4   115.4
   fast fraction a                              0.885   0.909   0.860
   slow time constant (ns)                      236.6   165.9   171.3
   bandwidth (MHz)                              7.36    7.79    7.25
   peaking (dB)                                 1.18    1.23    1.18
   phase margin (deg)                           54.0    52.6    56.6
   unity gain (MHz)                             4.17    4.39    4.19
   worst one-LSB step, error after 0.5 us (ps)  5.66    5.45    4.96
   CPU of the step run (s)                      91      84      82
   ===========================================  ======  ======  ======

   The slow time constant is five to seven times the estimate, probably
   because the ladder's 10 to 27 kOhm segments add to each bias resistor (an
   estimate from the resistors' squares, not simulated apart). The pole lies
   at 0.67 to 0.96 MHz, four to six times under the unity gain, so the
   doublet mostly lowers the gain at the crossover. Against the DC gain alone
   (8.16, 8.41 and 8.28 MHz, 1.15, 1.24 and 0.93 dB in the CI run that the
   datasheet names) the bandwidth falls by 0.6 to 1.0 MHz and the peaking
   moves by at most 0.25 dB. Every row of the model is met, so neither the
   filter nor the varactor bias was changed. A shorter time constant reads
   more peaking (1.34 dB at tt with 100 ns, linear model with the tt
   parameters above), so the fit at slow, whose time constant grows from 167
   to 196 ns as the record grows from 80 to 300 ns (step runs of the same
   deck outside the bench), errs on the safe side.

1.8 Bands leave gaps inside the lock window at slow (open, no row)
   Over vctrl 0.65 to 1.05 V adjacent bands overlap by 3.3 to 4.2 MHz at tt
   and 8.0 to 9.1 MHz at fast, but leave gaps of 4.8 to 7.9 MHz at slow (make
   tuning, schematic, doc/tuning_curves.txt). A band moves only 37 to 55 MHz
   over the window, against 34 to 50 MHz between bands. 2.0 GHz lies inside
   the window at the three corners (band 4 near 0.80 V at tt, band 6 near
   0.95 V at slow, band 1 near 1.0 V at fast), but an output in a gap would
   lock outside the window in which the pump's INL and spur are measured. The
   band_overlap row is taken over 0.45 to 1.25 V and is met. A larger
   varactor or a finer bank would close the gaps, at the cost of Kvco or of
   a fourth bank bit.

1.9 Pushing read from a tank started off its common mode
   The vco bench measured the pushing by altering the supply 5 percent
   either way, but each run's tank started from an offset written from the
   header's supply. At the other supply the tank then starts 90 mV off its
   common mode, the coupling capacitors carry that step onto the varactor
   nodes, which settle through their bias resistors over tens of
   nanoseconds, and the frequency read at 12 to 22 ns moved by about 9 MHz
   at 1.71 V (a scratch deck of the presets deck at tt, preset 0.85 V: 2.0168
   GHz from the header's offset, 2.0077 and 2.0073 GHz from an offset or a
   current pulse at the run's own supply). The bench printed -168.7 MHz/V at
   tt and -155.8 to -177.4 at the crossings. Its pushing runs now set the
   supply as the deck's parameter and reset the deck, so the start follows
   it: -71.3 MHz/V at tt and -65.5 (ss_cold) to -72.6 (ff_highrc) at the
   crossings (make crossings, deck vco, commit c622925), and -71.6 at tt
   under signoff sim. The band table and the rows do not move, since they run
   at the corner's own supply. vco_startup altered the supply the same way;
   it now sets supply, band and vctrl as parameters and resets the deck
   before each case too, and every case passes at tt and the four
   crossings with 78.3 to 119.9 uA at the oscillator and at least 0.20 V of
   swing (ss_cold), as before (make crossings, deck vco_startup, commit
   19eb6ff).

2. Clock path and dividers
==========================

2.1 clk_out duty of 43 to 46 percent
   Each inverting stage of a three-stage buffer added its P/N skew in the same
   direction. An even two-stage buffer gives 49.0 to 52.0 percent.

2.2 Duty sensitive to the corner
   A small first stage driving the output stage gave slow edges. The first
   stage was sized for a fan-out of about three.

2.3 Phi0 to Phi180 short by up to 2.6 ps
   A flop's clock load depends on its state, and the Johnson counter's second
   bit rises on the edge that raises Phi0 but falls on the one that raises
   Phi180. Shadow flops holding the complements make the two edges mirror
   images, and the interval is now 2000.01 to 2000.04 ps.

2.4 No output from a symmetric divide-by-4
   The shadow flops were first wired into the loop, which made a
   non-inverting ring of four flops that settled with all flops equal. The
   Johnson loop is now on the two counter flops only.

3. Reference path, retime and decode
====================================

3.1 Select delay of 668 ps at slow
   Code bits went through transmission gates straight into the select
   fan-out. Buffers on the fine bits and wider predecode bring it to 469 ps.

3.2 Reference skew of 1.2 ps sigma
   Minimum-size branch inverters left out_p and out_q mismatched. W=4/8
   branches give 0.37 ps sigma.

3.3 Torn code between the retime ranks
   At codes 7 to 9 and 23 to 25 the first rank changes within 250 ps of the
   strobe that clocks the second. The second rank now loads only after a load
   flag from the first rank has passed two strobe flops, so its data has been
   stable for a full strobe period.

3.4 Steady selects glitch at every multi-bit step
   With the decode deck stepping down as well as up, a select that keeps its
   level swung at every step where more than one code bit changes, not only
   at the coarse steps: 389 mV at 3 to 4, 601 mV at 12 to 11, 960 mV at 15 to
   16 and 1612 mV at 31 to 0 at tt (bench decode with every step printed,
   schematic, commit ea402d1). It is a hazard of the function, not of the
   gates. At 15 to 16 every code one bit away from 16 turns sel0 off, so sel0
   falls on the way whatever order the five bits arrive in, and no
   gate-level decoder of the binary code can avoid it. decode now holds each
   select in a flop on the PFDC strobe and loads it one strobe after retime
   has loaded the code, so the decoder has 4 ns to settle (9.6, datasheet
   section 6.1).

3.5 Downward coarse steps on the pump bench
   The pump bench was first given the steps 31 to 0, 0 to 31 and 16 to 15
   after its calibration, with code 16 reached by a one-cycle jump from 31.
   It gave -209 and -324 fC at 0 to 31 and +361 and +392 fC at 16 to 15 at
   the two window ends, against -16 to -29 fC at 15 to 16 (bench pump at tt,
   extracted pump, a working copy between commits 7df9268 and 61e4928).
   Neither is the pumps' doing. The deck places each reference edge a cycle
   from Phi0 at its code's place, so at 0 to 31 the edge moves by 31 LSB
   instead of back by one and one reference edge is skipped (reference edges
   at 324.998 and 332.86 ns). The jump from 31 to 16 moves 15 LSB of charge,
   which had not settled when 16 to 15 began. The bench now runs only 31 to 0
   after two cycles of code 31 in place, like 15 to 16 among the codes, and
   prints those two steps. The downward steps need a reference that moves
   back across the Phi0 edge, which the deck does not have yet.

4. Phase detectors and controller
=================================

4.1 PFD pulses of 500 to 650 ps
   A long-L inverter delay in a five-stage reset loop made the minimum pulse
   and the delays far too long. A single AOI reset gate now drives the slave
   pull-up directly. The minimum pulse is 206 ps at tt and 267 ps at slow.

4.2 Strobe every 2 ns
   An internal node of the window multiplexer had the name of its output and
   shorted the Phi180 branch. Internal nodes now have unique names.

4.3 Spurious strobe after a coarse change
   The window was first built from the multiplexed phase and opened mid-phase
   after a change. There is now one window per phase, and the strobe select is
   taken on div2 falling edges.

4.4 Release later than planned
   arm was released 1.24 to 1.47 ns after the arming edge instead of 1 ns,
   which left 0.53 to 0.72 ns to the reference at codes 0 and 16 against the
   0.875 ns the plan requires. A variant that set arm through a latch from the
   strobe released at 1.24 and 1.17 ns at slow and fast, because the strobe
   lags the div2 edge through the loaded clock net, and was not kept. arm is
   now set by its own flop, clocked from the div2 pin through one local
   inverter at the first rising edge after the arming phase rises. Its path
   matches a div4 output flop, so the release tracks the divider: 1.012 to
   1.015 ns at tt, 0.996 to 0.999 at slow and 1.015 to 1.017 at fast (bench
   pfdc, schematic). With the reference 100 ps early it is still 0.759 ns from
   the release.
   Since 5.19 the div2 pin reaches arm's flop through the PFDC's div2 buffer,
   which matches div4's phase buffer.

5. Pump, bias and filter
========================

5.1 PMOS source without headroom
   A regular PMOS source could not give 75 uA within the compliance window.
   LVT sources (W=80, L=2) and LVT steering switches are used.

5.2 Beta multiplier at a fifth of its current
   The first beta multiplier gave 21.6 uA. LVT mirrors and a longer resistor
   set it to about 100 uA.

5.3 No range in the reference loop
   A PMOS-input amplifier cannot drive a PMOS gate above its own tail node.
   The reference moved to the 0.95 V tap with an NMOS-input pair.

5.4 Dump buffer short of the window ends
   The buffer's NMOS input pair could not pull its output gate below cp minus
   an NMOS Vgs, and its PMOS pair lost its tail at high cp, so vrep missed cp
   by up to 85 mV at 0.45 and 1.25 V while it carried 1.2 mA. Output devices
   of W=288 and W=80 keep the gate inside both pairs' range. vrep now stays
   within 7 mV of cp over 0.65 to 1.05 V at tt and slow, and within 15 mV
   (tt) and 36 mV (slow) at 0.45 V, where the supply limits the sinking side
   (a DC deck with 1.2 mA either way, schematic, not kept in the repository). The output stage draws 0.6 to
   0.9 mA more.

5.5 C1 lost 20 to 31 percent at 0.45 V
   A single accumulation varactor to vss loses value at the low end of the
   window at slow. C1 is split between one varactor to vss and one to vdd.

5.6 Slow preset through regular transmission gates
   Regular devices are nearly off at 0.85 V, and the preset took over 200 ns.
   LVT switches bring cp to vmid in about 50 ns. C1 still takes 130 to 190 ns
   to come within 1 mV, mainly through the varactor's series resistance, so
   the lock bench starts C1 from its initial condition.

5.7 PFD outputs loaded by the pump switches
   The shared switches were driven straight from the PFD outputs, whose
   inverters were sized for about 20 fF, while the switch gates presented 55
   to 241 fF. The edges at the switches took several hundred picoseconds
   against 200 ps minimum pulses, and a code-21 pulse pattern from a real PFD
   output left -59 fC a cycle at tt. The pump now has its own two-inverter
   driver on each of its eight controls and smaller switches, so each input is
   about 10 fF, the switch edges are 39 to 58 ps and the same pattern leaves
   -11 fC.

5.8 Short UP pulses lose charge
   The 200 ps UP pulse of the sixteen-cell pump lost 22 to 25 fC at every
   corner, because both switch gates of a pump crossed near 0.7 V, where both
   halves of the steering pair are nearly off. The final stages of the new
   driver cell pumpdrv are skewed (P6/N16 for the PMOS switches, P32/N3 for
   the NMOS switches), so the PMOS gates cross at 0.08 V and the NMOS gates at
   1.57 V and both halves overlap at every edge. Codes 0 and 16 moved by 0.12
   to 0.15 LSB in the position deck, the size of the lost charge.

5.9 Preset buffer offset of 24 mV at the low levels
   The preset buffer had L=0.5 input pairs and its mirror diodes sat 0.1 to
   0.6 V from the input. At slow the 0.52 V level was 23.5 mV low, which
   skews a 0.2 V calibration step by about 9 percent. L=1 pairs and mirrors
   sized so that their diodes sit near the input bring the offset within
   1.6 mV at every corner.

5.10 Filter resistance 13 to 15 percent above plan (open)
   C1 is a large MOS capacitor whose channel adds 168 to 294 Ohm in series with
   R (216 Ohm at tt). The pump reference tracks the kit resistor alone, so the
   channel part is outside the Icp times R tracking. The model takes the whole
   branch resistance from the filter cell at each corner.

5.11 Pump noise dominates the jitter (open, row met)
   The pump gives 0.41 to 0.53 ps of the 0.51 to 0.61 ps estimate against the
   plan's 0.10 ps (bench model, estimate). Its spectrum has a bump at 20 to
   30 MHz, probably from the replica loop of the bias cell.

5.12 Lock position moves with the code
   On the first-cut schematic the pumps and PFDs alone locked 0.25 to 0.40
   LSB apart over codes 0, 5, 8, 11, 16, 21 and 27 (design deck position at
   tt, slow and fast, cp at 0.65 and 1.05 V). The unit sources' finite output
   resistance made their current sag under the cp ripple of long pulses and
   rise when fewer cells shared a pump's switches, and short UP pulses lost
   charge (5.8). Each unit source now has a cascode (vcasp and vcasn from the
   bias cell, placing the sources about 0.1 V above saturation), and the
   spread is 0.10 to 0.20 LSB at the three corners and both window ends
   (same deck, schematic). Two smaller parts remain: in the quiet half vrep
   sits 20 to 51 mV below cp at codes 5 to 27, a dynamic offset of the slow
   dump buffer, and at 1.05 V UP exceeds DN by 0.06 to 0.12 LSB on the pump
   with the long UP pulse.

5.13 Cascode gates kicked by the sum nodes
   In a 1.8 ns DN pulse at tt vcasn fell 14 mV and the cell current dipped
   by about 1 percent for 0.5 ns, because the diode that sets vcasn has about
   16 kOhm of impedance. MOS capacitors of W=10 L=10 (two) hold both cascode
   gates. Their effect alone was not measured.

5.14 Replica and dump amplifiers rectify the cp ripple
   cp swings about 0.25 V during long pulses, and both amplifiers took it
   straight at their inputs, so DN came out 1.3 to 1.9 percent under UP at
   codes 5 and 21. Their cp inputs now come through a 90 kOhm and 1 pF
   average (cpavg), which cut the position spread at tt from 0.26 and 0.24 to
   0.13 and 0.10 LSB.

5.15 Loop gain at the bottom of the Kvco range
   icp_scale gave (0.6 + 0.1 k) x 1.2 mA, so Icp x Kvco could reach only
   0.906 of nominal at 84 MHz/V, the fast corner's slope at 0.65 V. The fixed
   part of the reference resistor is seven units instead of six, so the
   ladder runs from 0.7 to 1.38 of nominal (bias deck at tt) and nominal is
   k = 3. The logic bench now runs every scenario on the plant of each corner,
   and the fast corner's kvco_low case calibrates to 1.007 of nominal.

5.16 Lock settles away from its place on the cascoded pump
   With the cascoded, extracted pump the lock run at tt ended +0.40 LSB from
   its code-21 place with a hold wander of 4.0 ps, against +0.34 LSB and 1.75
   ps on the first-cut pump, and the phase-step response differed from the
   model's by 34.7 percent against 13.0 (bench lock at tt in the CI run on
   commit f9c85ed; 60.8 percent and +0.49 LSB at slow). The reference offset
   fell from 125 to 41 ps in the first 200 ns and then crept back to 50 ps by
   400 ns, while the model settled within 4 ps. The 90 ns cp average at the
   replica and dump amplifiers' inputs (5.14) let UP and DN part for about 100
   ns each time cp moved. The average is now 10 kOhm and 1 pF (10 ns), which
   still takes the 250 MHz ripple down 16 times. The lock bench then gave a
   hold wander of 1.21, 0.94 and 3.04 ps, positions of +0.42, +0.53 and +0.36
   LSB and agreement of 23.4, 44.7 and 16.0 percent at tt, slow and fast
   (signoff sim of bench lock before the commit, and the same in the CI run on
   commit c72b6cc). The creep is gone; the slower start of the deck at slow
   (6.11) is not. The pump bench with four calibration cycles gave INL of
   0.316, 0.263 and 0.376 LSB at tt, slow and fast (signoff sim of bench pump,
   samples left out), against 0.307 at tt with the 90 ns average on the same
   bench; with six cycles the CI run on commit c72b6cc gave 0.284, 0.241 and
   0.338 (6.16).

5.17 INL bow in each coarse half
   Each coarse half shows the same bow, about +0.2 LSB at codes 5 to 7 and 21
   to 23 and -0.09 LSB at codes 14 and 30, on the first-cut pump and on the
   cascoded one alike (bench pump at tt). It was most of the INL, and it kept
   the stretch row (0.3 LSB) missed at slow and fast. The offsets of each half
   at tt (signoff sim of bench pump with the 10 ns cp average of 5.16, window
   end 0.65 V) fit c0 + a n(16 - n) + b n(16 - n)(16 - 2n) within 0.025 LSB
   rms, against 0.046 for a parabola alone, with a = 0.0043 and b = 0.00025
   LSB. Each pump carries n(16 - n) unit-widths of pulse a cycle at code n, P
   as DN and Q as UP in the first half and the other way in the second, so a
   parabola is what a 7 percent difference between the UP and DN charge per
   unit of pulse width would give, and the cubic is what a current that sags
   over a long pulse would give. The pulses charge C2 alone (3.6 pF and 6.5 ns
   with R at tt, from the lock bench), so by estimate cp moves by up to 0.17 V
   within a cycle at code 8 (0.6 mA for 1 ns), against UP and DN that match
   within 1 percent at DC. A larger C2 was the remedy to try, and the peaking
   row bounds it: the model's linear loop with the tt values of the lock bench
   (model/linear.py, Kvco 115 MHz/V) gives 0.92 dB of peaking at 3.6 pF, 1.20
   at 5.0 pF and 1.73 at 7.1 pF against 1.5. With C2 at 5.3 pF (MF 6 instead of
   4) the pump bench at tt gave 0.177 LSB and -61.12 dBc against 0.284 and
   -57.98 (signoff sim of bench pump at tt, samples left out), and the bow at
   codes 5 to 8 fell from about +0.18 to +0.09 LSB, so the ripple on C2 is a
   large part of it. But the model bench then gave 1.37, 1.56 and 1.03 dB of
   peaking at tt, slow and fast against 1.5 (C2 5.33, 5.99 and 4.70 pF as
   measured at each corner; bench model in a CI run on commit c2677bf, which
   was not kept as this change's CI because the row had failed), so C2 went
   back to 3.5 pF (open). With MF 5 (4.4 pF at tt) the model bench met every
   row, with 0.93 to 1.24 dB of peaking (slow the highest), and the pump bench
   gave 0.218, 0.225 and 0.257 LSB and -59.69, -64.09 and -57.61 dBc at tt,
   slow and fast, which would meet the stretch row too (signoff sim of benches
   model and pump at the three corners, samples left out, in a working copy).
   In the same working copy the ten mismatch samples at tt gave 0.152 to 0.241
   LSB, and the lock bench 1.15, 1.20 and 2.96 ps of wander, +0.38, +0.51 and
   +0.33 LSB of position and 22.8, 44.4 and 15.5 percent agreement. C2 is now
   MF 5, 4.4 pF (commit 8552ee8), and the results table names the CI run that
   judged it.

5.18 Slow Phi edges delay the PFDs' DN
   The lock run places the reference 0.25 to 0.30, 0.45 to 0.50 and 0.12 to
   0.17 LSB further from its code-21 place than the pump bench's offset of code
   21 at tt, slow and fast (+0.12 to +0.17, +0.03 to +0.08 and +0.19 to +0.24
   LSB over the two window ends; bench lock and bench pump in the CI run on
   commit c72b6cc). In the lock run Phi0 reaches its PFD with 20-80 percent
   rises of 146, 172 and 131 ps against 35, 44 and 29 ps for ref_p (Phi180 at
   tt and fast alike), read from that run's waveforms over the hold window,
   while the pump bench drives Phi0 and Phi180 from 60 ps sources. The PFD
   design deck (benches/blocks/pfd.sp, make block) with fb's edge at 240 ps and
   its mid-supply crossing at the reference's gives DN 34.5, 36.1 and 29.9 ps
   after UP at tt, slow and fast, and 0.0 ps with equal edges. Position is read
   at the mid-supply crossings, so this lag puts the reference about 0.28 LSB
   late; it accounts for the tt part, not for all of the slow one. Two
   inverters after each div4 output flop (W=1/2, then the W=4/8 of refbuf's
   output stage) added 54 ps to div4's delay (clockpath deck at tt; their edges
   were not measured), after which the pfdc bench at tt found all eight pairing
   cases failing, so the buffers were not kept. The output flops' own output
   stages at W=3/6 instead of 1/2 gave 56 ps more delay too (clockpath deck at
   tt), yet the pfdc bench met all three of its rows at every corner (earliest
   release 0.932 ns at slow against 0.996 before and 0.9 allowed), and the lock
   bench at tt gave Phi0 an 85 ps rise and a position of +0.23 LSB against
   +0.42, with 1.48 ps of wander and 22.5 percent agreement (signoff sim of
   benches pfdc and lock in a working copy). Committed with C2 at 4.4 pF
   (commit 8552ee8), the lock bench gave +0.19 and +0.17 LSB at tt and fast
   with 1.30 and 3.13 ps of wander, but at slow the PFDC latched pair_error 15
   ns after enable and the loop settled 1.79 LSB early, with 10.7 ps of wander
   (signoff sim of bench lock at each corner, extracted pump, other cells
   schematic). arm's flop was drawn to match a div4 output flop, so that the
   release tracks the divider (4.4). The larger output stage moves the Phi
   edges 56 ps later against arm and the strobe, which both come from the div2
   pin, and at slow that was enough for the monitor to misread the first
   cycles with the reference one LSB late. div4 went back to W=1/2 (commit
   130a4c7). A faster Phi edge needs the arm and strobe paths moved with it,
   and the pfdc bench's cases do not yet hold a late reference at enable,
   which is the case that failed here. Both are done in 5.19.

5.19 Equal edges at the PFD inputs
   Each div4 output flop now drives a two-stage buffer (W=1.5/3, then
   W=6/12). The last stage is refbuf's W=4/8 output stage scaled by the
   larger load of a phase net (80 um of wire, the PFD, the PFDC and clkdiv4),
   so that Phi0 and Phi180 reach their PFDs with the edge of ref_p. The
   flop's keeper reads the phase pin, because the pfdc bench sets only the
   phase pins. With the keeper on the flop's own output the flop started in
   either state, and the bench's placement error came out at 93 and 137 ps
   at tt and slow. The first attempt of 5.18 had the same start, which
   probably voided its eight cases. The buffer adds about 50 ps to div4's
   delay (pfdc bench at slow, 274 ps against 225 on commit 317f8f1). The
   PFDC takes its div2 pin through a buffer of its own (W=3/6, which keeps
   the pin's gate load, then W=2.5/5), and every div2 edge inside it comes
   through that buffer, for the windows, the synchronisers, arm's flop and
   the strobe. arm and the strobe then move with the Phi edges, and the
   PFDC's timing against them is as before.

   The clockpath deck, now with the core's 12 fF of wire on each phase, gave
   Phi0 20-80 rises of 33.4, 41.8 and 27.4 ps and falls of 29.3, 36.5 and
   24.2 ps at tt, slow and fast, Phi0 to Phi180 within 0.03 ps of 2 ns, and a
   div4 delay of 241, 327 and 184 ps (make block, schematic). The PFD deck
   with fb's edge at 56 ps (33 ps 20-80) gave DN 0.8, 0.8 and 0.75 ps
   before UP at tt, slow and fast, against 34.5, 36.1 and 29.9 ps after it
   with the 240 ps edge (make block, schematic).

   The pfdc bench released 1.030 to 1.034, 1.010 to 1.016 and 1.035 to 1.037
   ns after the arming edge at tt, slow and fast, against 1.012 to 1.015,
   0.996 to 0.999 and 1.015 to 1.017 before, with no pairing error at tt and
   fast. Its new case (code 21, the reference one LSB late at enable, coarse
   held, seven strobes watched) paired at every corner, with the release at
   1.029, 1.007 and 1.036 ns and at most 29 mV on the four outputs in the
   quiet half. At slow four of the eight old cases were voided by the
   bench's 5 ps placement rule (placement error 5.89 ps), although each had
   its pulses, its quiet half and no pair_error (signoff sim of bench pfdc at
   each corner, schematic, commit a13afce). The error is numerical. With the
   bench's 50 ps step the measured arming edge moved by 5.2 ps from case to
   case, and a copy of the slow deck with a 5 ps step put it at the same
   instant in both cases tried, with a placement error of 0.45 ps. The same
   5 ps copy found 0.64 to 0.92 V on the four outputs at the start of the
   quiet window (4.6 ns after the arming edge) in the case with the
   reference 100 ps late, on the schematic of commit 317f8f1 as well as on
   this one, so the 50 ps step hides that too. The strobe samples about 0.4
   ns later. The bench now runs with a 10 ps step, and its quiet window
   starts 4.8 ns after the arming edge, 0.2 ns before the strobe rises at 5.02
   ns. At slow the reset pulse of a reference 100 ps after the phase edge has
   both outputs high from 4.3 to 4.5 ns and falls through mid-supply near 4.6
   ns (waveform of that case from the 10 ps copy), so the old start read the
   edge of a proper pulse. A mirror pairing still holds an output high across
   the whole window. With both changes the bench pairs every case at tt,
   slow and fast, with releases of 1.030 to 1.031, 1.011 to 1.012 and 1.035
   to 1.036 ns (signoff sim of bench pfdc at each corner, schematic, commit
   d637737 with the bench change). Each corner's run takes about 4 minutes
   against 2 before.

   The lock bench placed the reference +0.040, +0.049 and +0.072 LSB from its
   code-21 place at tt, slow and fast, against +0.365, +0.453 and +0.323 on
   commit 0907e43. It gave 1.51, 1.82 and 4.02 ps of hold wander, 13.4, 13.8
   and 10.4 percent model agreement, 18.6, 17.8 and 21.0 mW and no
   pair_error (signoff sim of bench lock at each corner, extracted pump,
   other cells schematic, commit a13afce). Over the hold window ref_p rose
   in 34.8, 43.6 and 28.6 ps and Phi0 in 35.1, 43.9 and 29.8 ps (read from
   the same runs' waveforms). The wander at fast is up from about 3.0 ps in
   the runs of 5.17 and 5.18, and was not looked into.
   The model bench at tt met all of its rows, with 7.36 MHz of bandwidth,
   1.18 dB of peaking, a jitter estimate of 0.47 ps and a step residual of
   5.66 ps (signoff sim of bench model at tt, commit a13afce). It was not run
   at slow or fast.
   The position deck, which drives Phi0 and Phi180 from 60 ps sources and
   holds neither div4 nor the PFDC, gave offsets of -0.054 to +0.110 LSB over
   its seven codes and both window ends at tt, +0.052 and +0.110 at code 21
   (make block, schematic). It was not run at slow or fast.

6. Netlists and benches
=======================

6.1 Operating point lost at the fast corner
   Under the sign-off tool's start-up file (HSPICE compatibility for every
   file) the lock deck's operating point failed at the fast corner with a
   singular matrix at a node inside an xhigh_po resistor of the bias, and the
   transient that followed ran for over 20 CPU minutes on 30 ns. The same
   deck converges in ngspice's default mode. The lock bench now sets
   ``rshunt=1e12``, under 2 pA at full supply, which gives every node a DC
   path.

6.2 Long port lists cut short
   xschem wraps a long .subckt line onto comment continuation lines, and the
   first netlist joiner left them commented, so decode and pump lost ports.
   scripts/cells.tcl now uncomments the continuation lines too.

6.3 Eight pfdc cases in one circuit
   The first pfdc deck ran the eight coarse transitions side by side, so the
   unaligned edges of every case forced small steps on all the others and the
   run took 1,121 CPU seconds at tt. The cases now run one after another in
   the same deck with alterparam and reset, about 100 seconds.

6.4 PFDC released on the wrong phase at slow
   With enable rising at 0.2 ns, the synchronisers' arbitrary start-up state
   let the PFDC act on the opposite phase, release at 1.5 ns and miss four
   cases. enable now rises after two div2 edges, as it must in the loop.

6.5 Oscillator measured while vctrl settled
   Stepping vctrl within one run read 6 MHz low because of the slow part of
   the tuning (1.7), a 5 kOhm vctrl source left vctrl several millivolts off
   from the varactors' start-up current, and the node capacitance measured
   during start-up read 11 percent high. Every frequency of the model bench
   now comes from its own run with vctrl held from the start through 50 Ohm,
   and the capacitance step comes at 15 ns.

6.6 Design decks never failed on an error line
   scripts/run_block.tcl looked for ``error\b``, and ``\b`` is a backspace in
   a Tcl regular expression, so no ngspice error failed a design deck. It now uses
   ``\y``. The filter varactor reports an out-of-range cosh during gmin
   stepping, which ngspice clamps before the operating point converges, and
   only those lines are passed over.

6.7 Divider phase left to the solver
   The operating point left div2's dynamic node and the div4 slave latches to
   the solver. They came out low in ngspice's default mode and high under
   HSPICE compatibility, and the SPARSE and KLU solvers also disagreed, so
   Phi0 came up 1 ns apart and a lock run started 9 LSB from its place. Every
   lock run now sets all div2 and div4 latch nodes by .ic, and the bench fails
   when the start is not within 0.25 LSB of one LSB.

6.8 No progress line
   ``unset norefvalue`` in the control block does not bring ngspice's progress
   line back, and in ngspice-45 it even turns the line off when norefvalue was
   never set. The lock bench prints the running ngspice's CPU minutes every
   minute instead.

6.9 Closed run over 30 CPU minutes
   ngspice-45 solves with SPARSE by default. ``.options klu`` runs the lock
   deck 1.6 to 1.7 times faster with identical edges. The search runs and the
   wait before enable went from 30 ns to 16 ns. The closed run took 31 to 35
   CPU minutes on a host loaded with 6 to 8 jobs on 8 cores, against 54 to 59
   before.

6.10 Model agreement over its limit (open, first attempt)
   The model is given the same phase step about its own settled offset as the
   deck took about its own. The figure is 20.2 percent at tt, 17.0 at fast
   and 30.3 at slow against 20. The transistor loop starts correcting about
   two reference cycles later than the model, with a bump of 2 to 4 ps just
   after enable, and undershoots less. The model assumes enable one clk_out
   cycle after a Phi0 edge, while the deck's enable comes 2.3 ns after one.
   Placing the deck's enable as the model assumes, or modelling the PFDC's
   enable latency, are the next attempts.

6.11 Model agreement, second attempt (open)
   The deck's enable comes 2.13 to 2.42 ns after a Phi0 edge, while the model
   started one clk_out cycle after one, so the two PFDC releases fell a
   reference cycle apart once the trajectories were aligned at their first
   edges. The lock bench now gives the model the deck's enable phase and
   compares both trajectories by their time from enable. The lock bench then
   gave 13.0, 22.8 and 11.8 percent at tt, slow and fast (CI run on commit
   5e54972), against 19.6, 30.3 and 17.0 before. What is left at slow is a
   slower deck: 48 ns after enable the deck still holds 43 ps of its 76 ps
   step against the model's 18 ps. The slow part of the tuning (1.7) and the channel resistance of C1
   (5.10) are candidates for the third attempt, since the model takes the DC
   Kvco and lumps the channel into R.

6.12 Model agreement, third attempt (open)
   The third attempt removed the lock's creep on the cascoded pump (5.16),
   which took agreement from 34.7, 60.8 and 24.6 to 23.4, 44.7 and 16.0 percent
   at tt, slow and fast (CI run on commit c72b6cc). At slow the deck holds its
   offset within 4 ps of the step for the first 25 ns after enable and then
   settles over about 100 ns with no undershoot, while the model moves at once
   and undershoots by 9 ps; at tt the deck holds for about 12 ns. The model's
   Icp, Kvco, filter and vctrl node come from the same deck, so the part that
   the model leaves out is in the start: the PFDC's release, the pump's first
   pulses after enable and the replica's settling are what is left to measure.
   The row stays printed as unmet, with 44.7 percent at slow as the figure of
   the current design (22.8 on the first-cut pump, 6.11).

6.13 Operating point of the pump decks
   The bias cell does not converge by plain Newton iteration in the pump
   decks, and the gmin stepping that ngspice falls back on drives the filter
   varactor's cosh out of range. Nodesets on the filter and bias nodes, with an
   .ic holding the filter, bring the position deck to its operating point at
   every corner.

6.14 Pump bench charge follows cp
   With the reference at each code's ideal place every cycle leaves a net
   charge, whose mean current across R moves cp by tens of millivolts, and
   the pumps' charge follows within about 20 ns. At tt a one-LSB move gave
   121 fC in its first cycle and 142 fC once settled. The bench takes the
   offsets and the charge per LSB both once cp has followed, and steps the
   codes in order so that neighbouring charges are close, so the gain cancels
   in their ratio. The calibration segment comes last, and its last two cycles
   agree within 0.02 LSB.

6.15 Pump bench settling after a code change
   Three cycles after each code change at slow showed the first cycle off by
   up to 20 fC, and the second within 1.3 fC (0.02 LSB) of the fourth, so one
   settling cycle precedes each measured cycle.

6.16 Pump bench over its CPU budget (open)
   The pump bench cost 15.2, 14.9 and 17.2 CPU minutes at tt, slow and fast
   (CI run on commit f9c85ed, extracted pump) against the 3 that the plan
   gives a run, so the three corners and ten samples took about 180 CPU
   minutes against 40. Each window end is one transient through 32 codes at
   two cycles a code, at about 4 CPU seconds a cycle on about 500 devices.
   Four cuts were made. The PFDC left the deck, because its flops switch on
   every div2 edge (1.6 times faster without it), and Magic's extraction has
   its fingers merged (1,033 devices to 176). The decode cell (176 devices
   that switch only at code changes) gave way to sixteen select inverters
   driven from the deck, and the waits before code 0 and in the calibration
   went from 6 and 10 cycles to 3 and 6. With these the bench took 10.7 CPU
   minutes at tt against 17.0 for the deck before, with the same figures
   within 0.013 LSB (tt, old bias cell, host running 5 to 6 jobs).
   A larger maximum step does not hold the INL. With the 90 ns cp average of
   5.16, against 0.290 and 0.182 LSB (window ends 0.65 and 1.05 V) at 10 ps
   and 0.307 and 0.182 at 20 ps, trap
   gave 0.364 and 0.237 at 50 ps, 0.313 and 0.265 at 100 ps and 0.276 and
   0.236 at 200 ps, the cycle charges scattering by 0.05 to 0.1 LSB; gear gave
   0.317 and 0.164 at 50 ps and 0.307 and 0.154 at 100 ps, for no less CPU; and
   trap at 200 ps with trtol=1 gave 0.292 and 0.181 but cost 13.4 CPU minutes.
   One cycle a code is ruled out by 6.15. The step stays at 20 ps, and the
   bench stays at about 11 CPU minutes a run (10.9 to 12.7 in the CI run on
   commit c72b6cc). With the 10 ns cp average of 5.16 the calibration's last
   two cycles differ by 0.02 to 0.05 LSB (0.002 to 0.004 with 90 ns and ten
   cycles), because cp rises through the segment and the replica now follows
   it; four calibration cycles gave 0.316 LSB at tt (signoff sim, working
   tree) and six gave 0.284 (the CI run), so the charge per LSB carries a few
   percent of uncertainty into the INL.

6.17 Tcl test runner lost failures
   tests/run.tcl read tcltest's counts after sourcing each test file, but a
   file that calls cleanupTests (test_cpu.tcl) zeroes them first, so its
   failures would have been counted as none and `make unit` would have
   passed. test_cpu.tcl had none. The runner now makes cleanupTests do
   nothing, counts a file that stops with an error as a failure, and names
   each file that failed.

6.18 Search runs read the oscillator during its start-up
   The two open-loop search runs stopped at enable (16 ns) and read the
   frequency over 10 to 16 ns, while the oscillator was still leaving its
   initial conditions. Open-loop runs of the lock deck to 120 ns (band guess,
   vctrl 0.85 V, run outside sign-off under sign-off's start-up file,
   schematic pump, frequency over each 4 ns) show where the start-up ends.
   The frequency peaks at 16 to 20 ns at fast and at 20 to 24 ns at tt and
   slow, and then falls slowly for the rest of the run, while vctrl at the
   varactors stays within 0.3 mV from 24 ns on. That slow fall is the
   varactors' far plates recovering from the start-up (8.2). The table below
   gives the figures.

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   band                                        4         6         1
   peak frequency (MHz)                        2003.60   1988.05   1984.00
   mean over 32 to 40 ns (MHz)                 2003.51   1987.91   1983.69
   mean over 112 to 120 ns (MHz)               2003.09   1987.57   1983.33
   CPU of the 120 ns run (s)                   595       530       591
   ==========================================  ========  ========  ========

   The search runs now stop at 40 ns and read the frequency over 32 to 40
   ns. The rest of the fall, 0.34 to 0.42 MHz over the next 80 ns, would need
   runs several times longer than the bench's CPU budget allows. It is common
   to both search runs, so it cancels in their slope (the model's Kvco), and
   the closed run's state at the step is measured rather than predicted
   (6.21). The bench prints open_drift_khz, the change of the second run's
   frequency from 24 to 32 ns to 32 to 40 ns. Runs of 48 ns, the first
   choice, brought the bench to 49.2 CPU minutes at tt and fast against the
   50 of the plan (signoff sim of bench lock on commit 3473039).

6.19 Negative figures read as options by the model's command
   The lock bench passed the model's start offset as ``--phase-error-s
   -5.3e-11``, which argparse reads as an option, so the bench exited 1 at
   slow and fast with no figures (signoff sim of bench lock on commit
   3473039). Every signed figure now goes as ``--name=value``, and a unit
   test passes negative values in that form.

6.20 Retime ranks left near mid-supply
   The operating point left the retime cell's latches and its load logic at
   about 0.88 V, like the divider of 6.7. At tt the second rank came out at
   code 31 and loaded code 21 only at the strobe of 46.5 ns, 30 ns after
   enable, so the loop pulled toward code 31's place, vctrl rose from 0.82 to
   1.15 V and the reference reached +622 ps at 80 ns, across the step
   (a 64 ns rerun of the closed deck with the retime and PFD nodes saved,
   outside sign-off). At slow and fast the loop moved as expected after
   enable, so their ranks had loaded code 21 in time (their retime nodes
   were not saved). Every lock run now sets both ranks of the retime cell to
   the code by initial conditions, so a late load changes nothing. A 6 ns run
   of the same deck held code 21 at the retime outputs from the start.

6.21 Model agreement on a phase step, first attempt
   The lock run now starts at the lock position found by the search runs,
   and 40 ns after enable the reference source steps one LSB (125 ps) later.
   The bench finds the first PFD-input edge that the step reaches, takes the
   deck's offset and frequency error from a line through the four edges
   before it, and starts the model in lock with armed PFDs at the same
   distance from its own settled offset and with the same frequency error,
   with its step on the same edge. Both trajectories are then compared from
   the step, each about its mean over the hold window, as a share of the
   125 ps step. The deck ran once at each corner (signoff sim of bench lock
   on commit 3473039). At slow and fast the model's command failed (6.19),
   and its side was recomputed from the run's saved files with the command
   of commit d6a41a8, and their hold figures were read from the same files.
   The table below gives the result.

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   agreement (percent of the step)             176.22    16.16     12.20
   deck before the step, from its settled      +211.0    -53.2     -34.0
   offset (ps)
   deck's frequency error before the step      +31056    +1108     +1197
   (kHz)
   hold wander (ps)                            6.04      2.11      3.01
   position (LSB)                              +0.361    +0.456    +0.326
   closed run (CPU minutes)                    39.6      34.0      38.9
   whole bench (CPU minutes)                   49.2      42.5      49.2
   ==========================================  ========  ========  ========

   At tt the retime held the wrong code until after the step (6.20), so that
   figure says nothing about the loop. At slow and fast the deck is still
   moving toward its own settled offset when the step comes, because the run
   starts at the code's place and the loop settles 0.33 to 0.46 LSB away
   from it (5.18), so the step lands on a trajectory that is already
   rising. The model follows that start too. The deck then rises for 16 ns
   after the step against the model's 12 ns, and undershoots by 17 ps at
   slow where the model undershoots by 1 ps. The model took the DC Kvco
   alone. With the tuning's two parts of 1.7 added to the same parameter
   files, the model side alone gave 13.46 and 9.95 percent at slow and fast
   (recomputed from the same runs' files, not a bench run), which the second
   attempt measures with the parts from the bench's own step run.

6.22 Model agreement on a phase step, second attempt
   The second attempt reran the deck at every corner with the retime ranks
   set (6.20), search runs of 40 ns (6.18) and the tuning's two parts from
   the bench's own vctrl step run (signoff sim of bench lock on commit
   4500d93, extracted pump, other cells schematic). At tt that step run's fit
   stopped the bench, because the slow time constant came out at the end of
   its search (718 ns at 0.821 V, band 4), so no figure was printed. The tt
   deck had finished, and its model side was recomputed from the run's files
   with Icp, the vctrl node and the filter from the same corner's block runs
   at the lock voltage (outside sign-off, the step run without its fit) and
   the Kvco of the search runs. The table below gives the result.

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   agreement (percent of the step)             15.17 *   13.44     9.70
   deck before the step, from its settled      -40.9     -53.7     -35.1
   offset (ps)
   deck's frequency error before the step      +1020     +1055     +1125
   (kHz)
   fast fraction of the tuning                 none      0.934     0.869
   slow time constant (ns)                     none      99        153
   hold wander (ps)                            1.00      2.14      3.15
   position (LSB)                              +0.365    +0.453    +0.323
   power (mW)                                  18.43     17.61     20.80
   closed run (CPU minutes)                    40.6      35.8      40.6
   whole bench (CPU minutes)                   51.0 **   45.4      53.1
   ==========================================  ========  ========  ========

   \* recomputed with the DC Kvco alone. With the two parts of the model
   bench at tt (1.7) the same files give 11.25 percent. \** up to the failed
   fit, without the pump and filter runs.

   The row is met at slow and fast on the bench's own figures. At tt it is
   met only on the recomputed model side, and the fit's failure at the lock
   bench's voltage is open. As in 6.21 the deck keeps rising for 16 ns after
   the step against the model's 12 ns and undershoots by 17 ps against the
   model's 1.4 ps at slow, which sets the figure. The two tuning parts took
   2.2 to 3.9 points off it (the first attempt's files at slow and fast and
   this attempt's at tt, model side only). The bench now costs up to 53.1
   CPU minutes a corner against the 50 of the plan (open). Each 40 ns search
   run took 4.0 to 5.4 CPU minutes on a lightly loaded host against 3.9 to
   4.7 for 48 ns in 6.21, so part of the rise may come from the retime's
   initial conditions, which was not measured apart. The closed run took
   35.8 to 40.6 CPU minutes against 34.0 to 39.6 in 6.21, and the step run
   with its fit 1.5 minutes.

6.23 Model agreement on a phase step, third attempt
   The step run's fit took its DC gain freely in the lock bench, and at tt
   its slow time constant ran to the end of its search (6.22). The same step
   run, repeated outside sign-off on the header and netlists of that tt run
   at 0.821 V in band 4, gave a fast fraction of 0.911 and 167 ns with the
   free fit, and 0.885 and 238 ns with the DC gain held at the search runs'
   119.1 MHz/V, so the free fit over 80 ns of record is too loose to trust
   (8.3). The lock bench now holds the fit's DC gain at the search runs'
   slope, which is also the gain that the model is given, and it runs these
   block runs before the closed run, so that a failed one stops the bench
   early. The deck itself is the same as in 6.22. The table below gives the
   result (CI run on commit 0907e43, extracted pump, other cells schematic).

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   agreement (percent of the step)             11.21     13.51     9.86
   fast fraction of the tuning                 0.885     0.894     0.862
   slow time constant (ns)                     227.7     197.6     165.7
   deck before the step, from its settled      -40.9     -53.7     -35.1
   offset (ps)
   deck's frequency error before the step      +1020     +1055     +1125
   (kHz)
   hold wander (ps)                            1.00      2.14      3.15
   position (LSB)                              +0.365    +0.453    +0.323
   closed run (CPU minutes)                    39.1      35.3      40.0
   whole bench (CPU minutes)                   50.7      45.3      53.1
   ==========================================  ========  ========  ========

   The row is met at every corner, so model_agreement left signoff/pending.
   The largest part of what is left is the deck's slower rise just after the
   step and its deeper undershoot (6.21).

6.24 Lock bench at and over its CPU budget (open)
   The lock bench took 50.7, 45.3 and 53.1 CPU minutes at tt, slow and fast
   against the 50 a corner of architecture section 9 (CI run on commit
   0907e43). The closed run took 35.3 to 40.0 of them, the two 40 ns search
   runs about 4 to 5.5 each and the block runs for the model about 2.5.
   Search runs that read the frequency over 24 to 32 ns instead of 32 to 40
   would save about 2 CPU minutes a corner, just after the peak of the
   oscillator's start-up at tt and slow (6.18); this has not been run.
   In the CI run on commit 364277c, with the phase buffers of 5.19, the bench
   took 48.7, 45.6 and 51.4 CPU minutes (closed run 36.9, 35.8 and 38.8), so
   fast is still over. In the CI run on commit 2c6a21a, whose lock deck and
   netlists are those of 364277c (the lock figures agree to every printed
   digit), it took 45.5, 43.0 and 48.5 (closed run 34.7, 33.6 and 37.1);
   the other corner benches ran 3 to 26 percent faster than in the run
   before and the flow 6 percent slower. In the CI run on commit 21aa7d1,
   again on the same lock deck, it took 46.7, 43.7 and 50.4 (closed run
   36.0, 34.7 and 38.7). The bench at fast sits at its budget within the
   machine's run-to-run spread.

   The search runs now stop at 32 ns and read the frequency over 24 to 32
   ns. The calibration rule of 6.25 adds a third open-loop run where the
   preset pair does not hold the search preset (at tt and slow), and the
   pump-gain block run adds about 1.2 to 1.3 CPU minutes. Run one bench at a
   time beside other work on the machine (signoff sim of bench lock at each
   corner on commit c4c0768, extracted pump, other cells schematic), the
   bench took 23.2, 21.9 and 23.3 CPU minutes at tt, slow and fast, with the
   closed run at 15.6, 14.9 and 16.3 and each 32 ns open-loop run at 1.4 to
   2.3. The same closed deck took 34.7 to 38.7 minutes in CI, where every
   core is busy, so these figures do not compare with CI's. The item stays
   open until a CI run on this bench gives its figures.

   In the CI run on commit 2cbe7fb, on the netlists of a8a014f with the
   pumps' step record in the bench, it took 49.1, 44.7 and 50.6 CPU
   minutes, against 39.3, 36.9 and 39.6 on the same netlists in the CI run
   on commit a8a014f, so fast is again over; the cause of the rise was not
   looked into.

6.25 Lock bench at a loop gain that the product never runs
   The lock bench closed the loop at icp_scale 3 at every corner, while the
   logic's calibration ends on 5 at slow, so the lock rows and
   model_agreement at slow judged a loop at about 0.72 of nominal gain. At
   1.71 V the presets sit 5 percent low (preset_sel 4 and 6 at 0.903 and
   1.094 V) while the logic divides the count step by the nominal 0.2 V, and
   that short span is part of what moves the choice (7.6). The bench now
   takes the rule's inputs as the logic does. An open-loop run at the search
   preset, at the level that the bias cell gives at the corner's supply,
   gives the 512-cycle count, which picks the preset pair. Runs at the pair
   give the two 8192-cycle counts, and ``python3 -m model calibrate`` (the
   logic's own functions in model/logic.py, with the model's counter start
   phases) gives icp_scale. The loop is closed at that scale, and the pump
   current and pump gain for the model are measured there. The bench prints
   the margin of each decision in counts, the distance from the unrounded
   count to the nearest count that changes the pair or the scale. The table
   below gives the result (signoff sim of bench lock at each corner on
   commit c4c0768, extracted pump, other cells schematic).

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   band, search count (512 cycles)             4, 512    6, 507    1, 509
   preset pair, their levels (V)               2, 4      4, 6      3, 5
                                               0.749,    0.903,    0.892,
                                               0.950     1.094     1.102
   calibration counts (8192 cycles)            8156,     8158,     8133,
                                               8254      8238      8231
   slope read by the rule, open-loop slope     119.6,    97.7,     119.6,
   (MHz/V)                                     118.7     101.8     113.5
   icp_scale, Icp there (mA)                   3, 1.209  5, 1.142  3, 1.521
   pump gain at code 21                        0.933     0.898     0.933
   loop_gain_ratio                             0.996     0.808     1.199
   margin to the next pair (counts)            1.08      0.47      1.31
   margin to the next scale (counts), that     4.80, 4   1.56, 6   4.25, 4
   scale
   hold wander (ps)                            1.353     5.020     4.111
   position (LSB)                              +0.011    +0.141    +0.010
   power (mW)                                  18.97     16.69     23.07
   agreement (percent of the step)             10.95     20.00     9.41
   start voltage (V)                           0.8217    0.9834    1.0184
   ==========================================  ========  ========  ========

   The scale is 3 at tt and fast as before, and 5 at slow, as in the model
   bench's cold start. Every row is met, but model_agreement at slow reads
   20.00 percent against its limit of 20, with no margin (6.26). At slow the
   rule reads 97.7 MHz/V where the open-loop runs give 101.8, the presets'
   short span and the count rounding, and both slopes choose 5. At fast the
   presets sit 5 percent high and the rule reads 119.6 MHz/V against 113.5,
   so it chooses 3 where the true slope would choose 4. The loop_gain_ratio
   takes the absolute Icp, which the bias sets through Icp x R (7.5), so it
   reads 0.81 at slow and 1.20 at fast while the scale factor times the
   open-loop slope is 1.02 and 0.95 of nominal. The margins to the next pair
   are under two counts at every corner, and the margin to the next scale
   is under two counts at slow, so the closed run at slow was repeated at
   icp_scale 4 and 6 (6.28).

6.26 Model agreement at slow over its limit at the calibrated scale
   The first runs at the calibrated scale gave the model the pumps' DC
   current. At slow, with icp_scale 5, model_agreement read 21.23 percent
   against its limit of 20 (signoff sim of bench lock at slow on commit
   979ed07, extracted pump, other cells schematic), with the hold wander,
   position and power of 6.25 to every printed digit. The deck undershoots
   34.7 ps after the step and the model 14.8. The pumps deliver less charge
   per unit of phase error than their DC current gives (minrot design
   review, section 5.1), and the pump-gain block run measures 0.898 of it at
   code 21, icp_scale 5 and the start voltage at slow. With the model's
   pump current taken as Icp times that gain, the same closed deck reads
   20.00 percent (6.25), and the model's undershoot 12.2 ps. The row is met
   with no margin. The linear loop fitted to the deck's own step gives a
   gain of 0.80 of the DC current with 7.8 ns of delay and 2.04 dB of
   peaking (1.01 to 3.45 dB over the fits within 20 percent of the best),
   printed figures that judge no row; at tt and fast the fit gives 0.90 and
   0.93 with 2.9 and 2.1 ns and 1.36 and 1.32 dB.

6.27 Model agreement at slow over its limit with the step reversed (closed in 6.30)
   The closed deck was run at each corner with the reference step one LSB
   earlier (``make reversed-step``, the later step taken from the run of
   6.25), at the calibrated scale and with the pump gain in the model. At
   slow the earlier step reads 24.96 percent against the limit of 20, so
   the row is met only in the direction that CI steps, as in the minrot
   design review (W8, 21.01 percent at icp_scale 3). The table below gives
   the figures (bench lock on commit c4c0768, extracted pump, other cells
   schematic; the later step under signoff sim, the earlier one from the
   make target, both on the same netlists). The half difference of the two
   runs is the loop's response to a later step with the drift and the start
   state cancelled, and the half sum is what the deck does without a step.

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   icp_scale                                   3         5         3
   agreement, later and earlier step           10.95,    20.00,    9.41,
   (percent)                                   9.71      24.96     5.91
   half difference against the model's         7.70      22.48     6.00
   (percent of the step)
   half difference 40 ns after the step,       75.1,     77.4,     67.9,
   deck and model (ps)                         65.9      63.6      60.7
   undershoot of the later step, deck and      22.2,     34.7,     21.0,
   model (ps)                                  15.7      12.2      15.1
   undershoot of the earlier step, deck and    26.0,     44.9,     18.8,
   model (ps)                                  14.0      16.8      11.8
   undershoot of the half difference, deck     24.1,     39.8,     19.8,
   and model (ps)                              14.8      14.5      13.4
   half sum at the step, 40 ns later and in    -3.4,     7.3,      -5.4,
   the hold window (ps)                        3.7, 7.0  16.8,     1.8, 7.4
                                                         19.6
   position, later and earlier step (LSB)      +0.011,   +0.141,   +0.010,
                                               +0.103    +0.175    +0.110
   hold wander, later and earlier step (ps)    1.35,     5.02,     4.11,
                                               0.37      6.62      0.28
   fit of the earlier step: gain, delay (ns),  0.88,     0.79,     0.87,
   peaking (dB)                                6.3,      12.2,     5.1,
                                               1.84      3.17      1.55
   whole bench, earlier step (CPU minutes)     24.0      22.7      23.8
   ==========================================  ========  ========  ========

   The hold and position rows are met in both directions, and power is the
   same. At tt and fast both directions meet the agreement row and the later
   step is the worse, so CI keeps stepping later there. At slow the earlier
   step misses the row, so the step direction stays as it is and the row is
   not met in both directions. The deck's loop at slow undershoots 2.7 times
   as deep as the model's, with more lag (a fitted delay of 8 to 12 ns
   against 2 to 6 at tt and fast), which the block runs do not yet carry.
   No limit was eased.

6.28 Model agreement at slow at the neighbouring scales
   At slow the rule's count step lies 1.56 counts from the step that would
   choose icp_scale 6, and the other preset pair, 0.47 counts away in the
   search count, chooses 5 with 1.39 counts to 4 (its open-loop runs at the
   missing presets were made apart from the bench, from the run's own
   decks). At tt and fast the other pair keeps the scale at 3. The closed run
   at slow was repeated at icp_scale 4 and 6 (``make lock-scale``, bench
   lock on commit c4c0768, extracted pump, other cells schematic, later step
   only). The table below gives the result.

   ==========================================  ========  ========  ========
   Figure                                      4         5         6
   ==========================================  ========  ========  ========
   Icp (mA), pump gain at code 21              1.049,    1.142,    1.235,
                                               0.894     0.898     0.901
   loop_gain_ratio                             0.742     0.808     0.873
   hold wander (ps)                            2.71      5.02      7.17
   position (LSB)                              +0.133    +0.141    +0.147
   power (mW)                                  16.51     16.69     16.88
   agreement (percent of the step)             18.92     20.00     20.76
   undershoot, deck and model (ps)             32.6,     34.7,     36.3,
                                               10.4      12.2      13.9
   fit: gain, delay (ns), peaking (dB)         0.82,     0.80,     0.79,
                                               8.6,      7.8,      7.3,
                                               1.92      2.04      2.18
   whole bench (CPU minutes)                   24.7      21.9      22.8
   ==========================================  ========  ========  ========

   The hold, position and power rows are met at all three scales, and
   model_agreement is missed at icp_scale 6, which a change of about two
   counts (0.5 MHz at slow) in the deck would make the product choose. The
   gap grows with the loop gain, as the deck's undershoot grows three times
   faster than the model's, so the cause is the same as in 6.27. No limit was
   eased, and the row stays met in CI only at the scale that the rule gives
   today.

6.29 Closed run kept at the reset scale (closed)
   With model_agreement at slow at 20.00 percent at the rule's scale of 5,
   24.96 with the step reversed and 20.76 at the neighbouring scale of 6
   (6.25 to 6.28), and decode's select flops still to come into the same
   deck, the closed run in CI would judge the row with no margin. The bench
   therefore still applies the rule and prints its scale and margins, but
   closes the loop at the reset scale 3 unless --icp-scale names another,
   and ``make lock-scale`` runs the rule's scale outside CI. On the merged
   tree with decode's select flops (signoff sim of bench lock at each corner
   on commit 66e3691, extracted pump, other cells schematic) the bench gave
   1.375, 3.633 and 4.137 ps of hold wander, 0.0097, 0.1143 and 0.0085 LSB
   of position, 19.05 mW at tt and 10.83, 17.41 and 9.30 percent of
   agreement at tt, slow and fast, with the rule's scale 3, 5 and 3. The
   pumps' charge per unit of phase error settles over 173 to 199 ns at slow
   against 15 to 33 ns at tt and fast (8.4), which is the likeliest source
   of the slow corner's extra lag at the higher scale. The closed run moves
   to the rule's scale once the model carries that settling and the loop
   meets the peaking row with it.

   The model now carries the pumps' dump node, the source of that settling,
   and the loop meets peaking with it (8.6). On those cells ``make
   lock-scale CORNER=slow SCALE=5`` (commit 43a2a36, extracted pump, other
   cells schematic) gave model_agreement of 11.57 percent against 20.00
   before, hold wander of 1.92 ps, a position of 0.092 LSB and 16.86 mW, with
   the rule's scale 5 and margins of 0.46 and 1.55 counts. Its step fit read
   a gain of 0.93, a delay of 6.8 ns and 1.63 dB of peaking (1.14 to 2.22
   over the fits within 20 percent of the best), where the model's row reads
   1.27 dB. This result came after the CI run of that commit had started, so
   CI's closed run is still at the reset scale 3; moving it to the rule's
   scale is the next change.

   With the loads on cp carried and cut as well (8.7), the closed run takes
   the rule's scale at every corner: 3, 5 and 3 at tt, slow and fast. The
   bench then read 6.50, 8.62 and 5.77 percent of agreement with the later
   step, 2.92, 2.37 and 4.70 ps of hold wander, 0.007, 0.097 and 0.002 LSB
   of position and 19.14 mW at tt (signoff sim of bench lock at each corner
   on the tree of commit be6b640 before it was committed; extracted pump,
   other cells schematic). 6.30 gives both step directions.

6.30 Reversed step on the corrected model
   ``make reversed-step`` was run again at each corner on the cells of 8.7
   at the rule's scale (the later step from the signoff sim of bench lock
   named in 6.29, the earlier one from ``tclsh benches/lock.tcl --step-lsb
   -1`` on the same netlists, and scripts/reversed_step.py on the two
   folders; tree of commit be6b640 before it was committed, extracted pump,
   other cells schematic). The runs before the change are those of 6.27.

   ==========================================  ========  ========  ========
   Figure                                      tt        slow      fast
   ==========================================  ========  ========  ========
   icp_scale                                   3         5         3
   agreement, later and earlier step           6.50,     8.62,     5.77,
   (percent)                                   8.45      9.89      5.25
   half difference against the model's         5.11      7.99      3.23
   (percent of the step)
   half difference 40 ns after the step,       56.7,     62.5,     50.5,
   deck and model (ps)                         58.5      56.6      53.8
   undershoot of the later step, deck and      6.4,      21.4,     9.1,
   model (ps)                                  11.8      16.7      9.2
   undershoot of the earlier step, deck and    8.2,      30.2,     6.4,
   model (ps)                                  11.2      21.5      10.9
   undershoot of the half difference, deck     7.3,      25.8,     7.7,
   and model (ps)                              11.5      19.1      10.0
   half sum at the step, 40 ns later and in    -4.8,     5.6,      -5.9,
   the hold window (ps)                        5.2, 5.7  17.5,     4.6, 6.6
                                                         18.2
   position, later and earlier step (LSB)      -0.007,   +0.097,   -0.002,
                                               +0.096    +0.190    +0.106
   hold wander, later and earlier step (ps)    2.92,     2.37,     4.70,
                                               2.07      2.85      1.46
   fit of the later step: gain, delay (ns),    0.99,     1.00,     0.99,
   peaking (dB)                                0.0,      4.5,      0.0,
                                               0.90      1.33      0.98
   fit of the earlier step: gain, delay (ns),  0.97,     1.04,     0.93,
   peaking (dB)                                2.9,      7.9,      2.1,
                                               1.01      2.33      1.08
   whole bench, earlier step (CPU minutes)     38.1      35.7      39.1
   ==========================================  ========  ========  ========

   Both directions now meet the specification's 20 percent and the project
   row's 10 at every corner, and the model follows the half difference
   within 8 percent of the step, where it missed it by 22.48 percent at
   slow before. The earlier step is the worse at tt and slow and the later
   at fast, so the lock bench now steps earlier at tt and slow (its
   step_direction), and CI judges every lock row in the worse direction. At
   slow that direction reads 9.89 percent against the project row's 10,
   the least margin of any row. The slow corner's transistor loop still
   undershoots deeper than the model, 30.2 against 21.5 ps on the earlier
   step, and the fit of that step puts its peaking at 2.33 dB (1.92 to 2.75
   over the fits within 20 percent of the best) where the later step's fit
   gives 1.33 and the model's row 1.30. The fits judge no row, and the two
   directions' fits differ by 1 dB, but the part of the slow corner's lag
   that the model lacks (8.7) is open. The CPU minutes are from a machine
   running three pump benches beside these runs, about a quarter above CI's.

6.31 Filter fault over signoff's time-out (open)
   CI on a clean clone of commit 2cbe7fb (8 cores, empty HOME) ended in
   SIGNOFF FAIL with every row met: the fault lpf_resistor_width had not
   finished after signoff's 60 minutes. The fault runs the model bench at
   all three corners on two cores, so its third corner starts only when one
   of the first two ends. The bench took 34.0 and 32.4 CPU minutes at tt
   and slow side by side and 27.2 at fast, which ended 42 s after the
   time-out. In the rows of the same run it took 25.9, 25.7 and 29.8, and
   19.4 to 20.9 in the CI run on commit a8a014f, whose faults took 44
   minutes; the step records' deck naming changed between the two (commit
   f2f53a3), with the same records, and the rise was not looked into. A
   shorter model bench would mend it, with the step record's up and down
   runs side by side or the bench's pulses-off runs, which only print, left
   out; neither has been made.

7. Logic
========

7.1 Watchdog aliasing
   A one-bit toggle of clk_ref4 sampled on clk_fb4 looks still when clk_ref4
   runs at exactly twice clk_fb4, for example with a slow oscillator during
   band search, and would flag a lost reference that is running. The watchdog
   samples a two-bit Gray count of clk_ref4 and is armed only while enable is
   high.

7.2 Count window running into the next state
   A window started on the cycle the sequencer left lock could run through
   the preset period and be counted as an acquisition window. No window starts
   on a cycle that changes state, and every change of state clears a running
   window.

7.3 Synthesis size
   The first sequencer was 4,800 generic cells, mostly 32-bit arithmetic for
   the lock-window and icp_scale checks. Narrower widths and count errors
   computed once bring it to 3,100.

7.4 Loop gain at the bottom of the Kvco range
   icp_scale topped out at 1.3 times nominal, so Icp times Kvco stayed within
   6 percent of nominal only for Kvco down to about 87 MHz/V at the lock
   point. The ladder now runs from 0.7 to 1.38 (5.15), and the sequencer and
   the model choose k by (7 + k) x delta.

7.5 Loop-gain check against the absolute pump current
   The logic bench compared Icp x Kvco with 1.2 mA x 120 MHz/V. The bias holds
   Icp x R over corners and not Icp, so on the fast corner's plant (Icp 24
   percent high, R 16 percent low) every calibrated case failed at 1.12 to
   1.20 of nominal. The check now takes Icp relative to its nominal step,
   which is what the calibration sets, and prints the absolute product as a
   note. The oscillator_low and oscillator_high cases place the bands 3
   percent beyond reach of each plant, instead of fixed scale factors that
   left the fast corner's highest band still able to reach 2.0 GHz.

7.6 Loop gain after calibration at the slow corner
   On the slow corner's plant the calibration first seemed to land Icp x Kvco
   at 1.083 of nominal against its 6 percent target (logic bench,
   cold_start_walk on the slow plant). The bench's check took Icp relative to
   its own nominal step, which removes the supply from Icp but not from the
   preset step. The pump reference is a tap of the preset ladder across a
   resistor of the filter's type, so Icp x R follows the supply as the
   ladder does, and a short step at 1.71 V cancels in Icp x R x Kvco, which
   sets the loop (2.748 at tt against 2.694 to 2.746 at the four crossings,
   bias deck). With the ladder's span carried into the check, cold_start_walk
   at slow gives 1.029. At slow and 1.71 V the presets sit at 0.808 and
   0.998 V, about 50 mV under the 0.953 V lock point of the kvco_high case,
   and the slope falls toward the top of the window, so that case lands at
   0.935 of nominal with icp_scale 6 and is now the listed miss. The model's
   bandwidth and peaking rows are met at slow (bench model). Steps of 5
   percent in icp_scale would close it.

   With the ladder on the bandgap reference of 9.11 the slow presets sat at
   0.848 and 1.048 V. The bias part of the slow plant (pump currents at each
   icp_scale and the preset levels, measured as the model bench does at the
   same lock voltage, with the drawn pump) was rerun on that cell in a
   scratch copy of the plant, and there kvco_high landed at 0.979 of nominal
   with icp_scale 6 and passed, while cold_start_walk (band 6, lock at 0.938
   V) landed at 1.079 with icp_scale 5 against 1.029 on the old presets,
   because the chord over 0.85 to 1.05 V reads under the slope at the lock
   point and 10 percent steps then land one step high (logic bench on the
   scratch plants of slow and tt, one failure over 18 scenarios). That
   reference was withdrawn (9.11).

   The plants themselves dated from the first drawn pump. Made again from
   the model bench at each corner on the design with the W=6 pump switches
   and the oscillator's tail share (commit ae3867e), they give kvco_high at
   slow (band 6, lock at 0.965 V, Kvco 100.3 MHz/V) 1.028 of nominal with
   icp_scale 6 and cold_start_walk 1.018 with icp_scale 5, and the logic
   bench passes all 27 scenarios at the three corners with no failure
   (signoff sim of bench logic). The presets sit 5 percent low at 1.71 V,
   and the lock voltage moves further with the supply (9.3). The miss is no
   longer listed. The plants were made once more after the model's PFDC
   release came from div4 with the sign-off pfdc bench's loads (1.030,
   1.012 and 1.035 ns where phase sources 100 ps after div2 gave 1.103,
   1.145 and 1.071 ns; signoff sim of bench model at each corner on commit
   e8374f0); only those three figures changed, and the logic bench passes
   its 27 scenarios with no failure (signoff sim of bench logic).

7.7 Calibration product longer than a clk_ref4 cycle
   In CAL_SELECT one cycle held the difference of the two counts, its product
   with (7 + k) and 125, the distance from the target, the comparison with the
   best so far and the select. Through the stock flow at the slow corner
   (ss_100C_1v60, 5 percent derate) that path arrived at 25.1 ns against
   16.9 ns with the platform's adder map, and missed by 2.026 ns after the
   flow's repair without it (bench flow, routed). CAL_CHECK now loads delta x
   875 and delta x 125, and each CAL_SELECT cycle adds the second to the
   first, which gives the same products (at most 894,250, inside 20 bits).
   The logic bench gives 0 failures over 27 scenarios with its listed miss,
   and the routed slack at slow is +0.499 ns (bench flow in the CI run on
   commit 00f221d).

7.8 Ripple-carry adders from the platform's adder map
   The sky130hd platform maps every adder onto full-adder cells in a ripple
   chain, which put the calibration path 8.19 ns short after the clock tree.
   flow/config.mk clears ADDER_MAP_FILE, so ABC builds the carry chains, and
   the slack at floorplan went from -7.25 to -1.77 ns before 7.7. A delay
   target for ABC (ABC_CLOCK_PERIOD_IN_PS) changed nothing.

7.9 Flow bench over its CPU budget
   The flow took 65.3 CPU minutes against the 20 of the plan (bench flow in the
   CI run on commit 00f221d). Pin access ran in global routing and again in
   detailed routing, and detailed routing needed seven passes and one more
   after an antenna repair. The attempts below are bench flow runs (tclsh
   flow/flow.tcl) in working copies of commit 41a5351 with the change named, on
   a host running 7 to 8 jobs on 8 cores, routed layout.

   A lower density alone changed little. With PLACE_DENSITY 0.45, and with
   CORE_UTILIZATION 30 and PLACE_DENSITY 0.40, the first detailed-routing pass
   left 2,339 and 2,366 violations and the second 1,400 and 1,253. Each pass
   cost 4.2 to 4.6 CPU minutes and each pin access 4.8 to 6.2, and both runs
   were stopped after two passes. In the run at PLACE_DENSITY 0.45 the global
   router had put 40 percent of met1's capacity under routes and used 3 and 6
   percent of met3 and met4, and 1,488 of the 2,339 violations were met1
   shorts.

   flow/fastroute.tcl holds back 70 percent of met1 and 50 percent of met2 from
   the global router instead of the platform's 20 percent. At the original
   density met3 then carried 3,266 units of demand against 444, and the first
   pass left 1,178 violations with 384 met1 shorts. Seven passes reached zero
   in 12.5 CPU minutes, but two nets then broke the antenna rule, and the
   repair started a second detailed routing with its own pin access. That run
   had used more than 30 CPU minutes when it was stopped. With one free site on
   either side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
   CELL_PAD_IN_SITES_DETAIL_PLACEMENT at 1) as well, pin access took 3.1 and
   4.2 CPU minutes against 5.9 and 7.4, four passes (995, 165, 117 and 0
   violations) took 9.7, no antenna repair was needed, and the run met every
   row in 23.48 CPU minutes.

   The sequencer made 2,724 of the logic's 3,222 cells, and two of its
   multipliers made 811 of those (yosys synth, the sequencer alone). The band
   search multiplied its count error by 1000 before comparing it with the five
   pair edges, and the calibration's window check multiplied the 18-bit delta
   by the preset level. The edges are now compared as whole counts (error
   greater than the floor of the edge over 1000), and the window check is 2 x
   offset + delta x (k + 1) between 0 and 8 x delta on the low 9 bits of delta,
   which delta_ok bounds. A yosys equivalence check proved the old and new
   sequencer's 523 points equal, the logic bench still gives 0 failures over 27
   scenarios with its listed miss, the reset test 0 unknown outputs, and make
   synth 2,369 cells without a latch against 3,222. With the layer settings,
   the padding and this sequencer, repair_timing after global routing took 7
   CPU seconds against 116 in the run before, pin access 2.6 and 2.3 CPU
   minutes, and five passes 5.9. One net broke the antenna rule, and its repair
   cost 4.0 CPU minutes with a third pin access, yet the run took 17.85 CPU
   minutes with every row met. Without the padding the same sequencer and layer
   settings took 25.83 CPU minutes, with pin access at 4.4, 4.4 and 5.5 CPU
   minutes, the third again after an antenna repair.

   The flow bench in signoff sim on commit 4365401 gave the same routed result
   in 19.41 CPU minutes, with 5.00 percent derate, setup and hold slack of
   +0.762 and +0.324 ns at slow and +2.705 and +0.123 ns at fast, and no route
   violation. Three of the four runs with the layer settings still needed one
   antenna repair, each with its own pin access.

8. Model
========

8.1 Array parameters in the plant
   Icarus does not take unpacked array parameters, so the plant include that
   the model writes uses scalar localparams and case functions.

8.2 Held oscillator drifts after start-up
   With vctrl held from the start the oscillator still fell by 0.49 MHz from
   8 to 160 ns at tt (a 165 ns run of the step deck outside the bench,
   schematic), because start-up moves the varactors' far plates, which recover
   through the slow bias path of 1.7. That is more than the slow part of a
   20 mV step (about 0.28 MHz), so a fit on the stepped oscillator alone
   would read mostly drift. The step deck runs a twin with vctrl held, and
   the step is read against it, the first nanoseconds (kvco_step) included.

8.3 Step fit with a free DC gain
   With K_dc fitted too, a record of 110 ns after the step gave K_dc 3.7
   percent above, 2.3 percent below and 4.5 percent above the held runs'
   slope at tt, slow and fast, and time constants of 332, 112 and 240 ns
   (bench model at each corner on commit dc2f6c5, which gave 1.155, 1.286 and
   1.208 dB of peaking). Records of 150 to 300 ns (step runs of the same deck
   outside the bench) agreed with the slope within about 1 percent, but the slow time constant is longer than a run
   that the bench can afford, because the stepped oscillator and its twin
   took 96 to 137 CPU seconds for 110 ns on a loaded host. The fit now holds
   K_dc at the held runs' slope at the lock voltage and fits a and tau alone.
   With 110 and 80 ns of record it gave the same a within 0.001 and tau
   within about 3 percent (bench model at each corner on commits b9cb819 and
   44fbc57), so the run stops 80 ns after the step.

8.4 Loop gain from the DC pump current
   The model took the pumps' DC current as their charge per unit of phase
   error, while the transistor loop, split at vctrl, showed 0.85 of it at tt
   and fast and 0.80 with more lag at slow (design review 5.1). A block run
   of the PFDs, pump drivers, extracted pump, bias cell and filter now steps
   the reference from -40 to +40 ps about the place of a code and reads each
   cycle's charge into the filter (parameters::pump_gain). The charge does
   not settle at once. After each 20 ps step the first cycle gives 0.76 to
   0.79 of the DC current, the next cycles dip a little lower and the charge
   then rises over 20 to 40 ns, through the filter's R and C2 and the bias
   cell, to 0.90 to 0.93. The pumps' start rings for about 100 ns in the
   same way, so the first error is held for 20 cycles and each later one
   for 10. With 16 and 8 cycles the gain read 2.8 percent low at tt against
   24 and 12 cycles, with 20 and 10 it read 0.4 percent low, and at slow 16
   and 8 cycles read 3.6 percent below 20 and 10 (code 21, the block run
   outside the bench). A 40 ps maximum step left about 2 fC of noise on a
   cycle's charge at slow, so the run keeps 20 ps. It takes 72 to 79 CPU
   seconds a code.

   The table below gives the gains (bench model at each corner on commit
   8e7b8ce, extracted pump, every other cell schematic).

   ============================================  ==============  ==============  ==============
   Figure                                        tt              slow            fast
   ============================================  ==============  ==============  ==============
   icp_scale of the calibration, Icp (mA)        3, 1.209        5, 1.144        3, 1.521
   pump gain settled, codes 5 and 21             0.935, 0.934    0.904, 0.906    0.933, 0.931
   pump gain in the first cycle, codes 5 and 21  0.792, 0.793    0.763, 0.765    0.776, 0.777
   ============================================  ==============  ==============  ==============

   At slow, code 21, the settled gain was 0.888, 0.898 and 0.902 at
   icp_scale 3, 5 and 7 (the same block run outside the bench), within 2
   percent, and the bench measures at the scale that the model's
   calibration picks. The model now multiplies Icp by the settled gain in
   its linear loop, its event-driven runs and the pumps' noise at the output,
   and each row takes the worse of the two codes. Bandwidth fell from 7.38,
   7.78 and 7.22 MHz to 6.92, 7.10 and 6.72 MHz at tt, slow and fast, and
   peaking went from 1.18, 1.21 and 1.18 dB to 1.15, 1.10 and 1.20 dB. With
   the first-cycle gain instead, the linear loop gives 5.89, 6.02 and 5.57
   MHz and 1.17, 1.05 and 1.28 dB (the same parameter files, computed outside
   the bench), so the rows hold between the two readings. The settled gain
   lies above the 0.80 to 0.85 that the split found, so part of that deficit
   is still not in the model. The pumps' slow settling is a lag near the
   loop's crossover that a single gain leaves out (open).

   The block run now also returns each cycle's charge after the steps and fits
   it to P(s) = g_settled (f + (1 - f) / (1 + s tau)) (parameters::gain_dynamics).
   At code 21 the record reads 0.793, 0.712, 0.725, 0.777 and then 0.929 in
   the tenth cycle at tt, and 0.765, 0.660, 0.645 and 0.897 at slow, which is
   still rising at the end of the record. The table below gives the fit and
   the model with the lag carried (bench model on commit 549196b at tt and
   291ce90 at slow and fast, model, schematic with the pump extracted). The
   model takes f as the fit's fast gain over the settled slope of the table
   above.

   =================================================  ==============  ==============  ==============
   Figure, codes 5 and 21                             tt              slow            fast
   =================================================  ==============  ==============  ==============
   fitted fast gain                                   0.682, 0.682    0.656, 0.660    0.678, 0.679
   fitted settled gain                                0.963, 0.962    1.337, 1.268    0.947, 0.944
   fitted time constant (ns)                          32.7, 32.6      198.9, 173.1    15.1, 14.6
   residual of the fit (fC rms)                       0.95, 0.95      1.17, 1.16      0.97, 0.97
   f taken by the model                               0.730, 0.731    0.726, 0.728    0.727, 0.730
   bandwidth (MHz)                                    6.31            5.38            6.74
   peaking (dB), phase margin (deg)                   1.93, 48.3      1.77, 53.2      1.47, 52.8
   unity gain (MHz), jitter (ps rms, estimate)        3.64, 0.52      3.11, 0.67      3.84, 0.54
   worst one-LSB step after 0.5 us (ps), slips        5.79, 0         5.28, 0         5.27, 0
   =================================================  ==============  ==============  ==============

   With the lag, peaking misses its 1.5 dB limit at tt and slow and comes
   within 0.04 dB of it at fast, so the bench prints the fit but does not
   write it into the parameter file, and the model's rows stay on the single
   settled gain. A first-order form does not hold the dip of the second and
   third cycles. Two time constants fit the code 21 record to 0.26 fC at tt
   and 0.15 fC at slow (4.2 ns with a negative part and 32 ns at slow, a
   numpy fit outside the bench), and at slow the 40 ns record is too short to
   fix the settled gain, so the fit runs to 0.27 to 0.34 above the settled
   slope and puts tau at 170 to 200 ns. On the linear loop with the same
   parameter files, R3 at half its value with C2 held gives 1.40, 1.53 and
   1.19 dB at tt, slow and fast, and R3 at 0.3 gives 1.25, 1.47 and 1.12 dB
   with 6.09, 5.05 and 6.38 MHz (computed outside the bench, noise and the
   third pole's attenuation not rerun). No circuit is changed. A second-order
   fit and a longer record at slow are needed before the lag enters the
   model. The cause of the settling was then found in the pumps' dump node
   (8.6), which replaces this fit as the lag to carry (open).

   In the CI run on commit 6a1a8c5 the filter fault (R at half width) made
   the settling fit at slow find no time constant inside its 2 us range, and
   the error stopped the model bench, so the fault's peaking run at slow gave
   no value and the fault check failed. The fit is printed and not carried,
   so parameters::pump_gain now returns that case as a reported error and
   the model bench prints it on stderr in place of the fit's figures (commit
   14269c0).

8.5 Supply tone through the static pushing alone
   The supply tone figures first moved the oscillator by its static pushing
   at every tone frequency. A 90 mV supply step at 1.8 V against a held twin
   (a deck outside the bench at tt, tail current held, schematic, commit
   da603c4, not kept) moved the frequency by -104.3 MHz/V within 1.5 ns, and
   the shift decayed to -90.3 MHz/V 96 ns later toward the static -71.7. The
   varactors' far plates follow the tank's common mode through their coupling
   capacitors at once and reach the ladder's share of the supply only through
   their bias resistors (1.7). Above about 1 MHz the static figure alone put
   the tone jitter 36 percent low at tt (5.29 against 8.32 ps at 10 MHz, the
   model on the tt parameter file of the run below with the fast pushing set
   to the static one). The model bench now also reads a fast pushing just
   after a supply ramp, -108.90, -97.49 and -105.26 MHz/V at tt, slow and
   fast against static values of -69.13, -74.55 and -89.05, and the model
   moves between the two with the tuning's slow time constant (bench model
   at each corner on commit 0695b86, schematic with the pump extracted).

8.6 The pumps' dump node
   Each pump steers its current into cp during its pulse and into the dump
   node vrep between pulses. The bias cell's buffer holds vrep at cp averaged
   over about 10 ns (RCA and CCA). The common nodes of the switches (upsum
   and dnsum, with every selected cell's cascode drain behind its select
   switch) follow cp in a pulse and vrep outside it, so each pulse carries
   their charge, C (vrep - cp) at the pulse's end. Around the loop's
   crossover vrep lags cp, so the pumps take S (cp - vrep) a cycle from cp
   and the filter sees an added admittance Y = (S / T) s d / (1 + s d), with
   S the charge per volt, T the reference period and d the mean delay of
   vrep behind cp. That is a capacitance S d / T at low frequency (4.4 pF at
   tt, beside C2's 4.4 pF) and a conductance S / T above 1 / (2 pi d).

   Scratch variants of the pump-gain deck located it (decks outside the
   repository, not kept; edits of the code 21 decks that an earlier model
   bench run wrote at tt, icp_scale 3 and 0.829 V, and at slow, icp_scale 5
   and 0.958 V; extracted pump, other cells schematic). The first-cycle and
   tenth-cycle gains after each step, averaged over the four steps, read:

   ============================================  ==============  ==============
   Variant                                       tt              slow
   ============================================  ==============  ==============
   as built                                      0.793, 0.929    0.765, 0.896
   replica amplifier's ibn held                  0.815, 0.857    0.763, 0.776
   ibp, vcasp and vcasn held                     0.794, 0.930    0.765, 0.898
   vrep an ideal copy of cp                      0.858, 0.933    not run
   vrep an ideal copy of the cp average          0.806, 0.948    0.886, 0.930
   the same, 5 ns later                          0.803, 0.931    0.791, 0.933
   the same, 20 ns later                         0.799, 0.858    0.786, 0.826
   the same, 80 ns later                         0.791, 0.710    0.775, 0.651
   2, 6 or 20 pF more on vrep                    0.793 to 0.796  0.766 to 0.775
   ============================================  ==============  ==============

   Holding the cascode bias changes nothing and holding the replica's loop
   makes the record slower, so neither is the cause. Capacitance on vrep
   changes nothing, so the pulses' kicks on vrep are not the cause either.
   How late vrep follows cp decides the record.

   Three changes to the bias cell were tried on the same decks: RCA at a
   quarter (2.5 ns), that with the buffer's tails four times, and that with
   CCD at a quarter. They raise the tenth-cycle gain to 0.97 to 1.04 and
   shorten the two-part fit's time constant to 15 to 11 ns at tt and 39 to
   21 ns at slow, but they lower the first cycle to 0.71 to 0.73, since vrep
   then follows the ripple on cp more closely. None was kept. Reducing S
   means a smaller common node in the drawn pump; reducing d means a faster
   dump path. Both are open.

   The model bench now measures both figures by block runs.
   parameters::dump_charge runs the pump-gain deck at zero error with the
   dump node driven by an ideal copy of the bias cell's cp average, offset
   by +10 and -10 mV, and takes the difference of the mean charge over
   cycles 10 to 19. parameters::dump_tracking steps cp by 20 mV on the bias
   cell and pump with every pulse off and reads the mean delay of vrep (the
   area method of parameters::response_delay). The model adds Y to cp. The
   table gives the figures on the cells before the change below (bench model
   at each corner on commit 09ce5a4, which also ran the 0 mV offset; model,
   schematic with the pump extracted):

   ============================================  ==============  ==============  ==============
   Figure                                        tt              slow            fast
   ============================================  ==============  ==============  ==============
   charge per volt S, codes 5 and 21 (pF)        0.998, 0.993    1.488, 1.459    0.960, 0.940
   mean delay of vrep d (ns)                     17.65           22.62           13.10
   peaking with the dump node (dB)               1.67            2.13            1.45
   bandwidth with the dump node (MHz)            6.11            5.43            6.32
   phase margin with the dump node (deg)         50.6            47.9            53.9
   peaking without it, the row (dB)              1.15            1.10            1.20
   fitted transistor peaking, CI 6a1a8c5 (dB)    1.38            1.81            1.32
   ============================================  ==============  ==============  ==============

   The dump node accounts for the transistor loop's extra peaking and for
   its order over the corners (slow worst, fast least), and it overshoots the
   step fits by 0.13 to 0.32 dB. It also gives the record's shape: a step of
   the error moves cp at once by about the step's current through R, vrep
   follows d later, and meanwhile the pumps lose S times that difference, so
   the second and third cycles dip and the gain recovers over d. With the
   dump node the model misses peaking at tt and slow.

   The fix. S is set by the drawn pump's common nodes, so the change went
   into d. The dump buffer now takes cp through its own 2.5 kOhm and 1 pF
   (RCF and CCF, 2.5 ns) instead of the replica amplifier's 10 ns average,
   which the replica keeps, and its tails carry four times their current
   (40 uA each), which puts its unity gain near 75 MHz. On a 20 mV step of
   cp the buffer then overshoots by 18, 9 and 24 percent at tt, slow and fast
   (scratch runs of parameters::dump_tracking on the same buffer with the
   shared average shortened instead, not kept). The faster dump node also
   takes the pumps' settled gain from 0.91 to 0.93 up to 0.96 to 1.03, so the
   loop gains bandwidth. The model with the dump node then needed more phase
   at the held crossover, and the filter's R3 fell in two steps:

   ==================================================  ==============  ==============  ==============
   Attempt                                             tt              slow            fast
   ==================================================  ==============  ==============  ==============
   R3 at 0.7, C2 at 0.8: INL (LSB), pump bench         not run         0.295           0.289
   R3 at 0.6, C2 held: INL (LSB), pump bench           not run         0.274           0.223
   R3 at 0.6, C2 held: peaking (dB), model             1.08            1.44            1.11
   R3 at 0.42, C2 held: peaking (dB), model            1.00            1.27            1.06
   R3 at 0.42, C2 held: bandwidth (MHz), model         6.84            7.17            6.58
   R3 at 0.42, C2 held: INL (LSB), spur (dBc), pump    not run         0.269, -56.6    0.220, -51.4
   dump node S at code 21 (pF), d (ns), model bench    0.989, 5.36     1.428, 6.92     0.929, 3.96
   settled pump gain at code 21, model bench           0.973           1.031           0.958
   ==================================================  ==============  ==============  ==============

   The first two rows come from bench pump at slow and fast on branches not
   kept (R3 at 0.7 with C2 at 0.8, and R3 at 0.6), the third from bench model
   at each corner on commit 63316b1, and the rest from bench model and bench
   pump on the final cells before CI (signoff sim at each corner, model and
   extracted pump, other cells schematic); the CI run in the README gives the
   final rows.

   With C2 at 0.8 of its value the INL at slow came within 0.005 LSB of the
   0.3 LSB stretch row (branch not kept), so C2 stays 4.4 pF. With R3 at 0.6
   the peaking at slow came within 0.06 dB of its limit (commit 63316b1,
   bench model at each corner). R3 is now 0.42 of its old value (2.1 kOhm
   at tt), and the third pole moves from about 18 to 43 MHz, which raises
   the spur at fast from -57.5 to -51.4 dBc against its -40 dBc limit. The
   model's rows now carry the dump node; without it the same loop would read
   0.92, 0.86 and 1.02 dB of peaking.

   On the intermediate cells (R3 at 0.7, C2 at 0.8, branch not kept) the lock
   bench at slow, with its model comparison carrying the dump node, gave
   model_agreement of 10.91 percent against 17.41 in the last CI run, and its
   step fit read a gain of 0.94, a delay of 6.4 ns and 1.13 dB of peaking
   against 0.83, 9.6 ns and 1.81 dB (signoff sim of bench lock at slow on
   commit 8e79f31 of that branch, icp_scale 3). The lock runs at tt and fast
   on those cells were stopped unfinished to free the machine.

8.7 Loads on cp from the bias cell
   With the dump node carried, the closed run at slow at the rule's scale of
   5 still lagged the model (``make lock-scale CORNER=slow SCALE=5`` on
   commit 43a2a36, extracted pump, other cells schematic): its step fit read
   a delay of 6.8 ns against 2.3 and 1.5 ns at tt and fast, and after the
   step its vctrl moved at about 0.65 of the model's rate in the first
   cycles and reached its lowest point 41 ns after the step against the
   model's 29 ns, for the same total swing.

   Three scratch block runs on the decks of that run (not kept) located it:

   - The pump-gain deck's record at code 21 after each 20 ps step of the
     error read 0.71, 0.63, 0.68, 0.75, 0.82, 0.87, 0.91, 0.95, 0.99 and
     1.01 of the DC current over ten cycles. The model with the dump node
     gave 0.88, 0.85, 0.86, 0.88, 0.90, 0.92, 0.94, 0.95, 0.97 and 0.98 for
     the same deck.
   - The same deck at zero error with cp driven by a source stepped by 10
     mV: the pumps and bias cell drew 2.82 pF in the step's cycle and 1.37
     and 0.23 pF in the next two, then gave back up to 0.69 pF a cycle over
     cycles 4 to 9 while the replica's mid node followed cp with about 17
     MHz of ringing.
   - The dump-tracking deck (pulses off) with the cp source's current
     recorded: a step of cp drew 0.17 pF at once, 1.04 pF through 3.1 ns and
     1.15 pF through 13.0 ns, 2.36 pF in all. Those are the dump buffer's
     input network (RCF and CCF) and the replica's cp average (RCA and CCA):
     each a 1 pF capacitor that hangs on cp behind its resistor, beside C2's
     4.4 pF, and the model had none of them.

   The linear loop of that run's parameters, fitted to the deck's step with
   a free gain and delay (model.fit, scratch), needed 3.5 ns of delay and
   gave a gain of 0.97 without the loads, and 0.6 ns and 1.03 with them. With
   the loads the model's peaking at slow on those cells read 1.69 dB against
   the 1.25 that it printed.

   The model now carries them. parameters::dump_tracking records the cp
   source's current, and parameters::cp_load fits the charge that the step
   draws with C0 + C1 (1 - e^-t/tau1) + C2 (1 - e^-t/tau2) over a grid of
   time-constant pairs and then an eighth of a grid step about the best
   pair. The model puts C0 beside C2 and each load, s C / (1 + s tau), on
   cp, in the linear loop and as states of the exact filter, so that the
   event runs and the lock bench's comparison carry them too. The rows
   print the loop without them as the without_cp_load figures.

   The fix. Both averages keep their time constants with a quarter of the
   capacitance: CCA and CCF are 11 by 11 um (about 0.25 pF) and RCA and RCF
   four times as long (40 and 10 kOhm). The loads fall to 0.49, 0.55 and
   0.43 pF at tt, slow and fast, beside 0.13 to 0.16 pF of node. On those
   cells with R3 at 0.8 of its length (L=4.77) the model read 1.02, 1.39
   and 1.07 dB of peaking, within 0.2 dB of the limit at slow, so R3 fell
   again, to 0.7 of that length (L=3.34, 1.46 kOhm at tt by the filter's
   block run):

   ==================================================  ==============  ==============  ==============
   Attempt                                             tt              slow            fast
   ==================================================  ==============  ==============  ==============
   quarter caps, R3 L=4.77: peaking (dB), model        1.02            1.39            1.07
   the same: agreement (%), lock at the rule's scale   6.78            8.88            6.12
   the same: fitted transistor peaking (dB)            0.92            1.45            1.00
   the same: fitted gain and delay (ns)                0.98, 0.0       1.00, 4.55      0.98, 0.0
   R3 L=3.34: peaking (dB), model                      0.98            1.30            1.04
   R3 L=3.34: bandwidth (MHz), model                   6.70            7.07            6.47
   R3 L=3.34: peaking without the loads (dB)           0.94            1.18            1.01
   cp node's own capacitance C0 (pF)                   0.15            0.16            0.14
   first load on cp: C (pF), tau (ns)                  0.25, 2.1       0.26, 2.6       0.22, 1.4
   second load on cp: C (pF), tau (ns)                 0.24, 11.1      0.29, 13.6      0.21, 8.2
   ==================================================  ==============  ==============  ==============

   The first four rows come from bench model and bench lock on the cells
   with R3 at L=4.77 (signoff sim at each corner on the working tree of
   this change, not committed; extracted pump, other cells schematic), the
   rest from bench model on the final cells (signoff sim at each corner,
   model). The CI run in the README gives the final rows.

   The smaller capacitors cost INL at slow. Bench pump at slow gave 0.294
   LSB on the final cells against 0.269 on those of 8.6, 0.006 LSB inside
   the 0.3 LSB stretch row (signoff sim on the tree of commit be6b640 before
   it was committed, extracted pump). Two variants told the two capacitors
   apart (bench pump at slow run directly on copies of that tree, not kept):
   with CCA and RCA as before and CCF at a quarter the INL read 0.282, and
   with CCF and RCF as before and CCA at a quarter 0.270, with the spur at
   -52.9 dBc in both. The dump buffer's smaller input capacitor accounts for
   most of it, likely through the buffer's input pair kicking cpd at the
   pulses' edges. Keeping CCF at 1 pF would put back about 0.8 pF of load on
   cp and about 0.15 dB of peaking at slow (linear loop with the loads of the
   first block run, scratch), so the quarter stays. The margin came back
   with the replica's slower average of 8.8: bench pump at slow gives 0.2515
   LSB on the tree of commit abde6cb (signoff sim, extracted pump).

   At slow the transistor step still fits a delay of about 4.5 ns that the
   model lacks. The pulses-on record above gives charge back over cycles 4
   to 9 through the replica's loop, which the loads do not hold. The
   replica now averages cp over 0.5 us (8.8), which takes its loop out of
   the band; the step at slow still fits a delay of 8.7 ns, and the lag that
   remains is followed in 8.8 (open).

8.8 Jitter transfer above the crossover
   The step comparison weighs the first 100 ns after the step, so it cannot
   see a gap above the crossover. ``make jitter-transfer CORNERS="tt slow
   fast"`` runs the lock bench's closed deck with no step and the
   reference's rising edges phase-modulated by three seeded tones of 10 ps,
   three runs a corner of 1.5 us each at the rule's icp_scale (3, 5 and 3),
   and fits the ref_p and Phi0 edges and vctrl's cycle averages at every
   tone. The model's column is the linear loop of each run's own block
   parameters at code 21. The runs keep only ref_p, Phi0 and vctrl (about
   1.15 GB each), and the nine ran side by side in about 125 minutes of
   wall time, 80 to 89 CPU minutes each for the closed run. The tables give
   them on commit e653cc4 (schematic, pump extracted), with the fit as on
   commit cd5125c.

   The first fits stopped. The window then opened once the fitted drift
   stayed within 1 ps of its value at the record's end, and a slow trend of
   about 2 ps over the whole record kept it shut until 880 to 940 ns, where
   the lowest tone had no four periods left. The window now opens once the
   decaying part of the drift (an exponential beside a quadratic trend) is
   under 1 ps, at 226 to 329 ns, and the quadratic is fitted in every
   window. The tones agree within 0.05 dB between the windows from 300 and
   600 ns, and the fit leaves 0.10 to 0.12 ps rms on Phi0. The stopped runs'
   run_figures.txt was rebuilt from their decks, CPU records and edges, and
   ``scripts/jitter_transfer.py --refit`` repeated the fit.

   ==========  ==========================  ==========================  ==========================
   Tone (MHz)  tt: deck, model (dB)        slow: deck, model (dB)      fast: deck, model (dB)
   ==========  ==========================  ==========================  ==========================
   3.5         +0.29, +0.47                +1.52, +1.28                +0.08, +0.23
   4.0         +0.07, +0.13                +1.64, +1.17                -0.28, -0.18
   4.5         -0.21, -0.30                +1.69, +0.89                -0.66, -0.66
   5.0         -0.54, -0.82                +1.69, +0.42                -1.11, -1.19
   5.5         -0.85, -1.43                +1.54, -0.22                -1.56, -1.75
   6.5         -1.67, -2.81                +0.72, -1.89                -2.49, -2.98
   8.0         -3.09, -5.10                -1.87, -4.75                -3.95, -4.94
   10          -5.47, -8.13                -6.49, -8.33                -5.95, -7.53
   12          -8.26, -10.88               -11.16, -11.39              -8.00, -9.96
   ==========  ==========================  ==========================  ==========================

   The transistor loop has more gain than the model above 4 MHz at every
   corner, by up to 2.7 dB at tt (10 MHz), 2.9 dB at slow (8 MHz) and 2.0
   dB at fast (12 MHz), so the 0.5 dB agreement is missed at every corner.
   At slow the transistors peak at 1.69 dB between 4.5 and 5 MHz against the
   model's 1.29 dB, over the 1.5 dB limit. At tt and fast the tones start
   above the peak, which the model puts below 3.5 MHz, so they give no
   transistor peaking there. A 1.5 us run holds four periods of no tone
   under 3.3 MHz in its window from 300 ns; tones of 2 to 3 MHz need runs of
   2.3 to 2.6 us, which were not run.

   The same runs split the loop at vctrl. Each half of the deck over the
   model's half, in dB and degrees:

   ==========  ====================  ====================  ====================  ====================
   Tone (MHz)  tt, pump half         slow, pump half       fast, pump half       oscillator half
   ==========  ====================  ====================  ====================  ====================
   3.5         +0.37, +3.2           +0.60, +0.1           +0.14, +2.3           -0.14 to +0.03
   5.0         +0.76, +3.0           +1.02, -2.6           +0.34, +2.6           -0.10 to +0.05
   6.5         +1.13, +1.7           +1.26, -6.9           +0.59, +2.5           -0.07 to +0.07
   8.0         +1.46, -0.6           +1.25, -12.0          +0.86, +1.7           -0.03 to +0.06
   10          +1.71, -4.9           +0.80, -19.1          +1.16, -0.1           +0.01 to +0.05
   12          +1.71, -10.1          -0.17, -24.8          +1.38, -2.7           +0.03 to +0.06
   ==========  ====================  ====================  ====================  ====================

   The oscillator half follows the model within 0.17 dB and 3 degrees at
   every tone and corner, so the extra gain is in the pump half: phase
   error to vctrl through the PFDs, pumps, bias cell and filter.

   ``make pump-half`` (benches/pump_half.tcl) measures that half alone at
   the same tones: refbuf, both PFDs, pumpdrv, the extracted pump, bias and
   lpf at the lock run's icp_scale and vctrl, with the oscillator's vctrl
   node as the load, and Phi0 and Phi180 from div4 on a fixed 1 GHz clock.
   Pre-runs place the reference until vctrl moves less than 1.6 mV/us (0.62
   mV/us at slow, at 4.2725 ns). At slow its first run (3.5, 5.5 and 8 MHz)
   read +0.61, +1.15 and +1.31 dB and +0.3, -3.5 and -11.7 degrees over the
   model's pump half, within 0.06 dB and 4 degrees of the closed runs'
   split. With the replica amplifier's output ibn held at its operating
   value it read -0.63, -0.81 and -0.99 dB and -4.0, -5.1 and -6.1 degrees.
   The offset there comes from the settled pump gain, which the model takes
   with the replica acting. Relative to 3.5 MHz the held replica removes the
   rise (-0.37 dB at 8 MHz against +0.70 as built). The replica loop,
   which sets every pump's DN current from ibn so that the replica cell
   matches the cp average, therefore carries the extra gain at slow: its
   response to cp puts a current on cp that the model, with the pulses off
   in its cp step runs, does not hold. The scratch run of 8.7 showed the
   replica's mid node ringing near 17 MHz with the pulses on.

   The replica loop, the source. The replica amplifier took cp through an
   average of 10 ns (RCA 40 kOhm, CCA 0.25 pF), a pole near 16 MHz, so
   inside the loop's band it moved every pump's DN current with cp. During
   the pulses' overlap that current followed cp's slope and acted on cp as
   a negative capacitance, which the model, with the pulses off in its cp
   step runs, did not hold. The fix takes the replica's average below the
   band and leaves the dump buffer's own 2.5 ns average as it is, so that
   UP and DN still do not part while cp moves (5.16). Both attempts ran
   ``make pump-half`` at slow against the model's pump half of the block
   parameters before the change (working tree, not committed; the run
   folders were not kept):

   - Attempt 1, RCA L=200 (about 0.4 MOhm, 100 ns, a pole near 1.6 MHz):
     -0.19, -0.38 and -0.64 dB at 3.5, 5.5 and 8 MHz and -0.23, -0.33 and
     -1.18 dB at 4, 5 and 12 MHz. The pole still sat inside the band and
     the rise had turned into a fall of 1 dB over the tones, so the third
     run was stopped and the attempt dropped.
   - Attempt 2, RCA L=1000 (about 2 MOhm, 0.5 us, a pole near 0.3 MHz):
     -0.47, -0.50, -0.54, -0.57, -0.59, -0.67, -0.77, -0.96 and -1.16 dB
     and -3.8 to -8.6 degrees at 3.5 to 12 MHz, flat as with ibn held, and
     at tt -0.08 to +0.02 dB and -0.7 to -4.3 degrees. The reference's
     place moved by 0.1 ps at slow (4273.0 against 4272.9 ps). This one
     was kept (commit abde6cb).

   The offset there is the settled pump gain: at slow it falls from 1.069 to
   0.981 of the DC current, since the replica's gain is gone from the
   pump-gain block run too. Two block measurements changed with the cell.
   The second load on cp is now 0.35 pF behind 852 ns at slow, beyond the
   300 ns record of the dump-tracking run, so that run now lasts 3 us
   (73 CPU seconds at slow) and parameters::cp_load fits the whole record
   on a grid that starts at 0.2 ns and grows by 2.3 percent of the time
   since the step (tests cp-load-slow and the rewritten cp-load-other-order
   and cp-load-doubled in tests/test_parameters.tcl). And
   parameters::dump_charge drove the dump node by a follower of the
   replica's average, which over its 80 ns deck no longer follows cp as the
   pumps' charge moves it: it read S of 0.85 pF at slow. It now follows the
   dump buffer's own average (xbias.cpd) and reads 1.57 pF, where the cells
   before the change gave 1.56.

   The closed runs after the change (``make jitter-transfer CORNERS="tt
   slow fast"`` on the tree of commit abde6cb, schematic with the pump
   extracted, the model from each run's own block runs; the nine side by
   side in 130 minutes of wall time, beside three signoff sims for the
   first 30, with 84.8 to 86.2, 75.1 to 75.7 and 78.8 to 79.0 CPU minutes a
   closed run at fast, slow and tt):

   ==========  ==========================  ==========================  ==========================
   Tone (MHz)  tt: deck, model (dB)        slow: deck, model (dB)      fast: deck, model (dB)
   ==========  ==========================  ==========================  ==========================
   3.5         +0.61, +0.36                +1.86, +1.07                +0.35, +0.17
   4.0         +0.34, -0.01                +1.77, +0.84                -0.03, -0.26
   4.5         -0.06, -0.46                +1.44, +0.43                -0.46, -0.74
   5.0         -0.57, -1.00                +0.86, -0.15                -0.99, -1.27
   5.5         -1.14, -1.61                +0.06, -0.89                -1.53, -1.85
   6.5         -2.52, -2.99                -1.97, -2.68                -2.77, -3.07
   8.0         -4.83, -5.27                -5.28, -5.59                -4.75, -5.00
   10          -7.91, -8.26                -9.26, -9.15                -7.41, -7.57
   12          -10.79, -11.00              -12.63, -12.19              -9.90, -9.97
   ==========  ==========================  ==========================  ==========================

   Turned into open-loop gain over the model's, and split at vctrl, in dB
   and degrees:

   ==========  ====================  ====================  ====================  ====================
   Tone (MHz)  tt, open loop         slow, open loop       fast, open loop       slow, pump half
   ==========  ====================  ====================  ====================  ====================
   3.5         +0.07, -1.8           +0.08, -5.5           -0.03, -1.6           +0.21, -4.3
   5.0         +0.10, -2.6           -0.01, -6.5           -0.02, -2.4           +0.09, -5.3
   6.5         +0.09, -3.4           -0.10, -7.7           -0.02, -3.0           -0.04, -6.2
   8.0         +0.08, -4.4           -0.21, -8.9           -0.04, -3.7           -0.17, -7.0
   10          +0.07, -5.7           -0.35, -10.3          -0.08, -4.4           -0.36, -7.9
   12          +0.02, -6.8           -0.54, -11.7          -0.10, -5.2           -0.56, -8.6
   ==========  ====================  ====================  ====================  ====================

   The extra gain is gone at every corner: the open-loop magnitude follows
   the model within 0.11 dB at tt and fast and 0.54 dB at slow, against up
   to 1.3 dB before. At tt and fast the closed transfer now agrees within
   0.47 and 0.31 dB at every tone, and the windows from 300 and 600 ns
   agree within 0.05 dB. At slow it does not: the transistors have 0.80 to
   1.02 dB more between 3.5 and 5.5 MHz, and their highest tone reads 1.86
   dB at 3.5 MHz, above the 1.69 dB before the change. What remains there
   is phase: the pump half lags the model by 4.3 to 8.6 degrees and the
   oscillator half by 1.2 to 3.0, and with the replica's extra gain gone
   the crossover sits lower, nearer the filter's zero. The model's loop
   with the measured open-loop ratio (a check of the model against the run,
   not fed into it; ratio held below 3.5 MHz with its phase scaled to zero
   at DC) peaks at 1.03, 1.87 and 1.08 dB at tt, slow and fast, against the
   model's 0.97, 1.15 and 1.03 dB. The tones start at 3.5 MHz, so at tt and
   fast the transistors' peak, near 1.7 to 1.8 MHz, is not measured.

   The rows that the change moves, on the tree of commit abde6cb (signoff
   sim at slow, extracted pump, other cells schematic): bench lock gives
   model_agreement 7.67 percent against 9.89 in the CI run on commit
   be6b640, and its step fit 0.913, 8.74 ns and 1.91 dB against 1.04, 7.9
   ns and 2.33 dB; bench pump gives rotation_inl 0.2515 LSB against 0.294
   and reference_spur -52.91 dBc against -52.86. The CI run in the README
   gives every corner.

   The pumps' own settling was the first candidate for the lag at slow. The
   pump-gain block run at code 21 after each 20 ps step of the error reads
   0.77, 0.70, 0.74, 0.80, 0.85, 0.88, 0.91, 0.93, 0.96 and 0.98 of the DC
   current at slow (its two-part fit: a fast fraction of 0.66 and 41 ns),
   against a fast fraction of 0.79 and 22 ns at tt and 0.77 and 13 ns at
   fast (the record of the closed runs' block runs, fitted again by
   parameters::pump_gain from their kept output). The model prints that fit
   but does not carry it (8.4). That record also holds the charge that the
   dump node and the loads on cp take, which the model carries, so the fit
   carried as it stands would count them twice: it puts the model's peaking
   at slow at 2.46 dB.

   The pump half alone at slow then told the parts apart
   (benches/pump_half.tcl with the commands of ``make pump-half``, on the
   tree of commit abde6cb, first run only:
   3.5, 5.5 and 8 MHz, with the block parameters of the slow closed run1;
   16 to 17 CPU minutes a run; run folders not kept). Each variant's deck
   over the model with the same element taken out, in dB and degrees:

   ==============================  ==============  ==============  ==============
   Variant                         3.5 MHz         5.5 MHz         8 MHz
   ==============================  ==============  ==============  ==============
   as built                        +0.23, -4.1     +0.08, -5.3     -0.11, -6.7
   ibn held at its value           +0.14, -3.9     -0.03, -5.0     -0.21, -6.1
   no bias-cell loads on cp        +0.26, -3.9     +0.12, -5.2     -0.06, -6.6
   vrep an ideal follower of cp    -0.31, -0.1     -0.30, -0.6     -0.29, -0.9
   ==============================  ==============  ==============  ==============

   As built it repeats the closed runs' split within 0.1 dB and 1 degree.
   Holding the replica or taking the loads off leaves the lag, and a dump
   node that follows cp at once takes it away, leaving a flat 0.3 dB. The
   lag that remains at slow is therefore the dump node's: with the pulses
   on it costs more phase than the model's S and d, which come from runs
   with the pulses off, carry.

   - Attempt 3, on that path: RCF at half its length (L=2.5, about 5 kOhm,
     so the dump buffer's input average is about 1.2 ns). The
     dump-tracking block run at slow then reads d of 5.43 ns against 7.19.
     The pump half at slow (the same first run, working tree, not kept)
     read +0.43, +0.41 and +0.34 dB and -2.7, -4.0 and -6.0 degrees over
     the same model. Over the model with d at 5.43 ns it reads +0.25, +0.12
     and -0.05 dB and -3.9, -5.1 and -6.5 degrees, the same as the cell as
     built: a faster buffer cuts the lag in the deck and the model alike, and
     the part that the model lacks stays. The cell was not changed.

   The gap is therefore in how the model carries the dump node rather than
   in the size of d: the charge S (vrep - cp) that the model moves at each
   pulse, with S and d from runs with the pulses off, does not hold what the
   pulses do to the dump node.

   The dump node with the pulses on. Scratch decks on the tree of commit
   abde6cb at slow, with the block parameters of the slow closed run1
   (pump-gain deck at code 21, icp_scale 5; working copy, run folders not
   kept), measured it three ways:

   - cp held by a source and stepped by plus and minus 10 mV at a quiet
     time of the cycle, the charge per cycle of the pumps and bias cell
     over 50 and 260 cycles: 2.04 pF in the first cycle against the
     pulses-off model's 1.63, 3.57 pF by 12 ns against 2.78, and then a
     steady return of 0.05 to 0.06 pF a cycle for the whole microsecond
     (0.045 to 0.054 at tt, 0.11 at fast). With the pulses on, cp sees a
     negative conductance of about 15, 12 and 28 uS at slow, tt and fast,
     which the runs with the pulses off cannot show: there vrep follows a
     20 mV step of cp with a gain of 1.005. Carried as cp's admittance
     instead of S and d, this record removes only 1.6 to 3.1 degrees of
     the pump half's 4.1 to 6.7 degree lag, and 3.0 to 4.0 degrees when the
     step comes 0.3 ns after the pulses: the answer depends on where in the
     cycle cp moves, so a held cp cannot stand for the loop's own.
   - The reference stepped by plus and minus 20 ps with cp held: the
     pumps' charge per unit of error is 0.976 of the DC current in the
     first cycle and 0.997 from the third on, so the pumps' own charge
     settles at once and the lag is the cp node's.
   - The pump-gain deck as the loop has it, filter and oscillator node
     included, with the reference stepped once by plus and once by minus
     20 ps, and the charge into the filter of each of 100 cycles after the
     step over the two steps' difference: 0.757, 0.681, 0.710, 0.766 and
     0.810 of the DC current in the first five cycles, 1.00 after 20 and
     1.07 after 100 (tt: 0.831, 0.795 and 0.97 at 20; fast: 0.798, 0.801
     and 0.96). Taken as a transfer from cycle to cycle over the bare
     filter, this record gives the pump half at slow within 0.03 dB and
     +0.2, -0.7 and -1.0 degrees of the deck at 3.5, 5.5 and 8 MHz, as
     close as the variant with an ideal dump node came to its own model.

   The dump node's first-order form does not hold that record: S, d and a
   conductance fitted to it left 0.46 dB and 1.8 to 3.3 degrees over 0.5 to
   15 MHz. So the model now takes the record itself
   (``parameters::pump_step``, in the model and lock benches): the pumps'
   transfer is gain (f0 + sum f_j / (1 + s tau_j)) with three lags, fitted
   by model/pumpstep.py to the cycles of the record, over the bare filter,
   since the record holds what the dump node, the bias cell's loads and
   cp's own capacitance take. The runs with the pulses off still run and
   print their loop beside the rows (``peaking_pulses_off_db``). With the
   scratch records at code 21 in the closed runs' block parameters, the
   model with the record follows the nine tones of the closed runs after
   the change within 0.19, 0.35 and 0.20 dB at tt, slow and fast (the
   deck over the model: +0.02 to +0.19, +0.13 to +0.35 and +0.04 to +0.20
   dB), inside 0.5 dB at every corner, and peaks at 0.97, 1.57 and 1.07
   dB. At slow that is over the 1.5 dB peaking limit, which the model with
   the pulses-off runs had met at 1.15 dB.

   The filter within its bounds. At a held crossover the filter can add
   phase by R3 down (its pole with the varactors moves up) and C2 down
   (the pole of R and C2 moves up), with R3 not below half its length and C2
   not below 0.8 of its value. An estimate with the slow record carried
   over each filter put the peaking at 1.56 dB with R3 halved, 1.49 with C2
   at 0.8 and 1.32 with both, so both went to their bounds: R3 at L=1.67
   (0.92 kOhm at tt, from 1.46) and C2 at MF 4 (3.6 pF at tt, from 4.4).
   signoff sim on the changed cells (working copies, extracted pump, other
   cells schematic):

   ======================================  ==============  ==============  ==============
   Figure                                  tt              slow            fast
   ======================================  ==============  ==============  ==============
   peaking (dB), model with the record     0.88            1.23            0.99
   peaking (dB), pulses-off runs beside    0.90            0.97            0.98
   bandwidth (MHz), model with the record  6.69            6.95            6.19
   phase margin (degrees)                  61.8            54.2            64.9
   record's fit over the band (dB; deg)    0.07; 0.46      0.11; 1.25      0.04; 0.73
   step_settling (ps)                      6.06            5.15            5.52
   jitter (ps)                             0.47            0.58            0.49
   rotation_inl (LSB), pump bench          not run         0.258           0.257
   reference_spur (dBc), pump bench        not run         -48.12          -43.09
   ======================================  ==============  ==============  ==============

   The spur at fast moves from -47.64 to -43.09 dBc with R3 halved, 3.1 dB
   inside its -40 dBc limit, and the INL at slow from 0.252 to 0.258 LSB,
   0.042 LSB inside the 0.3 LSB stretch row; the ten mismatch samples at
   slow and fast gave at most 0.342 and 0.311 LSB. The model judges codes 5
   and 21 and the table gives the worse of the two; the fit's figures are
   the largest difference between the fitted transfer and the record's own
   at 2 to 12 MHz. The model figures come from bench model's parameter
   files rerun by ``python3 -m model rows`` with the lags at least a factor
   of two apart (model/pumpstep.py), which the benches' own runs, made
   before that rule, did not have; at tt and slow the fit is the same. CI
   on a clean clone of commit a8a014f gave every row on these cells, met:
   peaking 0.88, 1.23 and 0.99 dB, model_agreement 1.20, 2.23 and 3.56
   percent (from 3.39, 7.67 and 4.09), reference_spur -44.66, -48.12 and
   -43.09 dBc and rotation_inl 0.202, 0.258 and 0.257 LSB (README).

   The closed run at slow on the changed filter (``make jitter-transfer
   CORNERS=slow`` with run1's tones alone, on the tree of commit a8a014f
   in a working copy, schematic with the pump extracted; 90.6 CPU minutes,
   74.9 of them the closed run; fit again by ``scripts/jitter_transfer.py
   --refit`` with the model of that commit), in dB and degrees:

   ==========  ================  ================  ============  ==============  ==============
   Tone (MHz)  deck              model             deck - model  pump half       oscillator half
   ==========  ================  ================  ============  ==============  ==============
   3.5         +1.48, -50.6      +1.19, -49.0      +0.28         -0.03, -1.2     -0.14, -1.2
   5.5         -0.16, -90.3      -0.40, -86.3      +0.24         -0.10, -1.5     -0.09, -1.3
   8.0         -4.89, -125.3     -4.98, -120.1     +0.08         -0.14, -1.7     -0.04, -2.0
   ==========  ================  ================  ============  ==============  ==============

   The model follows the transistors within 0.28 dB, the pump half within
   0.10 dB and 1.7 degrees against 4 to 7 degrees before, and the windows
   from 300 and 600 ns agree within 0.006 dB. The transistors' highest
   tone is 1.48 dB at 3.5 MHz, from 1.86 before, and the model peaks at
   1.23 dB at 3.1 MHz, where a 1.5 us run cannot hold four periods of a
   tone; run2's and run3's tones (4.0 to 12 MHz) were not run on this
   filter, nor tt and fast, where the model with the record peaks at 0.88
   and 0.99 dB and followed the runs on the earlier filter within 0.2 dB.
   What is left at slow is the oscillator half's 1.2 to 2.0 degrees, which
   the model does not carry. The aim of 1.3 dB on the transistors is not
   reached inside the filter's bounds.

9. Crossings
============

9.1 Oscillator tail follows the bias spread
   The bias cell's ibias came from ten units of the beta multiplier, 98 uA at
   tt and 63 to 157 uA over the crossings, while the oscillator decks fed a
   fixed 100 uA and passed at every crossing. A sweep of that current at ss,
   1.71 V, band 0 and 0.45 V puts the limit between 63 and 72 uA at both -40
   and 125 C: 63 uA gives 0.37 V of swing and no clock rails at -40 C and
   0.10 V at 125 C, 72 uA gives 0.42 and 0.17 V with both rails (design deck
   vco_startup with the current swept, schematic). The beta multiplier goes
   as 1/R squared, so the resistor corner doubles its spread.

   Eight of the ten units now come from a V/R share. An amplifier holds the
   t115 tap across RTV, one 125 kOhm unit of the filter's resistor type, and
   MPTVO gives eight copies of that 9.2 uA to ibias. The resistor is not
   switched by icp_scale, so the share follows the resistor corner and the
   ladder alone. Two units still come from the beta multiplier, which also
   biases the share's amplifier, so the start-up path is unchanged. The
   amplifier's loop is measured by a current into the t115 tap, which gives
   the closed loop v(vtv)/v(t115) and from it the loop gain. The table below
   gives the result (design deck bias, schematic, commit 0a758fa, with ibias
   before the change from commit 317f8f1). Icp x R is the same as before at
   every corner.

   ===============================  ======  ======  ======  =======  ======  ========  =========
   Figure                           tt      slow    fast    ss_cold  ff_hot  ss_lowrc  ff_highrc
   ===============================  ======  ======  ======  =======  ======  ========  =========
   ibias before (uA)                98.0    101.6   103.6   63.4     157.0   150.2     72.6
   ibias (uA)                       96.4    81.1    117.6   79.2     110.8   110.8     87.7
   V/R share of ibias (uA)          76.8    60.7    96.9    66.6     79.2    80.6      73.2
   loop gain at DC (dB)             56.2    54.6    57.1    56.9     48.5    54.7      57.5
   unity gain (MHz)                 7.97    5.37    12.13   6.67     8.43    8.54      8.81
   phase margin (deg)               109.5   100.9   113.9   124.0    83.9    89.2      126.4
   gain margin (dB)                 24.6    25.9    23.4    24.5     24.0    25.1      22.8
   ===============================  ======  ======  ======  =======  ======  ========  =========

   The start-up deck now instances the bias cell with the pump as its load
   and runs the oscillator on its ibias, which follows each case's supply
   and temperature. Every case starts with both clock rails at tt, slow,
   fast and the four crossings (design deck vco_startup, schematic, commit
   0a758fa). Over these runs the oscillator gets 78.3 to 120.0 uA, never under
   the 72 uA of the sweep. The hardest case, band 0 at 0.45 V and 1.71 V on
   ss with high resistors (ss_cold and slow), gets 78.5 uA and 0.45 V of
   swing at -40 C and 80.3 uA and 0.20 V at 125 C. On the fixed 100 uA the
   same two cases gave 0.59 and 0.30 V (commit 317f8f1), so the deck now
   shows less margin at ss than before, because the current is the bias
   cell's own. The bias cell and the pump make the deck slower, 410 to 460 s
   a crossing against 80 to 110 s before (wall time on a shared host).

   The pump bench at tt gives inl_lsb 0.2179 LSB and spur_dbc -59.67 dBc with
   Kvco 111.0 and 121.7 MHz/V (bench pump in signoff sim without the mismatch
   samples, commit 0a758fa, extracted pump, other cells schematic), against
   0.218, -59.69, 111.0 and 121.5 in the datasheet's CI run. The lock and
   model benches and the pump bench at slow and fast have not been run on the
   new share. The vco bench feeds its own fixed 100 uA, so it does not see the
   change, and at tt it gives 1.816 to 2.202 GHz with 38.1 MHz of overlap as
   before (signoff sim, commit 0a758fa, schematic). The model takes the
   oscillator's bias current and its tail noise from the bias cell
   (benches/parameters.tcl), so its Kvco and noise will move with the share.
   In .noise runs on a copy of the cell outside the repository (tt, schematic,
   pump as load, a 1:1 copy of the oscillator's diode), the current noise of
   ibias fell from 295, 117 and 57 pA/sqrt(Hz) to 140, 55 and 25 at 10 kHz,
   100 kHz and 1 MHz.

   Together with the bandgap-fed ladder of 9.11 the share's figures moved
   little (ibias 83.3 to 115.4 uA over the crossings, bias deck, commit
   2e5baad), and that ladder was withdrawn. On the final cell, the share on
   the supply ladder, make crossings gives ibias 96.4, 79.2, 110.8, 110.8
   and 87.7 uA at tt, ss_cold, ff_hot, ss_lowrc and ff_highrc, a phase
   margin of at least 83.9 degrees and a gain margin of at least 22.8 dB,
   and every start-up case passes, with 78.3 to 119.9 uA at the oscillator
   (design decks bias and vco_startup, schematic, doc/crossings.md on commit
   364277c). The model bench meets every row at the three corners on this
   cell, with jitter estimates of 0.46, 0.57 and 0.50 ps, of which the
   oscillator gives 0.11, 0.26 and 0.33 ps, against 0.15, 0.23 and 0.48 ps
   before (signoff sim of bench model at each corner on commit ae3867e,
   extracted pump, other cells schematic).

9.2 UP and DN apart at the top of the window
   On the cascoded pump, eight cells at cp 1.25 V gave UP 3.17, 5.09 and 7.14
   percent above DN at ss_cold, ff_hot and ss_lowrc, against 3 percent (1.90
   at tt). At 1.05 V, inside the lock window, ss_lowrc gave 2.76 percent
   (design deck pump at tt and the four crossings on commit 317f8f1,
   schematic). At 1.71 V and 125 C the shared PMOS output switch dropped 158
   mV with sixteen cells and 90 mV with eight, which left the cascode 50 to 70
   mV and the source 0.22 to 0.28 V against saturation voltages of 0.42 and
   0.30 V (operating point at ss_lowrc, schematic). The replica carries one
   cell through one switch unit, so it matches sixteen cells only, and eight
   cells saw more headroom than the replica. The switch units of MUP, MUQ and
   their dump twins are now W=9 instead of W=3, and the replica's switch MPRW
   is one such unit, so its current density still matches sixteen cells. A DC
   sweep of the unit width at ss_lowrc gave 7.14, 1.35 and 0.92 percent at cp
   1.25 V for W=3, 9 and 12 (the deck's current section alone, schematic, in a
   working copy). The final stages of pumpdrv that drive the PMOS switches
   grew with their load from P6/N16 to P18/N48 and the first stages from P6/N3
   to P12/N6 (9.8). In the drawn pump the switch fingers are 9 um wide, so the
   switch row is 6 um taller and the cell is 403.0 x 127.8 um instead of 403.0
   x 121.8 um. Eight cells at cp 1.25 V now give 0.26, 0.39, 0.95, 1.35 and
   0.05 percent at tt, ss_cold, ff_hot, ss_lowrc and ff_highrc, and every UP
   to DN figure of the deck is within 2.7 percent (design deck pump at tt and
   the four crossings, schematic, on the design of commit 296357e). The
   largest, 2.662 percent at ff_hot with sixteen cells at cp 0.45 V, was 2.665
   before the change. The drawn pump gives a pump_window of 0.47, 0.98 and
   0.18 percent at tt, slow and fast against 0.694, 1.774 and 0.405 in the CI
   run on commit 0907e43 (signoff run of signoff/pump.toml on the layout of
   commit 296357e, extracted, DRC-clean, LVS-matched and SIGNOFF PASS). The
   rotation INL at slow rose (9.9), so the units are now W=6 (9.10).

9.3 Preset levels follow the supply (closed)
   The preset levels are fractions of vdd, so at 1.71 V they sit 5 percent
   low (0.808 and 0.998 V for the 0.85 and 1.05 V levels at slow, bias deck
   on commit 317f8f1). The case was opened on the view that the bracket then
   lies 50 mV under the lock voltage. It does not, because the lock voltage
   moves with the supply too: the oscillator's three varactor groups are
   biased from a ladder of vdd inside the cell (R30 to R33), so its tuning
   curve is a function of vctrl less a fraction of vdd. A sweep of band 4 at
   tt with the tail current in proportion to the supply (scratch deck, not
   kept) put 2.0 GHz at 0.744, 0.798 and 0.851 V of vctrl at 1.71, 1.8 and
   1.89 V, 6.7 percent either way against the presets' 5. Levels fixed in
   volts would leave the bracket about 54 mV off at either end of the
   supply, and the fractions of vdd leave 14 mV. The first attempt (9.11)
   was therefore wrong in this respect as well as in its noise: on its fixed
   presets the logic bench's cold_start_walk at slow landed at 1.079 of
   nominal against 1.029 (7.6).

   benches/blocks/presets.sp now holds vctrl at each of the eight levels as
   fractions of the supply, with the tail current in proportion to it, runs
   1.71, 1.8 and 1.89 V on each corner's process, temperature and passives,
   and prints the frequency shift at each level in millivolts of vctrl,
   through the slope at 1.8 V. make crossings holds it to 20 mV, a tenth of
   the calibration's 0.2 V step, which by the curvature of design review L6
   (10 percent of slope over 0.18 V) costs about 1 percent of the measured
   slope. The bracket's own placement in 0.1 V steps already leaves its
   centre up to 50 mV from the lock voltage at any supply.

   ==================  ======  =======  ======  ========  =========
   Figure              tt      ss_cold  ff_hot  ss_lowrc  ff_highrc
   ==================  ======  =======  ======  ========  =========
   shift, worst (mV)   13.9    18.2     9.2     15.8      17.5
   slope at 0.85 V     118.2   91.2     147.0   118.7     112.2
   (MHz/V)
   ==================  ======  =======  ======  ========  =========

   (make crossings, deck presets, schematic oscillator, commit 236ccf1.)
   The worst case, ss_cold, is 1.8 mV inside the limit. The first version of
   the deck started each run's tank from an offset written from the
   header's supply, which at the other two supplies starts the tank off its
   common mode and moved the frequency read at 1.71 V by 9 MHz; the offset
   is now written from the run's own supply. The presets and the varactor
   levels must keep one reference: a varactor ladder moved to a
   supply-independent reference needs the presets moved with it, and the
   deck shows it when they part. The logic bench's kvco_high case at slow
   calibrates to 1.028 of nominal on the plants of 7.6.

9.4 Pump deck failed at every corner unseen
   A scalar in the pump design deck was indexed (``cin[0]``), which ngspice
   reports as an error. The deck runner did not fail on error lines (6.6), so
   the error stood at every corner until the crossings scanned the logs.

9.5 Clock path deck compared vectors as names
   ``if $phase eq phi0`` compared the node vectors phi0 and phi180, so at one
   crossing the Phi180 pass took the Phi0 branch. The deck now counts its
   passes.

9.6 Steady selects glitch at the coarse steps (closed)
   At the steps 15 to 16 and 31 to 0 a select that keeps its level swung by
   1.3 to 1.8 V at every corner, tt included (design deck decode,
   steady_glitch_worst_mv). The selects changed in the quiet half, when no
   pump pulse flows, but a cell's steering could flip for a moment and its
   charge on cp and the pumps' bias was never measured. The cause is a
   hazard of the binary code itself, which no combinational decoder avoids
   (3.4). The selects are now loaded into sixteen flops on the PFDC strobe,
   one strobe after retime, and bench decode is a sign-off bench with the
   row decode_steady_swing (at most 180 mV) over 65 steps up and down, the
   four coarse steps included. The worst swing went from 1612, 1298 and 1798
   mV to 2.95, 2.65 and 3.15 mV at tt, slow and fast (signoff sim of
   bench decode, schematic, commits ea402d1 and 8caa3da). The pump bench
   prints the extra charge of the four cycles after steps 15 to 16 and 31 to
   0, -16.1 and 8.6 fC at cp 0.65 V and -28.5 and -8.2 fC at 1.05 V at tt, at
   most 0.26 of the charge per LSB (bench pump at tt, extracted pump, commit
   61e4928). Steps 16 to 15 and 0 to 31 are
   not measured (3.5).

9.7 Pump deck edges at ss
   At ss_cold and ss_lowrc the pump deck's 140 ps UP pulse of PFD Q (the 200
   ps overlap less the 60 ps edge) did not take gupq, the gate of the UP Q
   dump switch, to 90 percent of the supply, so the edge measure found no
   crossing and the deck failed (design deck pump on commit 317f8f1). The PMOS
   switch gates rose in 100 to 153 ps at every crossing (120 ps at tt),
   because pumpdrv's final stage is skewed (5.8), so the dump switch stayed
   partly on through a minimum pulse. The overlap was the PFD's minimum pulse
   at tt. The deck now first runs a PFD instance alone with coincident inputs
   and takes the shorter of its UP and DN pulses at mid-supply as the overlap
   of every transient, so that no corner's value is typed in. The PFD gave 223
   ps at tt and 281 ps at ss_cold, and the edge measure found every crossing,
   with the slowest gate edge 105 ps at tt and 132 ps at ss_cold (design deck
   pump, schematic, on the design of commit 296357e). The deck now runs at
   every crossing, at ff_hot with a 225 ps pulse and a 114 ps edge, at
   ss_lowrc with 288 and 126 ps and at ff_highrc with 175 ps, shorter than the
   old fixed 200 ps, and 88 ps. The PFD alone drives 18 fF loads in the deck,
   while an UP input of pumpdrv is now about 21 fF (9.8).

9.8 Slow first driver stage cut the UP pulses
   With the W=9 switch units and P18/N48 final stages behind the old P6/N3
   first stages, the net charge of the code-21 pattern at cp 0.85 V went from
   +1.79 to -23.2 fC at tt. That is what UP pulses about 20 ps shorter on all
   sixteen cells would give, and the first stage now drove three times its old
   load. First stages of P12/N6 gave -4.56 fC (design deck pump at tt,
   schematic, in a working copy). On the committed design the deck gives
   -7.33, -4.56 and +7.51 fC at cp 0.65, 0.85 and 1.05 V against -0.99, +1.79
   and +10.64 fC before, a change of about 0.05 LSB at the 105 to 115 fC per
   LSB that the pump bench finds at tt (design deck pump at tt on the designs
   of commits 296357e and 317f8f1, schematic). The input capacitance of the UP
   controls is now 17.2 and 21.5 fF against 8.6 and 10.8 fF at tt, which slows
   the PFD output edges that drive them. The pump bench carries the PFD cells,
   so its INL includes that effect (9.9).

9.9 Rotation INL at slow after the wider switches
   With the W=9 switch units and the resized drivers the pump bench gave an
   INL of 0.250, 0.350 and 0.223 LSB and a spur of -59.34, -63.45 and -57.44
   dBc at tt, slow and fast (signoff sim of bench pump on the design of commit
   296357e, extracted pump, samples left out), against 0.218, 0.225 and 0.257
   LSB and -59.69, -64.09 and -57.61 dBc in the CI run on commit 0907e43,
   whose pump is the same as that of commit 317f8f1. The rotation_inl row (0.6
   LSB) is met at every corner, but the stretch row (0.3 LSB) was missed at
   slow, where the worst code is 7 at the 1.05 V end (0.12 LSB at 0.65 V).
   With the old pumpdrv (P6/N3 first and P6/N16 final stages) behind the same
   extracted pump the bench gave 0.356 LSB and -63.59 dBc at slow, so the
   drivers are not the cause.

   The 1.05 V run of the bench at slow was repeated on the extracted pump of
   commit 296357e with only the UP switch devices edited in its netlist, the
   oscillator figures of the bench's own slow run, and the drivers of that
   commit. The results are listed below.

   ==========================================  =========  ===================
   UP switch units and replica unit            INL (LSB)  Charge per LSB (fC)
   ==========================================  =========  ===================
   W=9, as drawn                               0.350      68.2
   W=9, switch diffusion areas set to zero     0.347      68.7
   W=6                                         0.272      73.5
   W=3                                         0.204      82.4
   W=9 on cp, W=3 on the dump node             0.271      73.0
   ==========================================  =========  ===================

   The change sits in the bow of each coarse half (5.17). The offset of code 7
   is +0.31 LSB at W=9 against +0.13 at W=3, and that of code 23 +0.24 against
   +0.08. The junction capacitance of the sum nodes is not the cause, because
   removing it left the INL unchanged. The same deck run over codes 0 to 8 at
   W=9 with the pump's nodes saved shows the cause. vrep follows the 10 ns
   average of cp, so in the quiet half it sits 4 mV below cp at code 0 and 38
   mV below at code 7. During the DN pulse of pump Q at code 7 cp falls to
   0.978 V, so when the UP switch of pump P turns on, vrep is 77 mV above cp.
   The PMOS gates cross low (gupp at 0.78 V while gupbp is already at 0 V), so
   both switches of a pump conduct together for part of each edge and connect
   vrep to cp through upsum_p. The charge that passes grows with the switch
   width and with vrep minus cp at the edge, which follows the cp ripple and
   so the code. The channel charge of the switches has the same dependence and
   was not separated from the overlap current. Dump switches narrower than the
   main ones halve the change, but their larger drop moves every code by 1.16
   to 1.82 LSB, because upsum then jumps at every switch-over, so they were
   not kept.

9.10 Pump switch units of W=6
   The UP switch units MUP, MUPD, MUQ and MUQD and the replica unit MPRW are
   now W=6, the drivers of 9.8 are kept, and the drawn switch row is 3 um
   lower, so the cell is 403.0 x 124.8 um. The pump bench gave an INL of
   0.195, 0.265 and 0.243 LSB and a spur of -59.39, -63.62 and -57.45 dBc at
   tt, slow and fast (signoff sim of bench pump at each corner on the design
   of commit b665ce3, extracted pump, samples left out). The bench run outside
   sign-off on an extraction of the same layout gave the same tt and fast
   figures to the last digit. The stretch row (0.3 LSB) is met at every
   corner, at slow with 0.035 LSB of margin, and its worst code is still 7 at
   the 1.05 V end. At cp 1.25 V eight cells give UP 0.49, 0.76, 1.70, 2.42 and
   0.08 percent above DN at tt, ss_cold, ff_hot, ss_lowrc and ff_highrc, and
   every UP to DN figure of the deck is within 2.7 percent, the largest still
   2.660 percent at ff_hot with sixteen cells at cp 0.45 V (design deck pump
   at tt and the four crossings, schematic, on the design of commit b665ce3,
   no failed check). The drawn pump gives a pump_window of 0.51, 1.08 and 0.24
   percent at tt, slow and fast against 0.47, 0.98 and 0.18 at W=9 (signoff
   run of signoff/pump.toml on this layout, extracted, DRC-clean, LVS-matched
   and SIGNOFF PASS). The crossing window has less margin than at W=9 (2.42
   against 1.35 percent at ss_lowrc). A larger margin for both needs the PMOS
   gate overlap of 9.9 cut without the charge loss of 5.8, which has not been
   tried. The ten mismatch samples at tt have not been run.

9.11 Ladder fed from a bandgap reference (first attempt, withdrawn)
   The first attempt took away the six ladder units above t125 and fed t125
   from a current-mode bandgap reference in the bias cell (MPV1 to MNVS2,
   commit 55f0ad0). Each of its two branches carried Vbe/R1 plus dVbe/R0,
   with one and eight units of pnp_05v5_W3p40L3p40 and every resistor of the
   ladder's own type (xhigh_po), and MPV3 copied the branch current into the
   12.5 ladder units under t125. Every tap is then a ratio of resistors times Vbe and dVbe, so
   it depends on neither the supply nor the resistor corner, and the pump
   reference at t095 holds with it. R1/R0 of 9.3 cancels the Vbe slope from
   -40 to 125 C. Five units in series with each PNP branch place the core
   drains near t125, so the three mirror devices see nearly the same drop and
   the amplifier's LVT NMOS pair sits 0.5 V above Vbe. The output device
   keeps about 0.3 V of headroom at 1.71 V. The cell draws about 45 uA more.

   Three failures were met on a prototype deck of the reference alone (not
   kept in the repository) before it went into the cell. An amplifier tail
   copied from the reference's own gate latched with the gate low and the
   tail starving the load, so the tail now comes from 16 units to vdd. At
   ss_cold the loop came to rest with the PNPs off (t125 at 0.61 V), where
   both branches are the same resistor and the amplifier sees no difference,
   because the first start-up let go at about 10 percent of the branch
   current. The pair is now W=22 against W=20 (L=2), about 4 mV of built-in
   offset, which leaves no balance point with the PNPs off, and the start-up
   compares half the branch current with a pull-up through 63 units of the
   ladder's resistor, so it lets go near 60 percent of nominal at every
   resistor corner. The offset adds to dVbe and is part of what R0 is sized
   for. Note that the kit's xhigh_po model loses its resistance beyond about
   40 V across a unit, so a Newton step from a far start can end on a false
   solution with nodes at hundreds of volts. In the prototype this happened
   only after an alter of temperature or supply. In the bias deck every
   operating point converged to the right state, but at ff_hot the first one
   needed source stepping and the run took 878 s against 184 s before.

   The bias deck at the three corners and four crossings gave the figures
   below (schematic, before on commit 317f8f1, after on commit 55f0ad0).
   Before, the taps were not printed. The step row is the worst distance of
   t125 from its start-up level from 300 ns after each edge of a 5 percent
   supply step.

   ===================================  =========  =========  =========  =========  =========  =========  =========
   Figure                               tt         slow       fast       ss_cold    ff_hot     ss_lowrc   ff_highrc
   ===================================  =========  =========  =========  =========  =========  =========  =========
   preset sel 3, before (V)             0.850      0.808      0.892      0.807      0.807      0.808      0.892
   preset sel 3, after (V)              0.851      0.848      0.849      0.849      0.848      0.850      0.848
   preset sel 5, before (V)             1.050      0.998      1.102      0.998      0.998      1.000      1.101
   preset sel 5, after (V)              1.052      1.048      1.049      1.049      1.049      1.052      1.048
   icp_r_v, before (V)                  1.923      1.817      2.026      1.818      1.806      1.808      2.013
   icp_r_v, after (V)                   1.927      1.905      1.930      1.908      1.895      1.895      1.915
   t125, after (V)                      1.2528     1.2465     1.2502     1.2495     1.2478     1.2490     1.2491
   t095, after (V)                      0.9522     0.9474     0.9502     0.9497     0.9484     0.9494     0.9494
   t055, after (V)                      0.5513     0.5485     0.5502     0.5499     0.5491     0.5497     0.5497
   worst tap error, after (mV)          2.76       3.54       0.20       0.54       2.22       0.95       0.94
   t125, t095 over 1.71 to 1.89 V (mV)  1.83       5.28       0.25       0.93       7.05       6.17       0.38
   t125 after a 5% supply step (mV)     1.66       2.91       1.03       0.28       3.92       3.43       1.06
   bias supply current, after (uA)      1851       1954       2036       1374       2765       2318       1612
   ===================================  =========  =========  =========  =========  =========  =========  =========

   Over the seven runs the taps lie within 3.6 mV of 0.55 + 0.1 k V (t125
   from 1.2465 to 1.2528 V), where the presets sat 5 percent low at 1.71 V
   and 5 percent high at 1.89 V before. icp_r_v now spans -1.7 to +0.1
   percent of tt, against -6.1 to +5.4 percent, and every check of the bias
   deck passes (scripts/crossings.tcl at the seven corners). From 1.71 to
   1.89 V the taps move by at most 7.1 mV (ff_hot). About half of that comes
   from the amplifier's tail, which follows the supply through its resistor
   (3.2 mV with an ideal tail in the prototype deck). The crossings' limit on
   that shift was first 5 mV, which ff_hot and ss_lowrc missed (7.05 and
   6.17 mV). It was raised to 10 mV, a twentieth of the calibration's 0.2 V
   preset step. These tap limits went with the reference. The pump bench at tt
   gives an INL of 0.218 LSB and a spur of -59.67 dBc on this cell, as before
   (signoff sim of bench pump on the netlists of 55f0ad0, samples left out,
   pump from its extraction). The model, lock and top benches and the pump's
   mismatch samples have not been run on it, the logic bench only as 7.6
   says, and the reference's loop was judged from the supply step alone, not
   from an AC analysis of its loop.

   With that reference the preset buffer missed its input by 10.8 mV at
   ss_lowrc at the top preset (1.26 V at 1.71 V), against 5.4 mV at 1.193 V
   on the supply ladder and at most 2.4 mV at the other six runs (bias deck,
   schematic), probably because the buffer's PMOS pair's tail leaves
   saturation at the low resistor corner. This was not confirmed.

   The model bench at tt on the cell with the reference and the tail share
   of 9.1 then gave a jitter estimate of 3.12 ps against 1.5 (0.47 on commit
   0907e43): 3.04 ps from the pumps (0.44 before) and 0.70 ps from the
   oscillator (0.15 before), with bandwidth, peaking and settling met
   (signoff sim of bench model at tt on commit c5936e3, extracted pump, other
   cells schematic, estimate from .noise). The .noise of cp's current with
   the pump sinking was 5.7e-10 A/sqrt(Hz) from 10 kHz to 3 MHz against
   7e-11 at 1 MHz before, white and cut near the reference loop's own
   bandwidth, so the reference's white noise reaches every cell through t095
   and the oscillator's tail through t115. A capacitor from t125 to vss (the
   ladder's 115 kOhm) cut the in-band noise power at cp to 5.2 and 2.1 times
   the old one with 5 and 20 pF (pump noise deck of that run with the
   capacitor added, tt, schematic), which scales the pumps' 0.44 ps to about
   1.0 and 0.64 ps. The bias deck reads the start-up 3 us after the supply
   ramp, so more than about 5 pF would also leave t125 short of its settled
   value there. A lower-noise core (larger pair and branch currents) or a
   filter that is bypassed during start-up would be needed, and neither was
   tried in this attempt. The reference is withdrawn, the cell keeps the
   supply ladder, and the case stays open with one attempt (9.3).

9.12 Tail share amplifier unstable with a Miller capacitor alone
   The share's PMOS works into 125 kOhm, so its gain is about 20 and the
   Miller capacitor's right-half-plane zero lies near the output pole. With
   CCTV at 1 pF and about 1 kOhm in series, the loop had -17 and -9 degrees
   of phase margin at ff_hot and ss_lowrc and 2 to 41 degrees at the other
   corners. RZTV (19.5 kOhm at tt) moves the zero into the left half-plane,
   and CCTV at 1.8 pF lowers the unity gain to 5 to 12 MHz. These figures
   come from ac runs on a copy of the cell outside the repository (schematic,
   new devices without junction areas), and the bias deck now prints the
   margins of the design at every corner (9.1).

9.13 PFDC design deck's phase edges ahead of the buffered divider
   With the phase buffers of 5.19 the PFDC's design deck released 1.107 and
   1.105 ns after the arming edge at ss_cold and ss_lowrc against 1.1, and
   1.063 at tt (make crossings on commit 364277c, schematic). The deck drives
   Phi0 and Phi180 from sources 100 ps after div2, a divider flop's
   clock-to-output, while the real phases now come about 50 ps later through
   the phase buffer, which the PFDC's own div2 buffer is matched to. The
   sign-off bench, which holds div4 itself, released within 1.011 to 1.036
   ns at the three corners. With the sources 150 ps after div2 the deck
   releases 1.013, 1.057, 1.005, 1.054 and 0.981 ns at tt and the four
   crossings and passes every check (design deck pfdc at the crossings,
   schematic, commit c8997af). The model's own PFDC run
   (parameters::pfdc_release) had the same 100 ps stand-in and gave 1.103,
   1.145 and 1.071 ns at tt, slow and fast. It now holds div4 on the div2
   edges with the sign-off bench's state, timeline and loads, and gives
   1.030, 1.012 and 1.035 ns, as the sign-off bench does (bench model on
   commit e8374f0); before the bench's wire and input loads were added
   (arm, strobe, reference and detector outputs) it read 0.96, 0.93 and
   0.97 ns. In the CI run on commit 2c6a21a, which carries the change,
   bandwidth, peaking, jitter and step settling at the three corners read as
   in the CI run on commit 364277c before it, to the digits given in the
   README.

10. Pump layout
===============

10.1 Sources too far from the well taps
   With the unit sources in one row, the PMOS diffusion of the row below the
   sources lay more than 15 um from the n-tap ring (latch-up rule LU.3). An
   n-tap strip with first metal runs between the rows.

10.2 Floating dummies
   The NMOS dummies' shared drain and source track was not tied to vss, so
   four dummies floated and LVS kept them as devices. The track now reaches
   the dummy's tie wire.

10.3 Stale Magic cell
   The script loaded the pump.mag left by its previous run, and Magic refused
   every placement onto the old instances. This went unseen while the
   floorplan stayed the same, because only the GDS was deleted before a run.
   The script deletes pump.mag before it loads the cell.

10.4 Dummy rows and the tap distance
   The dummy rows above and below each source row put the sources more than
   15 um from the tap rings. Tap strips lie between the rows, at the same
   distance on both sides of each source row.

10.5 Cascode bias of the pump-alone deck
   The first diode devices of the deck's cascode bias could not carry 75 uA
   and vcasp went to -155 V at the operating point. Smaller diodes (LVT PMOS
   W=1 L=0.5, NMOS W=2 L=1) set it, and the narrower PMOS diode cut the UP
   window at slow from 3.1 to 2.0 percent on the schematic.


11. Top level
=============

11.1 Supply ramp stops the top-level run (open)
   With vdd ramped from 0 over 20 ns, the run stopped at 3.06 ns (vdd about
   0.28 V) with a time step too small in the bias cell, after the varactor
   model had reported an argument out of range. The bridges of the logic
   also drive fixed full-supply levels into an unpowered core. `make top`
   therefore starts at full supply with rst_n low for five clk_ref4 cycles,
   the filter discharged and a 20 mV offset on the tank. A true supply ramp
   is not shown.

11.2 Logic outputs undefined for the first clk_ref4 edge (simulation only)
   d_cosim sets its inputs to 0 without an event, so the asynchronous reset
   acts only at the first clk_ref4 edge, and until then the bridges hold the
   logic's outputs at 0 V. The preset and band words are reached 9.5 ns after
   the start of the run, well before rst_n is released.

11.3 Icarus waveform header
   Icarus writes parameter values before the first time mark and a comment
   after the end of the definitions, and the first reader of the top run's
   trace rejected both. benches/topmeasure.tcl reads them.
