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

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit a8a014f with an empty HOME (8 cores), where the model took the pumps' step record with the pulses on and R3 and C2 went to half and 0.8 of their values (doc/failures.rst 8.8); the commits after it change the documents, the plots and two labels in xschem/lpf.sch (the netlists are identical), and one (f2f53a3) tidies the pump step's deck naming and the model's settings, with the same records (checked on a 20-cycle record at slow) and one printed label renamed. The pump is simulated from its drawn layout (Magic's extraction, capacitance only, fingers merged into one device a group); every other circuit is its schematic (xschem netlists with junction areas and labelled wire-load estimates). The model rows come from the phase-domain model with every parameter measured by block runs at the same corner, the oscillator's tuning in its fast and slow parts and the pumps' transfer from their step record with the pulses on (which holds the dump node and the bias cell's loads on cp) included, and its jitter is an estimate from simulated device noise. Rows that are not met or have no bench yet are listed, with their reasons, in `signoff/pending`.

| Row | Figure | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|---|
| band_low | lowest frequency in the window (GHz) | at most 1.95 | 1.816 | 1.709 | 1.920 | schematic, vco |
| band_high | highest frequency in the window (GHz) | at least 2.05 | 2.202 | 2.081 | 2.290 | schematic, vco |
| band_overlap | smallest overlap of adjacent bands (MHz) | at least 10 | 38.1 | 20.6 | 44.2 | schematic, vco |
| bandwidth_low, bandwidth_high | closed-loop bandwidth, Icp times the pumps' transfer from their step record over the bare filter (MHz) | 5 to 12 | 6.69 | 6.96 | 6.20 | model, model |
| peaking | closed-loop peaking (dB); beside it, fitted to the lock bench's transistor step, printed only | at most 1.5 | 0.88; 1.00 | 1.23; 1.51 | 0.99; 0.97 | model, model; extracted pump, lock |
| jitter | integrated jitter 10 kHz to 100 MHz, estimate (ps rms) | at most 1.5 | 0.47 | 0.58 | 0.49 | model, model |
| jitter_stretch | the same, stretch row | at most 1.0 | 0.47 | 0.58 | 0.49 | model, model |
| step_settling | error left 0.5 us after a one-LSB step, worst of 64 and the shifted coarse steps (ps) | at most 12 | 6.06 | 5.15 | 5.52 | model, model |
| step_slips | cycle slips over the steps | 0 | 0 | 0 | 0 | model, model |
| reference_spur | 250 MHz spur from the pump current through the filter and Kvco, worst code (dBc) | at most -40 | -44.66 | -48.12 | -43.09 | extracted pump, pump |
| rotation_inl | end-point INL over the 32 codes, worst of both window ends (LSB) | at most 0.6 | 0.202 | 0.258 | 0.257 | extracted pump, pump |
| rotation_inl_mismatch | the same over ten mismatch samples at tt (LSB) | at most 0.6 | 0.124 to 0.243 | | | extracted pump, pump |
| rotation_inl_stretch | the same, stretch row (LSB) | at most 0.3 | 0.202 | 0.258 | 0.257 | extracted pump, pump |
| pump_window (signoff/pump.toml) | change of the UP and DN currents over cp 0.65 to 1.05 V, worst corner (percent) | at most 2.5 | 1.08 (worst of the three corners) | | | extracted pump, pump_alone |
| lock_typical, lock_corners | peak-to-peak reference-to-Phi0 offset, last 100 ns, step in the worse direction (ps) | at most 12 | 2.20 | 0.85 | 4.41 | extracted pump, lock |
| lock_position_typical, lock_position_corners | reference place against code 21 (LSB) | at most 0.6 | 0.127 | 0.206 | 0.014 | extracted pump, lock |
| power | supply power in lock (mW) | at most 36 | 19.1 | | | extracted pump, lock |
| model_agreement | model against transistors after a one-LSB phase step in lock at the rule's icp_scale (3, 5, 3), the step earlier at tt and slow and later at fast (percent of the step) | at most 20 | 1.20 | 2.23 | 3.56 | extracted pump and model, lock |
| lock_agreement_project (project row) | the same figure held to 10 percent | at most 10 | 1.20 | 2.23 | 3.56 | extracted pump and model, lock |
| logic_bench, logic_scenarios | failed self-checks, scenarios run on the three corners' plants | 0, at least 5 | 0, 27 | | | RTL, logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | | RTL, reset |
| flow_derate | on-chip variation derate, early and late (percent) | at least 5 | 5 | | | routed logic, flow |
| flow_setup_slow, flow_hold_slow | setup and hold slack at the slow corner (ns) | at least 0 | 0.762, 0.324 | | | routed logic, flow |
| flow_setup_fast, flow_hold_fast | setup and hold slack at the fast corner (ns) | at least 0 | 2.705, 0.123 | | | routed logic, flow |
| flow_routing | detailed-route violations | 0 | 0 | | | routed logic, flow |
| retime_torn_codes, retime_glitches (project rows) | torn codes, glitches over the coarse and fine steps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, retime |
| decode_steady_swing, decode_pattern (project rows) | worst swing of a select that keeps its level over 65 code steps up and down, the four coarse steps included (mV); selects at the wrong level | at most 180, 0 | 2.95, 0 | 2.65, 0 | 3.15, 0 | schematic, decode |
| pfdc_release_early, pfdc_release_late (project rows) | PFD release after the arming edge (ns) | 0.9 to 1.1 | 1.030 to 1.031 | 1.011 to 1.012 | 1.035 to 1.036 | schematic, pfdc |
| pfdc_pairing_errors (project row) | wrong pairings over the four coarse steps, reference 100 ps either side | 0 | 0 | 0 | 0 | schematic, pfdc |
| clkdiv4_division, clkdiv4_phase (project rows) | mid-cycle samples over twenty input cycles with a wrong division, with a wrong phase output | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, clkdiv4 |

The pump is drawn in Magic (`layout/pump.tcl`): sixteen cascoded unit cells and the replica in one common-centroid row with dummy columns at its ends and dummy rows above and below each source row, 403.0 x 124.8 um, DRC-clean in the kit's KLayout deck and in Magic's full rules and matched by LVS under `signoff run signoff/pump.toml`. The INL against code at tt, before (first-cut pump on the schematic, commit f7d1371) and after (the drawn pump with W=6 switch units, bench pump at tt in the CI run named above), is shown below.

![Layout of the pump](doc/pump-layout.png)

![Rotation INL against code at tt](doc/pump-inl-tt.png)

The lock run starts at code 21 at the lock position that 32 ns open-loop runs on the same deck find, with the divider and both retime ranks set by initial conditions (doc/failures.rst 6.7 and 6.20). The bench applies the logic's calibration to the deck's own frequencies and closes the loop at the icp_scale that it gives, as the product's calibration leaves it (doc/failures.rst 6.29). The first open-loop run sits at the search preset (preset_sel 3, at the level that the bias cell gives at the corner's supply), and its count over the logic's 512-cycle window, taken with the model's counter start phase, picks the pair of presets. Runs at that pair give the two calibration counts, and the logic's rule, run by the model's own code (`python3 -m model calibrate`), gives icp_scale. The pair brackets the lock voltage, so the start voltage and the divider's phase at enable are taken between its two runs. The open-loop runs read the frequency over 24 to 32 ns, after the oscillator's start-up (6.18 and 6.24), and the bench prints icp_scale, loop_gain_ratio and the margin of each of the rule's two decisions in counts (6.25). The rule gives 3, 5 and 3 at tt, slow and fast. On the cells before the dump node's fix, slow's scale of 5 (`make lock-scale`, not in CI) read model_agreement of 20.00 percent, 24.96 with the step reversed and 20.76 at icp_scale 6 (doc/failures.rst 6.25 to 6.28), and on the cells before the loads on cp were carried, 11.57 percent (commit 43a2a36, 8.7). The closed run lasts 400 ns after enable, with trap and steps of at most 10 ps, and 40 ns after enable the reference source steps one LSB (125 ps), earlier at tt and slow and later at fast, the worse direction at each corner in the reversed-step runs (doc/failures.rst 6.30). The model runs the same step from the deck's offset and frequency error just before it, with the oscillator's tuning in its two parts from the bench's own step run and the pumps' dump node and the loads on cp from its own block runs, and model_agreement compares the two responses from the step, each about its own settled value (6.21 to 6.23). The hold rows are read in the last 100 ns. The offsets are those of a noiseless transient, so they are settling and ripple, not random jitter. The lock at tt is shown below with the model's response to the same step (bench lock in the CI run named above).

