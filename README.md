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

RESULTS

## Running it

Two commands do all the set-up on a fresh machine (Debian with the sky130A kit under `PDK_ROOT` and the `signoff` command installed). The first runs the closed loop on transistors at the typical corner, shows its progress in simulated time, prints its figures and writes the lock-transient plot to `build/lock-tt.png`. The second passes the tests.

```
make setup lock
make setup test
```

`make test` runs the Tcl unit tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The project needs the `signoff` command, which judges every row of the specification. Only its last line `SIGNOFF PASS` is signed off. While items stay in `signoff/pending` its last line is `SIGNOFF OPEN`.

Other targets are listed below.

| Target | What it runs |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlist/` |
| `make lock CORNER=slow` | the closed loop at another corner |
| `make lock-behavioural` | the same lock bench on behavioural blocks (loop values only) |
| `make block DECK=benches/blocks/pfd.sp CORNER=tt` | one design deck of a block |
| `signoff sim signoff/minrot.toml vco --corner tt` | one sign-off bench at one corner |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the fourteen leaf cells |
| `spice/` | the analog core above the leaves, and the coil model |
| `benches/` | sign-off benches (`vco.sp`, `lock.tcl`), their measurement code and the design decks of each block |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `scripts/` | netlist, corner and plot helpers |
| `tests/` | unit tests of the measurement code, with their cases |
| `doc/` | design review, design failures and plots |
