# Jars

Jars is a regulated charge pump for a SKY130 image-sensor die. It doubles the 1.71 V to 1.89 V supply with a cross-coupled charge pump and regulates the pumped rail down to a quiet 2.8 V with a PMOS post-regulator, for the pixel reset drains at up to 100 uA from -40 C to 85 C. A hysteretic comparator flags power-good at 92% of the target. Everything after the doubler runs from the pumped rail (up to about 3.8 V) on g5v0d10v5 devices, and the clock generator runs from VDD on 1.8 V devices.

```
 CLK ─►┌────────┐ BP1 ┌─────────┐ VPUMP ┌──────────────────────────────────────┐        ┌──────────────┐
 EN ──►│ clkgen ├────►│ doubler ├──────►│ regctl (schematic)                   │        │ 200 pF + R   │
       │ (VDD)  ├────►│ 2x50 pF │       │ enable latch, VPUMP detector, bias,  │        │ (the load)   │
       │        │ BP2 │ 100 pF  │       │ level shift, soft start, discharge   │        └──────▲───────┘
       │        │     └─────────┘  FULL │                                      │               │
       │        ├──────────────────────►│                                      │               │
       └────────┘                       └──────┬───────────────────────────────┘               │
                                               │ VREFSS, IBEA, IBREP, ENH, DISH, VOK, DISV     │
                                        ┌──────▼───────────────────────────────┐ VREG          │
                                        │ regcore (drawn)                      ├───────────────┤
                                        │ ea ─► postreg (pass, gate cap,       │◄──────────────┘
                                        │        divider), pass-gate park      │ VSENSE
                                        └──────────────────┬───────────────────┘
                                                           ▼ PGTAP, IBPG
                                                     ┌──────────┐  PG
                                                     │ pgcomp   ├─────►
                                                     └──────────┘
```

## Results

Figures from `signoff run signoff/jars.toml` on 2026-12-25, copied from the spec table of that run, which the run record "Sign-off run, 2026-12-25" keeps. Every measured figure is from the schematic: no layout is drawn or extracted yet, so the rows that the specification sets on the extracted core are judged here on the schematic. The run ended SIGNOFF OPEN: the rows not measured belong to the test-mode logic and the model, which are not built yet and stand on the pending list.

| Row | Limit | Worst | Unit | Where | Range | Run | From |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 to 2.8001 | signoff run, 2026-12-25 | schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8002 | V | slow iload=0.0001 | 2.8 to 2.8002 | signoff run, 2026-12-25 | schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.8002 | V | slow iload=0.0001 | 2.8 to 2.8002 | signoff run, 2026-12-25 | schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.8185 | V | slow iload=0.0001, 3sigma of 30 samples | 2.7839 to 2.8185 | signoff run, 2026-12-25 | schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 0.49 | mV | slow iload=0.0001 | 0.045 to 0.49 | signoff run, 2026-12-25 | schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 61.109 | deg | fast iload=0.0 | 61.109 to 84.856 | signoff run, 2026-12-25 | schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 8.7195 | us | slow iload=0.0001 | 8.7195 to 8.7195 | signoff run, 2026-12-25 | schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 8.7195 | us | slow iload=0.0001 | 7.4003 to 8.7195 | signoff run, 2026-12-25 | schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 203.02 | uA | typical iload=0.0 | 203.02 to 203.02 | signoff run, 2026-12-25 | schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 |  | cycles |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Real-number model output at 100 uA against the transistors | at most 15 |  | mV |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 |  |  |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Routing and DRC violations of the routed test-mode logic | at most 0 |  |  |  |  | signoff run, 2026-12-25 (no bench yet) | not measured |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 0.49 | mV | slow iload=0.0001 | 0.045 to 0.49 | signoff run, 2026-12-25 | schematic |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 89.801 | uV | fast iload=0.0001 | 78.561 to 89.801 | signoff run, 2026-12-25 | schematic |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8006 | V | slow iload=0.0001 | 2.8001 to 2.8006 | signoff run, 2026-12-25 | schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 34.448 | dB | slow iload=0.0001 | 34.448 to 41.94 | signoff run, 2026-12-25 | schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 51.551 | dB | slow iload=0.0001 | 51.551 to 56.083 | signoff run, 2026-12-25 | schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2388 | V | slow | 3.2388 to 3.6278 | signoff run, 2026-12-25 | schematic |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.162 | ns | slow | 0.138 to 0.162 | signoff run, 2026-12-25 | schematic |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26344 | V | fast iload=0.0 | 0.23034 to 0.26344 | signoff run, 2026-12-25 | schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27944 | V | typical iload=0.0 | 0.23296 to 0.27944 | signoff run, 2026-12-25 | schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.069678 | V | typical iload=0.0001 | 0.044919 to 0.069678 | signoff run, 2026-12-25 | schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.083242 | V | slow iload=0.0 | 0.069703 to 0.083242 | signoff run, 2026-12-25 | schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2799 | V | slow iload=0.0 | 1.2799 to 1.7133 | signoff run, 2026-12-25 | schematic |
| Output left 2 us after EN falls, no load (second review, case 2) | at most 0.1 | 0.017412 | V | fast iload=0.0 | 0.0057446 to 0.017412 | signoff run, 2026-12-25 | schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 3.5788 | us | fast iload=0.0 | 3.5788 to 6.3761 | signoff run, 2026-12-25 | schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.062771 | V | fast iload=0.0 | 0.024293 to 0.062771 | signoff run, 2026-12-25 | schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8002 | V | fast iload=0.0 | 2.8 to 2.8002 | signoff run, 2026-12-25 | schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.018545 | V | slow iload=0.0 | -0.045331 to -0.018545 | signoff run, 2026-12-25 | schematic |

