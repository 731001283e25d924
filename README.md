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

Figures from the CI check of 2026-12-26 on commit ae24286 (`.ci/run` on a clean clone with an empty HOME, on a machine shared with other simulations), whose spec check passed 60 of 63 items with no missed row; the run record "Sign-off run of the repaired design, 2026-12-26" keeps its spec table and that of an earlier run on commit 24b68b5. Its three errors left rows "not measured" below: the co-simulation at typical and slow passed its 20 min time-out (now 30 min), and the recovery run at slow with TEST high was stopped by hand; that run's rows were met on commit 24b68b5 (0.284 V and no extra PG edges). The run was stopped during its fault checks, so it has no verdict line. The table is written from its spec table by `doc/results_table.py`. The regulator core is drawn and extracted (capacitance only), and every bench that contains it simulates the extraction with the other blocks as schematics: those rows say "extracted core". The doubler, detector and power-good rows come from benches with no regulator core and say "schematic". The model rows compare the real-number model, whose parameters come from block runs at the same corner, with the whole circuit on transistors. The logic rows come from the RTL in Icarus and from the routed logic. The datasheet (`doc/datasheet.md`) shows the main curves, which still come from the sign-off run of the complete design, 2026-12-25. The ripple rows come from the pump bench at ngspice's default relative tolerance, which allows errors near 2.8 mV on VREG, so they bound the ripple from above.

