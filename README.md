# minrot

minrot is a phase-rotating integer-N LC charge-pump PLL in SKY130 that clocks the network-on-chip fabric of a many-core SoC. It multiplies a 250 MHz reference by 8 to 2.0 GHz, and a 5-bit code places the output edge anywhere over the 4 ns reference cycle in 125 ps steps. Two tristate PFDs compare the reference with the divider's complementary outputs Phi0 and Phi180, and sixteen unit current cells are steered between their two charge pumps, so the loop locks where the weighted charges cancel. A transistor-level PFD controller re-arms both PFDs after every change of the coarse bit, so the lock point is deterministic (X. Jin et al., "A 1.25 GHz Low Power Multi-phase PLL Using Phase Interpolation between Two Complementary Clocks", JSTS, 2015, sections II and III).

## Block diagram

```
 ref ─► refbuf ─┬──────────► pfd P ◄──────────── Phi0 ───┐
                ├──────────► pfd Q ◄──────────── Phi180 ─┤
                │              ▲ arm, strobe (pfdc)      │
                │   up/dn P, Q │                         │
                │              ▼                         │
 code[4:0] ─► retime ─► decode ─► pump (16 cells) ─► lpf ─► vctrl ─► vco + coil ◄─ band[2:0]
                ▲ ref fall, strobe   ▲ bias (V/R, replica, icp_scale)    │
                │                                                        ▼
                └─► clkdiv4 ─► logic (62.5 MHz)            cml2cmos ─► clkbuf ─► clk_out 2 GHz
                                                                        │
                                 Phi0, Phi180 ◄── div4 ◄── div2 ◄───────┘
```

## Results

Every figure below comes from the schematics (xschem netlists with junction areas and labelled wire-load estimates, no extracted layout), in the sign-off run of `make test` on commit 6b08215. The oscillator and retime rows are from their own benches, the lock rows from the closed loop on transistors at each corner. Rows that are not met or have no bench yet are listed, with their reasons, in `signoff/pending`.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| band_low | lowest frequency in the window (GHz) | at most 1.95 | 1.816 | 1.709 | 1.920 | schematic, bench vco |
| band_high | highest frequency in the window (GHz) | at least 2.05 | 2.202 | 2.081 | 2.290 | schematic, bench vco |
| band_overlap | smallest overlap of adjacent bands (MHz) | at least 10 | 38.1 | 20.6 | 44.2 | schematic, bench vco |
| lock_typical, lock_corners | peak-to-peak reference-to-Phi0 offset, last 100 ns (ps) | at most 12 | 2.1 | 8.4 | 3.5 | schematic, bench lock |
| lock_position_typical, lock_position_corners | reference place against code 21 (LSB) | at most 0.6 | +0.31 | +0.26 | +0.36 | schematic, bench lock |
| power | supply power in lock (mW) | at most 36 | 17.6 | | | schematic, bench lock |
| bandwidth, peaking, jitter, step rows, model agreement | | | pending | | | no model yet |
| reference_spur, rotation_inl | | | pending | | | no drawn pump yet |
| logic and flow rows | | | pending | | | no logic yet |

The lock run starts at code 21 with the reference one LSB late and the filter preset to the voltage that two short open-loop runs on the same deck give. It then runs 400 ns closed-loop with trap and steps of at most 10 ps. The offsets are those of a noiseless transient, so they are settling and ripple, not random jitter. The oscillator bench also gives the following figures at the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| band holding 2.0 GHz nearest the centre | 4 | 6 | 1 |
| vctrl for 2.0 GHz in that band (V) | 0.798 | 0.936 | 0.972 |
| Kvco at 0.65 and 1.05 V (MHz/V) | 111, 121 | 112, 93 | 84, 116 |
| vctrl node capacitance (pF) | 1.76 | 1.21 | 1.91 |
| tail current (mA) | 5.77 | 5.71 | 5.84 |
| differential tank amplitude (V peak) | 0.67 | 0.49 | 0.89 |

The project's own rows on the retime block (`retime_torn_codes`, `retime_glitches`) gave no torn code and no glitch at any corner over the steps 7 to 8, 23 to 24, 15 to 16 and 31 to 0 with the strobe 125 ps either side of the reference's falling edge.

The closed-loop run is the longest job. Its CPU time was 57, 54 and 59 minutes at tt, slow and fast, and CI took 70 minutes of wall time on 8 cores, where the three corners run side by side. The plan aims at 30 minutes for CI and sets 60 as its limit, so CI time is over both.

![Lock transient at the typical corner](doc/lock-tt.png)

## Running it

Two commands do all the set-up on a fresh machine (Debian with the sky130A kit under `PDK_ROOT` and the `signoff` command installed). The first runs the closed loop on transistors at the typical corner under the same ngspice start-up settings as sign-off, shows its progress in CPU minutes, prints its figures and writes the lock-transient plot, with the model's response over it, to `build/lock-tt.png`. The second passes the tests.

```
make setup lock
make setup test
```

`make test` runs the Tcl and Python unit tests, synthesises the logic with Yosys (failing on any latch), runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The project needs the `signoff` command, which judges every row of the specification. Only its last line `SIGNOFF PASS` is signed off. While items stay in `signoff/pending` its last line is `SIGNOFF OPEN`.

Other targets are listed below.

| Target | What it runs |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlist/` |
| `make lock CORNER=slow` | the closed loop at another corner |
| `make lock-behavioural` | the same lock bench on behavioural blocks (loop values only) |
| `make model CORNER=fast` | the block runs at one corner, then the model's rows and its phase-noise plot |
| `make logic`, `make reset`, `make synth` | the logic's scenarios, its reset test in Icarus, its synthesis |
| `make crossings` | every block's design deck at tt and at the four crossings, two at a time, into `build/crossings/results.md` (about 85 CPU minutes, outside CI) |
| `make block DECK=benches/blocks/pfd.sp CORNER=tt` | one design deck of a block |
| `signoff sim signoff/minrot.toml vco --corner tt` | one sign-off bench at one corner |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the fourteen leaf cells |
| `spice/` | the analog core above the leaves, and the coil model |
| `rtl/`, `tb/` | the logic in SystemVerilog, its self-checking bench with the model's plant, its reset test |
| `model/` | the phase-domain model in NumPy and SciPy |
| `benches/` | sign-off benches (`vco.sp`, `pfdc.sp`, `model.tcl`, `lock.tcl`, `logic.tcl`, `reset.tcl`), their measurement code and the design decks of each block |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `scripts/` | netlist, corner, crossing, CPU-time and plot helpers |
| `tests/` | unit tests of the measurement code and the model, their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures, crossings and plots |