![Lock transient at tt, transistors and model](doc/lock-tt.png)

Each div4 output flop drives a two-stage buffer whose last stage is refbuf's output stage scaled for the phase net's load, so both inputs of each PFD see the same edge (35 to 44 ps 20-80 percent rises in the lock runs), and the PFDC takes div2 through a matched buffer, so arm and the strobe move with the phase edges (doc/failures.rst 5.19). Before, Phi0 rose four times slower than ref_p and the PFDs' DN lagged by about 35 ps, which put the lock at code 21 0.32 to 0.45 LSB from its place. The five planted faults (the filter resistor drawn at half width, two oscillator bank bits swapped, watch raised during acquisition, clkdiv4 dividing by two, and pump Q's DN wire in the drawn pump without its mirror) each turn their row or check from pass to fail in the same run. The logic bench runs on plants made from the model bench at each corner on the current cells and lists no miss; the kvco_high case at slow, once a listed miss at 0.935 of nominal loop gain, calibrates to 1.028 on them (doc/failures.rst 7.6). The oscillator bench and the model bench also gave the figures below.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock band, lock vctrl on the lock deck (V) | 4, 0.822 | 6, 0.983 | 1, 1.019 |
| Kvco at 0.65 and 1.05 V (MHz/V) | 111, 121 | 112, 93 | 84, 116 |
| Kvco at lock, DC (MHz/V), model bench | 120.0 | 107.7 | 114.3 |
| fast fraction of the tuning, slow time constant (ns), model bench | 0.885, 237 | 0.911, 153 | 0.863, 157 |
| the same, lock bench's own step run | 0.890, 221 | 0.955, 37 | 0.867, 140 |
| vctrl node capacitance (pF) | 1.78 | 1.18 | 1.90 |
| icp_scale set by the model's calibration, Icp there (mA) | 3, 1.21 | 5, 1.14 | 3, 1.52 |
| pumps' step record at code 21, model bench: charge into the filter in cycles 0, 1, 10 and 79 after a 20 ps step, over the DC current times the step | 0.816, 0.779, 0.960, 0.961 | 0.757, 0.683, 0.954, 1.055 | 0.790, 0.791, 0.937, 0.937 |
| the record's fit at code 21: gain, fast fraction; lags (fraction at tau in ns); largest difference from the record at 2 to 12 MHz (dB, degrees) | 0.958, 1.094; -0.449 at 2.0, 0.371 at 11.7, -0.017 at 206; 0.05, 0.5 | 1.092, 1.026; -0.558 at 2.0, 0.438 at 18.2, 0.095 at 320; 0.11, 1.2 | 0.938, 1.116; -0.683 at 2.0, 0.474 at 4.8, 0.093 at 11.7; 0.04, 0.7 |
| pumps' gain at code 21 from the pump-gain run, 10 cycles an error (charge per unit of phase error over the DC current), model bench | 0.953 | 0.982 | 0.947 |
| pumps' dump node at code 21 with the pulses off: charge per volt S (pF), mean delay d of vrep (ns), model bench | 0.979, 5.43 | 1.474, 7.15 | 0.919, 4.00 |
| peaking (dB), bandwidth (MHz) and phase margin (deg) of the loop from the pulses-off runs (pump gain, dump node, loads on cp) instead of the record, model | 0.90, 6.40, 62.8 | 0.97, 6.67, 57.6 | 0.98, 6.16, 65.4 |
| cp node's own capacitance (pF); loads on cp, C (pF) behind tau (ns), model bench | 0.19; 0.24, 1.9; 0.30, 651 | 0.22; 0.27, 2.7; 0.35, 833 | 0.18; 0.21, 1.3; 0.26, 475 |
| icp_scale of the lock bench's closed run, the rule's scale on the lock deck | 3, 3 | 5, 5 | 3, 3 |
| fit of the lock step in CI's direction: gain, delay (ns), peaking (dB), printed only | 0.92, 5.0, 1.00 | 0.92, 9.1, 1.51 | 0.94, 1.0, 0.97 |
| the same in the other direction on the cells before the replica's 0.5 us average (`make reversed-step` on commit be6b640, doc/failures.rst 6.30; not rerun) | 0.99, 0.0, 0.90 | 1.00, 4.5, 1.33 | 0.93, 2.1, 1.08 |
| the same before the dump node's fix (CI on commit 6a1a8c5) | 0.90, 3.0, 1.38 | 0.83, 9.6, 1.81 | 0.93, 2.2, 1.32 |
| static and fast supply pushing, model bench (MHz/V) | -69.1, -108.9 | -74.6, -97.5 | -89.1, -105.3 |
| jitter of a 10 mV supply tone at 1, 10 and 100 MHz, model (ps rms) | 12.3, 7.7, 0.62 | 9.8, 7.0, 0.55 | 12.2, 7.2, 0.60 |
| phase margin (deg), unity gain (MHz) | 61.8, 4.17 | 54.2, 4.23 | 64.9, 4.06 |
| jitter of oscillator and pumps, estimate (ps rms) | 0.10, 0.45 | 0.25, 0.51 | 0.31, 0.38 |