## Commands

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout, Python 3 and the sign-off command `signoff`, which the project needs as a tool and does not contain. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | Writes the top-level netlist and runs the whole circuit from EN at the typical corner, at 100 uA and with no load, printing its figures |
| `make test` | The tests that CI runs: pytest, then `signoff run` on every configuration in `signoff/` |
| `make size-ea` | The corner-based search of the error amplifier over 17 corners, logged in `runs/size-ea.log` |
| `make size-ea-full` | The same search with every corner simulated for every candidate, for the count comparison |
| `make check-ea` | The committed sizes at all 17 corners of the search, logged in `runs/check-ea.log` |
| `make -j3 review` | The benches behind the design review's findings at the three sign-off corners, logged in `runs/review-*.log` |
| `make layout` | Draws the regulator core with its Magic script into `build/layout` (.mag and .gds) |
| `make layout-picture` | Writes the layout picture `doc/regcore-layout.png` from the drawn core |
| `make crossings` | The short benches of every block at the five crossings of the specification's ranges, logged in `runs/crossings-*.log` with the supply current at each (`CROSSINGS_JOBS` sets the cores) |

CI runs `.ci/run`, which installs what it needs, builds the netlist (`make`) and runs `make test`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, GND | supply | 1.71 V to 1.89 V | input supply and the one ground |
| CLK | input | VDD | 10 MHz pump clock |
| EN | input | VDD | enable, active high; low stops the pump, powers the regulator down and discharges VREG and VPUMP |
| VREF | input | 1.2 V | reference from the die |
| IBIAS | input | 10 uA into the pin | bias current, sunk by an NMOS diode |
| VREG | output | 2.8 V | regulated rail, 0 to 100 uA, with 200 pF of the user's decoupling |
| PG | output | VDD | power-good, high above 92% of 2.8 V |

EN must stay low for at least 2 us between enables, so that VREG and VPUMP discharge and the next enable starts as after power-up, with power-good low until the output rises again. After EN rises, VREG stays near ground for about 5 us while the pump comes up, then rises with the soft start. The parked pass device carries about 1 uA once VPUMP has passed the detector's trip, so VREG may creep up to 0.3 V before the regulator starts (0.0005 V to 0.196 V over the sign-off corners on the schematic; own row `pass_hold`). The test-mode ports of the plan (TEST, WIN_LO, WIN_HI, SCAN_OUT, PASS, DONE) belong to logic that is not built yet.

## Design

The doubler's precharge NMOS pair sits in an isolated p-well whose body and deep n-well are on VDD, and each transfer PMOS well follows the higher of VPUMP and its own top plate. The clock generator drives the two bottom plates with complementary phases that cross at mid-swing, and each plate driver has break-before-make between its output PMOS and NMOS. After every rising EN the plates are driven softly for about 3 us, then through about 500 ohm for about 2 us, then at full strength, so that no top plate rises more than 0.3 V over its well while VPUMP comes up. From about 0.4 us after EN falls, a switch under the output pull-downs holds both bottom plates near ground, so a top plate that charges from VDD cannot lift its bottom plate and outrun its well.

The regulator is split in two. Its control, regctl, stays a schematic: the EN inverter (DISV), the switches that empty VREG and VPUMP while EN is low, the bias mirrors, the VPUMP detector (VOK), the enable latch, the level shifter to VPUMP and the soft start. Its core, regcore, is drawn: the error amplifier, the pass device with its gate capacitor, the divider, and the pass-gate park. The core's enable is a latch that sets once EN is high, VPUMP has passed the detector's trip (VDD + 0.87 V to 1.27 V over the 17 corners of the search on the schematic, the run record "VPUMP detector trip over the 17 search corners") and the clock generator reports full plate drive (FULL), and it clears when EN falls. While the core waits, the pass gate is held at VPUMP until the detector trips and then parked at the voltage of a replica of the pass device that carries 1 uA, with the amplifier's second stage and bias off. The amplifier's reference then rises through an RC soft start. While EN is low, NMOS switches driven from VDD empty VREG and VPUMP and clear the detector, and NMOS clamps driven by DISV hold the amplifier's low nodes at ground while VPUMP falls. The divider has 28 units of 10 kohm, with FB 12 units and PGTAP 13 units above ground, so VREG regulates at 1.2 V x 28/12 = 2.800 V and power-good rises at 2.585 V.

The power-good comparator compares PGTAP with VREF through a PMOS pair with a cross-coupled load, which sets its hysteresis. Its VPUMP-low gate holds PG low while VPUMP is too low for that decision: a divider of VPUMP feeds a small comparator against VREF that runs from VDD, so the gate works with VPUMP at zero and its trip does not follow VDD.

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
| `layout/` | The Magic script that draws the regulator core |
| `scripts/` | The crossings run |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | Logs of runs too long for CI |
| `doc/` | The design review table, the layout picture and its script, and notes on design failures |
| `tests/` | pytest tests and planted faults |

What is not met or not built yet is listed, with its reason, in `signoff/pending`.
