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

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit 5e54972 with an empty HOME (8 cores). The circuits are the schematics (xschem netlists with junction areas and labelled wire-load estimates, no extracted layout). The model rows come from the phase-domain model with every parameter measured by block runs at the same corner, and its jitter is an estimate from simulated device noise. Rows that are not met or have no bench yet are listed, with their reasons, in `signoff/pending`.

| Row | Figure | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|---|
| band_low | lowest frequency in the window (GHz) | at most 1.95 | 1.816 | 1.709 | 1.920 | schematic, vco |
| band_high | highest frequency in the window (GHz) | at least 2.05 | 2.202 | 2.081 | 2.290 | schematic, vco |
| band_overlap | smallest overlap of adjacent bands (MHz) | at least 10 | 38.1 | 20.6 | 44.2 | schematic, vco |
| bandwidth_low, bandwidth_high | closed-loop bandwidth (MHz) | 5 to 12 | 8.09 | 8.51 | 8.09 | model, model |
| peaking | closed-loop peaking (dB) | at most 1.5 | 0.95 | 0.94 | 0.86 | model, model |
| jitter | integrated jitter 10 kHz to 100 MHz, estimate (ps rms) | at most 1.5 | 0.51 | 0.58 | 0.61 | model, model |
| jitter_stretch | the same, stretch row | at most 1.0 | 0.51 | 0.58 | 0.61 | model, model |
| step_settling | error left 0.5 us after a one-LSB step, worst of 64 and the shifted coarse steps (ps) | at most 12 | 5.61 | 5.50 | 5.33 | model, model |
| step_slips | cycle slips over the steps | 0 | 0 | 0 | 0 | model, model |
| lock_typical, lock_corners | peak-to-peak reference-to-Phi0 offset, last 100 ns (ps) | at most 12 | 1.75 | 0.22 | 2.91 | schematic, lock |
| lock_position_typical, lock_position_corners | reference place against code 21 (LSB) | at most 0.6 | +0.34 | +0.39 | +0.37 | schematic, lock |
| power | supply power in lock (mW) | at most 36 | 17.7 | | | schematic, lock |
| model_agreement | model against transistors after a phase step (percent of the step) | at most 20 | 13.0 | 22.8 | 11.8 | schematic and model, lock |
| logic_bench, logic_scenarios | failed self-checks, scenarios run | 0, at least 5 | 0, 9 | | | RTL, logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | | RTL, reset |
| reference_spur, rotation_inl, rotation_inl_mismatch | | | pending | | | no drawn pump yet |
| flow rows | | | pending | | | no flow script yet |
| retime_torn_codes, retime_glitches (project rows) | torn codes, glitches over the coarse and fine steps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, retime |
| pfdc_release_early, pfdc_release_late (project rows) | PFD release after the arming edge (ns) | 0.9 to 1.1 | 1.012 to 1.015 | 0.996 to 0.999 | 1.015 to 1.017 | schematic, pfdc |
| pfdc_pairing_errors (project row) | wrong pairings over the four coarse steps, reference 100 ps either side | 0 | 0 | 0 | 0 | schematic, pfdc |

The lock run starts at code 21 with the reference one LSB late and the divider's state set by initial conditions, after two 16 ns open-loop runs on the same deck find the band and the lock voltage. It then runs 400 ns closed-loop with trap and steps of at most 10 ps. The offsets are those of a noiseless transient, so they are settling and ripple, not random jitter. The three planted faults (two oscillator bank bits swapped, the filter resistor drawn at half width, watch raised during acquisition) each turn their row from pass to fail in the same run. The oscillator bench and the model bench also gave the figures below.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock band, lock vctrl on the lock deck (V) | 4, 0.822 | 6, 0.968 | 1, 0.991 |
| Kvco at 0.65 and 1.05 V (MHz/V) | 111, 121 | 112, 93 | 84, 116 |
| vctrl node capacitance (pF) | 1.76 | 1.21 | 1.91 |
| supply pushing at the lock point (MHz/V) | -169 | -165 | -163 |
| icp_scale set by the model's calibration | 4 | 6 | 4 |
| phase margin (deg) | 55.2 | 54.6 | 58.2 |
| jitter of oscillator and pumps, estimate (ps rms) | 0.14, 0.48 | 0.21, 0.53 | 0.44, 0.41 |

![Lock transient at the typical corner, with the model's response](doc/lock-tt.png)

The CPU minutes of each bench in that run are listed below. CI took 52 minutes of wall time and 181 CPU minutes on 8 cores, against the plan's budget of about 195 CPU minutes and CI's limit of 120 minutes. On a 2-core machine the same CPU time needs at least 91 minutes of wall time, which leaves little of CI's 120, and the three lock corners alone hold 104 CPU minutes of it. No 2-core run has been made.

| Bench | tt | slow | fast |
|---|---|---|---|
| vco | 3.8 | 3.6 | 4.0 |
| retime | 3.0 | 8.5 | 3.0 |
| pfdc | 1.5 | 1.5 | 1.7 |
| model | 4.8 | 4.9 | 5.9 |
| lock (closed run alone) | 34.5 (30.7) | 32.5 (29.1) | 37.4 (33.0) |
| logic, reset | 0.4, under 0.1 | | |

The closed-loop run takes 29 to 33 CPU minutes a corner on a shared host, on the 30 minutes that the specification allows for a run on transistors, even with the KLU solver and the shorter search.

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