The closed deck's jitter transfer (`make jitter-transfer CORNERS="tt slow fast"`, outside CI; schematic with the pump extracted, against the linear model from each run's own block runs) is summarised below, before the replica amplifier's fix (runs on commit e653cc4, fit as on commit cd5125c) and after it (runs on the tree of commit abde6cb), with the tables in doc/failures.rst 8.8. Before, the transistor loop had more gain than the model above 4 MHz at every corner, all of it in the pump half, where a block run of that half found the replica amplifier's loop. The replica now averages cp over 0.5 us, below the band. After it tt and fast agreed within 0.5 dB at every tone, but at slow the pump half still lagged the model by 4 to 9 degrees, which block runs of that half put in the pumps' dump node with the pulses on, and the transistors' highest tone read 1.86 dB. The model now takes the pumps' transfer from a step record with the pulses on (`parameters::pump_step`, model/pumpstep.py); with records from scratch decks on the same tree added to those runs' block parameters, the model follows those runs within 0.19, 0.35 and 0.20 dB at tt, slow and fast, and it put the peaking at slow at 1.57 dB, so R3 went to half its length and C2 to 0.8 of its value. A closed run at slow on that filter (run1's tones only, tree of commit a8a014f) reads 1.48 dB at 3.5 MHz, 0.28 dB over the model, with the pump half within 0.10 dB and 1.7 degrees of the model's. The tones start at 3.5 MHz, above the peak that the model puts near 3.1 MHz at slow and lower at tt and fast, so no corner gives a measured transistor peak; tt and fast were not run on the new filter.

| Figure | tt | slow | fast |
|---|---|---|---|
| peaking of the model beside these runs (dB), after; with a step record at code 21 from scratch decks on the same tree added to the same runs' block parameters (model) | 0.97; 0.97 | 1.15; 1.57 | 1.03; 1.07 |
| largest transistor gain over that model with the step record, on the same runs (dB) | 0.19 | 0.35 | 0.20 |
| closed run at slow on the filter with R3 halved and C2 at 0.8 (3.5, 5.5, 8 MHz): transistors (dB), over the model (dB) | | +1.48, -0.16, -4.89; +0.28, +0.24, +0.08 | |
| highest tone of the transistor jitter transfer (dB at MHz), before; after | 0.29 at 3.5; 0.61 at 3.5 | 1.69 at 4.5 to 5.0; 1.86 at 3.5 | 0.08 at 3.5; 0.35 at 3.5 |
| largest transistor gain over the model's (dB at MHz), before; after | 2.66 at 10; 0.47 at 6.5 | 2.88 at 8; 1.02 at 5 | 1.96 at 12; 0.31 at 5.5 |
| transistor open-loop gain over the model's, 3.5 to 12 MHz, after (dB; degrees) | 0.02 to 0.11; -1.8 to -6.8 | -0.54 to 0.08; -5.5 to -11.7 | -0.10 to 0.01; -1.6 to -5.2 |
| transistor oscillator half over the model's, every tone (dB), before | -0.01 to 0.06 | -0.14 to 0.03 | 0.03 to 0.07 |

The CPU minutes of each bench in that run are listed below. CI took 91 minutes of wall time and 352 CPU minutes on 8 cores and ended green: SIGNOFF PASS for minrot (37 of 37 rows met, the four faults caught) and SIGNOFF PASS for the drawn pump. Only SIGNOFF PASS is signed off. That is over the 75 minutes that architecture section 9 allows, and within the 120 at which CI stops. Two things made it: a closed jitter-transfer run at slow (one ngspice process) shared the machine with the first 40 minutes of the rows, which took 43 minutes, and the four faults took 44 minutes, because the filter fault runs the model bench at all three corners and the bench now takes 19 to 21 CPU minutes (the pump step records add about 8.5), with its fast corner started only when a core came free after the other faults' benches. A faster model bench (the step records' two runs side by side, or fewer pulses-off runs) is open. The longest run is the lock bench at fast (39.6 CPU minutes), within the 50 a corner of architecture section 9. A 2-core machine would need about 180 minutes for the same run; no 2-core run has been made.