<!-- results table: written by doc/results_table.py from a sign-off run -->
| Row | Limit | Worst | Unit | Where | Range | Status | From | Run |
|---|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8 | V | typical iload=0.0001 | 2.8 to 2.8 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8001 | V | fast iload=0.0001 | 2.8 to 2.8001 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.7999 | V | fast iload=0.0 | 2.7999 to 2.8001 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.757 | V | fast iload=0.0001, 3sigma of 30 samples | 2.757 to 2.8382 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 1.46 | mV | fast iload=0.0001 | 0.127 to 1.46 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 57.762 | deg | slow iload=0.0001 | 57.762 to 83.294 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 10.229 | us | slow iload=0.0001 | 10.229 to 10.229 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 10.364 | us | fast iload=0.0001 | 10.229 to 10.364 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| No-load supply current from VDD, typical; transistors | at most 300 | 206.52 | uA | typical iload=0.0 | 206.52 to 206.52 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 |  | cycles |  |  | not measured | extracted core, logic in Icarus | CI check of 2026-12-26, commit ae24286 |
| Real-number model output at 100 uA against the transistors | at most 15 | 0.16039 | mV | fast iload=0.0001 | 0.07434 to 0.16039 | met | model, against the extracted core | CI check of 2026-12-26, commit ae24286 |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 | 0 |  | typical | 0 to 0 | met | RTL with the model, Icarus | CI check of 2026-12-26, commit ae24286 |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 to 0 | met | RTL, Icarus | CI check of 2026-12-26, commit ae24286 |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 66.964 | ns | typical | 66.964 to 66.964 | met | routed logic, OpenROAD | CI check of 2026-12-26, commit ae24286 |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 0.1578 | ns | typical | 0.1578 to 0.1578 | met | routed logic, OpenROAD | CI check of 2026-12-26, commit ae24286 |
| Routing and DRC violations of the routed test-mode logic | at most 0 | 0 |  | typical | 0 to 0 | met | routed logic, OpenROAD | CI check of 2026-12-26, commit ae24286 |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 1.46 | mV | fast iload=0.0001 | 0.127 to 1.46 | missed (stretch) | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 88.882 | uV | fast iload=0.0001 | 77.795 to 88.882 | met (stretch) | extracted core, estimate | CI check of 2026-12-26, commit ae24286 |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.8001 to 2.8175 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 36.495 | dB | slow iload=0.0001 | 36.495 to 43.643 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 53.722 | dB | slow iload=0.0001 | 53.722 to 58.157 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2378 | V | slow | 3.2378 to 3.6214 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.19 | ns | slow | 0.15 to 0.19 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26502 | V | fast iload=0.0 | 0.23365 to 0.26502 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well after a 1 kohm overload and after 3 us and 10 us clock pauses, 100 uA | at most 0.3 | 0.28487 | V | slow iload=0.0001 test=0 | 0.19337 to 0.28487 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Hysteresis of the VPUMP detector in mean VPUMP, at least twice the pump's 80 mV ripple | at least 160 | 211.55 | mV | slow | 211.55 to 245.46 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| LOSS edges while VPUMP with 80 mV of ripple ramps through the detector's trips and back | at least 2, at most 2 | 2 |  | typical | 2 to 2 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27084 | V | fast iload=0.0001 | 0.23417 to 0.27084 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.077248 to 0.1289 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.079972 to 0.1289 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2851 | V | slow iload=0.0001 | 1.2851 to 1.6528 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output left 2 us after EN falls, at no load and 100 uA (second review, case 2) | at most 0.1 | 0.017482 | V | fast iload=0.0 | 0.0020962 to 0.017482 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 9.1768 | us | slow iload=0.0 | 9.1768 to 9.4814 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.075005 | V | fast iload=0.0 | 0.02189 to 0.075005 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.7975 to 2.8175 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.019673 | V | slow iload=0.0001 | -0.057387 to -0.019673 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Lowest voltage of a regulator-core node while VPUMP is emptied during a 2 us EN-low pulse (review L6) | at least -0.3 | -0.25418 | V | slow iload=0.0001 | -0.25418 to -0.19903 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Output when the core's enable sets after a start from discharged, the parked pass device's leak | at most 0.3 | 0.0011011 | V | slow iload=0.0 | 0.00047268 to 0.0011011 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Least rejection of VPUMP from 1 kHz to 30 MHz, injected at the VPUMP node, stretch (review L1) | at least 20 | 6.3686 | dB | fast iload=0.0 | 6.3686 to 10.488 | missed (stretch) | extracted core | CI check of 2026-12-26, commit ae24286 |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the load step (recovery bench, review C7) | at most 0 | 0 |  | typical iload=0.0001 test=0 | 0 to 0 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well after each restart, TEST high with the test load as the only load | at most 0.3 |  | V |  |  | not measured | extracted core | CI check of 2026-12-26, commit ae24286 |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the test load's release and return, TEST high | at most 0 |  |  |  |  | not measured | extracted core | CI check of 2026-12-26, commit ae24286 |
| VREF pin current while EN is low | at most 0.1 | 2.2205e-14 | uA | typical iload=0.0001 test=0 | 2.2205e-14 to 2.2205e-14 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest movement of VREF from EN to the first event, through the bench's 10 kohm source | at most 2 | 0.83573 | mV | fast iload=0.0001 test=0 | 0.57459 to 0.83573 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest movement of VREF through the load step event | at most 2 | 0.35003 | mV | fast iload=0.0001 test=0 | 0.19815 to 0.35003 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest movement of VREF through the 1 kohm overload and its release | at most 2 | 0.84117 | mV | fast iload=0.0001 test=0 | 0.59051 to 0.84117 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest movement of VREF through the 3 us clock pause and the restart | at most 2 | 0.83932 | mV | fast iload=0.0001 test=0 | 0.5889 to 0.83932 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest movement of VREF through the 10 us clock pause and the restart | at most 2 | 0.83962 | mV | fast iload=0.0001 test=0 | 0.58839 to 0.83962 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well in the doubler testbench, discharged start and a 2 us EN-low pulse, slow corner at 85 C | at most 0.3 | 0.24662 | V | slow temp=85 | 0.24662 to 0.24662 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse, fast corner at 1.71 V | at most 0.3 | 0.26552 | V | fast iload=0.0 vdd=1.71 | 0.26552 to 0.26552 | met | extracted core | CI check of 2026-12-26, commit ae24286 |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, slow corner at 85 C | at least 2.6 | 2.681 | V | slow temp=85 | 2.681 to 2.681 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, fast corner at 1.71 V | at least 2.6 | 2.691 | V | fast vdd=1.71 | 2.691 to 2.691 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Mean VPUMP at which the VPUMP-low gate releases PG, fast corner at -40 C | at most 3.1 | 2.8747 | V | fast temp=-40 | 2.8747 to 2.8747 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Real-number model output at 100 uA, from block runs of the extracted core, within 2.8 V +-3% | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 to 2.8001 | met | model, against the extracted core | CI check of 2026-12-26, commit ae24286 |
| Real-number model's power-good time less the transistors', 100 uA, in clock cycles (review C6) | at least -2, at most 2 | -0.18918 | cycles | slow iload=0.0001 | -0.18918 to 0.070591 | met | model, against the extracted core | CI check of 2026-12-26, commit ae24286 |
| Rising power-good trip on VREG, 2.585 V +-1.5%, tap swept at 4 mV/us with 80 mV of VPUMP ripple | at least 2.546, at most 2.624 | 2.5874 | V | fast | 2.5849 to 2.5874 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Power-good hysteresis on VREG, 1% to 4% of 2.8 V | at least 28, at most 112 | 44.117 | mV | slow | 44.117 to 58.477 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Highest PG while VPUMP ramps up to 2.6 V, where the comparator cannot decide yet, tap above the trip | at most 0.1 | 0.0091569 | V | slow | 0.0079176 to 0.0091569 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Highest PG while EN is low, tap above the trip | at most 0.1 | 0.00078744 | V | typical | 0.00032599 to 0.00078744 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| PG edges while the tap crosses the trip slowly down and back up, with 80 mV of VPUMP ripple (review L3) | at least 2, at most 2 | 2 |  | typical | 2 to 2 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| PG edges while VPUMP sags at 25 mV/us through the VPUMP-low gate and back, with a 160 mV sawtooth ripple at 20 MHz, tap above the trip (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 to 2 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| PG edges while VPUMP sags through the gate with VREG 0.12 V below it, as under an overload, with the 20 MHz ripple (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 to 2 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| PG edges while VPUMP sags through the gate and back with a 160 mV sawtooth ripple at 10 MHz, as from unequal pump phases (review C7) | at least 2, at most 2 | 2 |  | typical | 2 to 2 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, above the 2.6 V that the comparator needs | at least 2.6 | 2.6733 | V | slow | 2.6733 to 2.6934 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Mean VPUMP at which the VPUMP-low gate releases PG, below the lowest VPUMP at 145 uA (3.13 V, review R2) | at most 3.1 | 2.8849 | V | fast | 2.8646 to 2.8849 | met | schematic | CI check of 2026-12-26, commit ae24286 |
| Rising power-good trip on VREG, 2.585 V +-1.5%, mismatch mean +-3 sigma | at least 2.546, at most 2.624 | 2.6139 | V | typical, 3sigma of 30 samples | 2.5609 to 2.6139 | met | schematic | CI check of 2026-12-26, commit ae24286 |
<!-- end of results table -->

## Commands

You need the SKY130 PDK in `$PDK_ROOT`, ngspice with its Icarus bridge for `d_cosim`, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 and the sign-off command `signoff`, which the project needs as a tool and does not contain. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | Writes the top-level netlist, draws the regulator core and compiles the test mode for co-simulation |
| `make sim` | Writes the top-level netlist and runs the whole circuit from EN at the typical corner, at 100 uA and with no load, printing its figures |
| `make test` | The tests that CI runs: pytest, then `signoff run` on every configuration in `signoff/` |
| `make size-ea` | The corner-based search of the error amplifier over 17 corners, logged in `runs/size-ea.log` |
| `make size-ea-full` | The same search with every corner simulated for every candidate, for the count comparison |
| `make check-ea` | The committed sizes at all 17 corners of the search, logged in `runs/check-ea.log` |
| `make -j3 review` | The benches behind the design review's findings at the three sign-off corners, logged in `runs/review-*.log` |
| `make layout` | Draws the regulator core with its Magic script into `build/layout` (.mag and .gds) |
| `make layout-picture` | Writes the layout picture `doc/regcore-layout.png` from the drawn core |
| `make plots` | Draws the datasheet's curves into `doc/` from the last `signoff run signoff/jars.toml` |
| `make screen` | The test-mode screen: the co-simulation at the three corners on copies of the design with each defect patch in `tests/screen/`, recorded in `runs/screen-*.md` |
| `make crossings` | The short benches of every block at the five crossings of the specification's ranges, logged in `runs/crossings-*.log` with the supply current at each (`CROSSINGS_JOBS` sets the cores) |

CI runs `.ci/run`, which installs what it needs (Debian's `iverilog` among its packages), builds everything (`make`) and runs `make test`. The co-simulation needs the Icarus Verilog that ngspice's `ivlng` bridge was built against, which is Icarus 13 first on PATH here; the logic, reset and model benches compile with the same `iverilog`.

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
| TEST | input | VDD | test mode; high switches a 100 uA test load (a mirror of IBIAS) onto VREG |

EN must stay low for at least 2 us between enables, so that VREG and VPUMP discharge and the next enable starts as after power-up, with power-good low until the output rises again. After EN rises, VREG stays near ground for about 5 us while the pump comes up, then rises with the soft start. The parked pass device carries about 1 uA once VPUMP has passed the detector's trip, so VREG may creep up to 0.3 V before the regulator starts (0.0008 V to 0.204 V over the sign-off corners with the extracted core, in the sign-off run with the extracted core of 2026-12-25; own row `pass_hold`). The test-mode logic (`rtl/testmode.sv`) is a separate digital block on VDD that shares CLK and EN and takes PG; its ports and the test procedure are in the datasheet.

## Design

The doubler's precharge NMOS pair sits in an isolated p-well whose body and deep n-well are on VDD, and each transfer PMOS well follows the higher of VPUMP and its own top plate. The clock generator drives the two bottom plates with complementary phases that cross at mid-swing, and each plate driver has break-before-make between its output PMOS and NMOS. After every rising EN the plates are driven softly for 32 clock cycles, then through about 500 ohm for 16 more, then at full strength, so that no top plate rises more than 0.3 V over its well while VPUMP comes up. The steps are counted in CLK edges, so a pause of CLK freezes them, and they are entered again once after each loss of VPUMP (the VPUMP detector's falling trip, about 2 VDD - 0.55 V, with about 0.2 V of hysteresis). A loss re-arms only once full drive has returned with VPUMP good, and the regulator's core stays parked until full drive returns, so after an overload or a clock pause the output comes back along a new soft start. From about 0.4 us after EN falls, a switch under the output pull-downs holds both bottom plates near ground, so a top plate that charges from VDD cannot lift its bottom plate and outrun its well.

The regulator is split in two. Its control, regctl, stays a schematic: the EN inverter (DISV), the switches that empty VREG and VPUMP while EN is low, the bias mirrors, the VPUMP detector (VOK), the enable latch, the level shifter to VPUMP and the soft start. Its core, regcore, is drawn: the error amplifier, the pass device with its gate capacitor, the divider, and the pass-gate park. The core's enable is a latch that sets once EN is high, VPUMP has passed the detector's rising trip (about 2 VDD - 0.35 V, detector bench) and the clock generator reports full plate drive (FULL), and it clears when EN or FULL falls. While the core waits, the pass gate is held at VPUMP until the detector trips and then parked at the voltage of a replica of the pass device that carries 1 uA, with the amplifier's second stage and bias off. The amplifier's reference then rises on a 20 pF capacitor charged from a mirror of IBIAS at about 0.31 V/us, slowing over its last 0.35 V, and a comparator joins it to VREF through 100 kohm once it is 8 mV to 11 mV short, so VREF supplies no charge to the soft start during the ramp or while EN is low. With TEST high a 100 uA test load, ten times the IBIAS diode, sinks current from VREG, so the test mode's count measures a start-up at the rated load. While EN is low, NMOS switches driven from VDD empty VREG and VPUMP and clear the detector, and NMOS clamps driven by DISV hold the amplifier's low nodes at ground while VPUMP falls. The divider has 28 units of 10 kohm, with FB 12 units and PGTAP 13 units above ground, so VREG regulates at 1.2 V x 28/12 = 2.800 V and power-good rises at 2.585 V.

The power-good comparator compares PGTAP with VREF through a PMOS pair with a cross-coupled load, which sets its hysteresis. Its VPUMP-low gate holds PG low while VPUMP is too low for that decision: a divider of VPUMP feeds a small comparator against a filtered copy of VREF that runs from VDD, so the gate works with VPUMP at zero and its trip does not follow VDD. The gate closes near 2.68 V and opens near 2.87 V of mean VPUMP, a hysteresis larger than the 160 mV of sawtooth ripple that VPUMP carries when an overload pulls it down. The comparator's own input pair takes VREF through 500 kohm and 4 pF, so that a collapse of VPUMP does not kick the reference pin.

The error amplifier is a two-stage Miller amplifier with a PMOS input pair. Its sizes, the Miller network, the capacitor from the pass gate to VPUMP and the feed-forward capacitor come from a corner-based search (`sizing/`), which simulates the amplifier in the regulator core's loop at 17 corners: every combination of process (ss, ff, sf, fs), supply end and temperature end, plus nominal. The search keeps a list of worst corners for each requirement, optimises with scipy against those lists only, then evaluates every corner, adds each new failing corner to its list, and repeats until no corner fails. It prints each figure with its worst corner after every full evaluation.

The requirements are design targets with margin over the specification: phase margin of at least 55 deg and gain margin of at least 10 dB at 0 and 100 uA, DC loop gain of at least 60 dB, output error within 1% at both loads and both ends of VPUMP, rejection of VPUMP of at least 30 dB at 10 MHz and 20 MHz, start-up within 8 us with under 1% overshoot, positive saturation margins, at most 30 uA in the amplifier, and the area of what it sizes at the nominal corner. The search is bounded by counts (100 optimiser evaluations a pass, 4 passes, seed 1) and keeps one ngspice process per corner for the whole run.

| Run | Log | Candidates | Corner simulations | Result |
|---|---|---|---|---|
| Corner-based search | `runs/size-ea.log` | 40 | 267 | every requirement met at all 17 corners after 3 full evaluations |
| Same optimiser, start and seed, every corner for every candidate | `runs/size-ea-full.log` | 41 | 697 | every requirement met at all 17 corners after 2 full evaluations |
| Committed sizes, no optimiser pass | `runs/check-ea.log` | 0 | 17 | every requirement met at all 17 corners |

The corner-based search needed 2.6 times fewer corner simulations than the full-corner search. Both searches ran on an earlier version of the regulator core's enable logic (no enable latch, a smaller replica of the pass device and a wider VPUMP detector). The committed sizes, rounded from the corner-based search, were checked again at all 17 corners on the committed core, which is the third run. The searches also sized the resistor of the former RC soft start, which the mirror-charged soft start has since replaced; they have not been rerun on it.

## Repository

| Folder | Contents |
|---|---|
| `design/` | One hand-written SPICE subcircuit per block |
| `xschem/` | Block symbols, the top-level schematic `jars.sch`, and the script that writes its netlist |
| `benches/` | ngspice testbenches, the model, logic, reset and flow benches, and the co-simulation wrapper |
| `sizing/` | The corner-based search, its measurements and the amplifier's problem |
| `layout/` | The Magic script that draws the regulator core |
| `rtl/` | The test-mode logic in SystemVerilog |
| `model/` | The real-number model of pump and regulator |
| `flow/` | The test mode's OpenROAD configuration and constraints |
| `scripts/` | The crossings run |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | Logs of runs too long for CI |
| `doc/` | The datasheet and its curves with their script, the design review table, the layout picture and its script, the results-table script, and notes on design failures |
| `tests/` | pytest tests, planted faults, the screen's defect patches (`tests/screen/`), and the model parameters that the logic bench uses (`tests/cases/`) |

What is not met or not built yet is listed, with its reason, in `signoff/pending`.
