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
icp_scale0 to icp_scale2         in         pump current, (0.6 + 0.1 k) x 1.2 mA
preset_sel0, preset_sel1         in         preset level 0.75, 0.85, 0.95 or 0.85 V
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
pfdc       228      5           coarse synchroniser, arming count, strobe,
                                pairing monitor, pair_error latch
retime     246      4           two ranks with a synchronised load flag
decode     176      2           mirrored thermometer, one OAI21 a select
pump       174      14          sixteen steered 75 uA cells, two steering pumps
                                with drivers, replica cell
bias       76       0           beta multiplier, V/R pump reference, replica
                                amplifier, dump buffer, preset ladder
lpf        11       2           1.6 kOhm, 200 pF varactor C1, 3.5 pF, 5 kOhm
=========  =======  ==========  ==================================================

The coil (spice/coil.spice) is a pi model of 2.0 nH with a Q of 8 at 2 GHz
and 27 C. There is no EM solver on this machine, so its values are stated
assumptions.

4. Open items
=============

The PFDC releases the PFDs 1.24 to 1.47 ns after the arming edge instead of
1 ns, so at codes 0 and 16 the release is 0.53 to 0.72 ns from the reference,
short of the 0.875 ns the plan requires (schematic, design deck
benches/blocks/pfdc.sp at tt, slow and fast). The dump buffer misses cp by up
to 85 mV at the ends of the tuning window while it carries 1.2 mA (schematic,
design deck benches/blocks/pump.sp at tt). Both are recorded in
doc/failures.rst. The device counts above are read from the netlists that
`make netlists` builds.