| Bench | tt | slow | fast |
|---|---|---|---|
| vco | 2.1 | 2.1 | 2.5 |
| retime | 1.5 | 4.0 | 1.3 |
| pfdc | 2.0 | 1.9 | 2.0 |
| decode | 1.7 | 1.6 | 1.8 |
| clkdiv4 | 0.1 | 0.1 | 0.1 |
| model | 20.3 | 19.4 | 20.9 |
| pump (ten samples at tt) | 4.9 (4.3 to 5.0) | 4.9 | 5.1 |
| lock (closed run alone) | 39.3 (22.8) | 36.9 (21.2) | 39.6 (23.9) |
| logic, reset | 0.6, under 0.1 | | |
| flow (no corner) | 8.0 | | | | |

CI on a clean clone of commit 2cbe7fb, which changes only the documents and runs the same netlists, took 115 minutes of wall time and 424 CPU minutes on 8 cores with an empty HOME, and ended red. Its 37 rows passed with every figure of the table above, the drawn pump ended in SIGNOFF PASS and the unit tests passed, but minrot ended in SIGNOFF FAIL: the filter fault runs the model bench at all three corners on two cores, and it had not finished after signoff's 60 minutes (doc/failures.rst 6.31). In that run the model bench took 25.9, 25.7 and 29.8 CPU minutes at tt, slow and fast in the rows and 34.0, 32.4 and 27.2 in the fault, and the lock bench, the longest run, 49.1, 44.7 and 50.6, the last over the 50 a corner of architecture section 9 (6.24).

