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

4.4 Release later than planned (open)
   arm is released 1.24 to 1.47 ns after the arming edge instead of 1 ns,
   which leaves 0.53 to 0.72 ns to the reference at codes 0 and 16 against the
   0.875 ns the plan requires. The closed-loop run at code 21 is not affected.
   A variant that set arm through a latch from the strobe was simulated at
   slow and fast and released at 1.24 and 1.17 ns, because the strobe itself
   lags the div2 edge by 0.23 to 0.33 ns through the loaded clock net. It was
   not kept. The next attempt must set arm from the div2 pin through one or
   two lightly loaded gates.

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

5.4 Dump buffer short of the window ends (open)
   The buffer's output gate cannot swing past about cp minus an NMOS
   threshold, so vrep misses cp by up to 85 mV at 0.45 and 1.25 V while it
   carries 1.2 mA. A wider output device brought it to that figure.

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

5.8 Short UP pulses lose charge (open)
   The 200 ps UP pulse of the lightly weighted pump still delivers about 15 fC
   less than ideal, because the PMOS steering pair crosses near 0.7 V where
   both halves are almost off. A make-before-break crossing would remove it.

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
