# Jars

Jars is a regulated charge pump for a SKY130 image-sensor die. It doubles the 1.71 V to 1.89 V supply with a cross-coupled charge pump and regulates the pumped rail down to a quiet 2.8 V with a PMOS post-regulator, for the pixel reset drains at up to 100 uA from -40 C to 85 C. A hysteretic comparator flags power-good at 92% of the target. Everything after the doubler runs from the pumped rail (up to about 3.8 V) on g5v0d10v5 devices, and the clock generator runs from VDD on 1.8 V devices.

```
 CLK ─►┌────────┐ BP1 ┌─────────┐ VPUMP ┌──────────────────────────────────┐ VREG  ┌──────────────┐
 EN ──►│ clkgen ├────►│ doubler ├──────►│ regcore                          ├──┬───►│ 200 pF + R   │
       │ (VDD)  ├────►│ 2x50 pF │       │ enable/bias ─► ea ─► postreg     │  │    │ (the load)   │
       └────────┘ BP2 │ 100 pF  │       │                 (pass, divider)  │◄─┘    └──────────────┘
                      └─────────┘       │ VREF, IBIAS               PGTAP  │ VSENSE
                                        └──────────────────┬───────────────┘
                                                           ▼ PGTAP, IBPG
                                                     ┌──────────┐  PG
                                                     │ pgcomp   ├─────►
                                                     └──────────┘
```

## Results

RESULTS_TABLE

## Commands

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Python 3 and the sign-off command `signoff`, which the project needs as a tool and does not contain. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | Writes the top-level netlist and runs the whole circuit from EN at the typical corner, at 100 uA and with no load, printing its figures |
| `make test` | The tests that CI runs: pytest, then `signoff run` on every configuration in `signoff/` |
| `make size-ea` | The corner-based search of the error amplifier over 17 corners, logged in `runs/size-ea.log` |
| `make size-ea-full` | The same search with every corner simulated for every candidate, for the count comparison |
| `make check-ea` | The committed sizes at all 17 corners of the search, logged in `runs/check-ea.log` |
| `make -j3 review` | The benches behind the design review's findings at the three sign-off corners, logged in `runs/review-*.log` |

CI runs `.ci/run`, which installs what it needs, builds the netlist (`make`) and runs `make test`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, GND | supply | 1.71 V to 1.89 V | input supply and the one ground |
| CLK | input | VDD | 10 MHz pump clock |
| EN | input | VDD | enable, active high; low stops the pump, powers the regulator down and discharges VREG |
| VREF | input | 1.2 V | reference from the die |
| IBIAS | input | 10 uA into the pin | bias current, sunk by an NMOS diode |
| VREG | output | 2.8 V | regulated rail, 0 to 100 uA, with 200 pF of the user's decoupling |
| PG | output | VDD | power-good, high above 92% of 2.8 V |

EN must stay low for at least 2 us between enables, so that VREG discharges and power-good restarts from a cold output. The test-mode ports of the plan (TEST, WIN_LO, WIN_HI, SCAN_OUT, PASS, DONE) belong to logic that is not built yet.

## Design

The doubler's precharge NMOS pair sits in an isolated p-well whose body and deep n-well are on VDD, and each transfer PMOS well follows the higher of VPUMP and its own top plate. The clock generator drives the two bottom plates with complementary phases that cross at mid-swing, and each plate driver has break-before-make between its output PMOS and NMOS.

The regulator core holds the pass device off until EN is high and VPUMP is about 0.6 V to 1 V above VDD. While it waits, the pass gate is parked at the voltage of a replica that carries a tenth of 10 uA, and the amplifier's first stage is parked at its operating point. The amplifier's reference then rises through an RC soft start. The divider has 28 units of 10 kohm, with FB 12 units and PGTAP 13 units above ground, so VREG regulates at 1.2 V x 28/12 = 2.800 V and power-good rises at 2.585 V.

The error amplifier is a two-stage Miller amplifier with a PMOS input pair. Its sizes, the Miller network, the capacitor from the pass gate to VPUMP, the feed-forward capacitor and the soft start's resistor come from a corner-based search (`sizing/`), which simulates the amplifier in the regulator core's loop at 17 corners: every combination of process (ss, ff, sf, fs), supply end and temperature end, plus nominal. The search keeps a list of worst corners for each requirement, optimises with scipy against those lists only, then evaluates every corner, adds each new failing corner to its list, and repeats until no corner fails. It prints each figure with its worst corner after every full evaluation.

The requirements are design targets with margin over the specification: phase margin of at least 55 deg and gain margin of at least 10 dB at 0 and 100 uA, DC loop gain of at least 60 dB, output error within 1% at both loads and both ends of VPUMP, rejection of VPUMP of at least 30 dB at 10 MHz and 20 MHz, start-up within 8 us with under 1% overshoot, positive saturation margins, at most 30 uA in the amplifier, and the area of what it sizes at the nominal corner. The search is bounded by counts (100 optimiser evaluations a pass, 4 passes, seed 1) and keeps one ngspice process per corner for the whole run.

| Run | Log | Candidates | Corner simulations | Result |
|---|---|---|---|---|
| Corner-based search | `runs/size-ea.log` | 40 | 267 | every requirement met at all 17 corners after 3 full evaluations |
| Same optimiser, start and seed, every corner for every candidate | `runs/size-ea-full.log` | 41 | 697 | every requirement met at all 17 corners after 2 full evaluations |
| Committed sizes, no optimiser pass | `runs/check-ea.log` | 0 | 17 | every requirement met at all 17 corners |

The corner-based search needed 2.6 times fewer corner simulations than the full-corner search. Both searches ran on an earlier version of the regulator core's enable logic (no enable latch, a smaller replica of the pass device and a wider VPUMP detector). The committed sizes, rounded from the corner-based search, were checked again at all 17 corners on the committed core, which is the third run.

## Repository

| Folder | Contents |
|---|---|
| `design/` | One hand-written SPICE subcircuit per block |
| `xschem/` | Block symbols, the top-level schematic `jars.sch`, and the script that writes its netlist |
| `benches/` | ngspice testbenches |
| `sizing/` | The corner-based search, its measurements and the amplifier's problem |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | Logs of runs too long for CI |
| `doc/` | The design review table and notes on design failures |
| `tests/` | pytest tests and planted faults |

What is not met or not built yet is listed, with its reason, in `signoff/pending`.