The closed-loop run took 21.2 to 23.9 CPU minutes alone in the CI run named above, with a closed run outside CI on the same machine for part of it, within the 30 minutes that the specification allows for a run on transistors; it took 18.6 to 20.0 in the CI run on commit abde6cb and 21.3 to 38.7 in earlier CI runs of the same deck. The specification's two-run scheme would keep cml2cmos and clkbuf on transistors at 2 GHz and save little, so the whole loop stays on transistors at every corner (architecture section 9).

## Running it

Two commands do all the set-up on a fresh machine (Debian with the sky130A kit under `PDK_ROOT` and the `signoff` command installed). The first runs the closed loop on transistors at the typical corner on the netlists that sign-off runs (the drawn pump from its extraction, every other cell from its schematic, as the run prints) under the same ngspice start-up settings as sign-off, shows its progress in CPU minutes, prints its figures and writes the lock-transient plot, with the model's response over it, to `build/lock-tt.png`. The second passes the tests.

```
make setup lock
make setup test
```

`make test` runs the Tcl and Python unit tests, synthesises the logic with Yosys (failing on any latch), draws and extracts the pump, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The project needs the `signoff` command, which judges every row of the specification. Only its last line `SIGNOFF PASS` is signed off. A failed row listed in `signoff/pending` turns that line into `SIGNOFF OPEN`, which is not signed off. Today the file holds no item, since every row is met and every cell and fault is built. Both configurations ended in `SIGNOFF PASS` in the CI run on commit a8a014f; in the CI run on commit 2cbe7fb minrot ended in `SIGNOFF FAIL`, because the filter fault ran past its time-out (Results).

Other targets are listed below.

| Target | What it runs |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlist/` |
| `make layout` | the pump drawn in Magic by `layout/pump.tcl` into `build/layout/pump.gds` |
| `make extracted` | Magic's extraction of the pump through `signoff extract`, with its fingers merged for the loop's benches |
| `make lock CORNER=slow` | the closed loop at another corner |
| `make jitter-transfer CORNERS="tt slow"` | three closed runs a corner with no step and the reference's rising edges phase-modulated by three seeded 10 ps tones each (3.5 to 12 MHz), side by side; each run fits Phi0's edges and vctrl at every tone beside the model's linear loop from its own block runs, and the corner's table and plot go to `build/jitter-transfer/CORNER/` (`scripts/jitter_transfer.py`; about 90 to 100 CPU minutes a run on the tree of commit abde6cb, 75 to 86 of them the closed run; outside CI) |
| `make pump-half CORNER=slow VARIANT=asbuilt` | the loop's pump half alone (PFDs, pumps, bias and filter with Phi0 and Phi180 from div4 on a fixed clock) at the jitter-transfer tones and a closed run's operating point, against the model's pump half; VARIANT takes one mechanism out (`ibn_held`, `vrep_cp`, `vrep_average`, `vrep_input`, `no_cp_loads`) (outside CI) |
| `make lock-behavioural` | the same lock bench on behavioural blocks (loop values only) |
| `make lock-scale CORNER=slow SCALE=6` | the closed loop at another icp_scale than the calibration gives, for a rule's margin under two counts (outside CI) |
| `make reversed-step CORNER=slow` | the closed loop stepped one LSB later and one LSB earlier in two run folders side by side, then both directions' figures and the half difference and half sum of the two runs against the model's (`scripts/reversed_step.py`); `PLUS=FOLDER` takes the later step from a finished lock run (outside CI) |
| `make model CORNER=fast` | the block runs at one corner, then the model's rows and its phase-noise plot |
| `make logic`, `make reset`, `make synth` | the logic's scenarios, its reset test in Icarus, its synthesis |
| `make crossings` | every block's design deck at tt and at the four crossings, two at a time, into `build/crossings/results.md` (about 4 CPU hours, outside CI) |
| `make tuning` | every band's frequency against vctrl at tt, slow and fast into `doc/tuning-curves.png` and `doc/tuning_curves.txt` (about 38 CPU minutes, outside CI) |
| `make top` | the top level (`spice/minrot.spice`) at tt from power-on to the first band word, the logic in Icarus through d_cosim (about 54 CPU minutes, outside CI) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed at slow and fast with a 5 percent derate (bench flow) |
| `make block DECK=benches/blocks/pfd.sp CORNER=tt` | one design deck of a block |
| `signoff sim signoff/minrot.toml vco --corner tt` | one sign-off bench at one corner |
| `signoff sim signoff/minrot.toml pump --corner tt --samples 0` | the pump bench at one corner without its mismatch samples |
| `signoff run signoff/pump.toml` | the drawn pump alone: DRC, LVS, extraction and its window row |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the fifteen leaf cells |
| `layout/` | the pump's Magic script |
| `spice/` | the top level `minrot.spice`, the analog core above the leaves, and the coil model |
| `flow/` | the logic's stock OpenROAD flow: configuration, constraints, driver and report readers |
| `rtl/`, `tb/` | the logic in SystemVerilog, its self-checking bench with the model's plant, its reset test |
| `model/` | the phase-domain model in NumPy and SciPy |
| `benches/` | sign-off benches (`vco.sp`, `pfdc.sp`, `clkdiv4.sp`, `model.tcl`, `pump.tcl`, `lock.tcl`, `logic.tcl`, `reset.tcl`, `pump_alone.sp`), the top-level run (`top.tcl`), their measurement code and the design decks of each block |
| `signoff/` | sign-off configurations (`minrot.toml` of kind models, `pump.toml` of kind analog for the drawn pump), the locked limits and the pending list |
| `scripts/` | netlist, corner, crossing, CPU-time and plot helpers |
| `tests/` | unit tests of the measurement code and the model, their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures, crossings and plots |
