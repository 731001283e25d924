# Sign-off run, 2026-12-25

Command: `make` then `signoff run signoff/jars.toml` on the committed design (clock generator with the 2 us medium drive step; regulator core that empties VPUMP and clears the VPUMP detector while EN is low). Wall time 3 min 6 s on 8 cores. Every figure is from the schematic; no layout is drawn or extracted. The table is the spec table that signoff wrote (spec/table.md in its log folder), and the block after it is the command's printed output, both copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8002 | V | slow iload=0.0001 | 2.8 | 2.8002 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.8002 | V | slow iload=0.0001 | 2.8 | 2.8002 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.8185 | V | slow iload=0.0001, 3sigma of 30 samples | 2.7839 | 2.8185 | met on the schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 0.49 | mV | slow iload=0.0001 | 0.045 | 0.49 | met on the schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 61.109 | deg | fast iload=0.0 | 61.109 | 84.856 | met on the schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 8.7195 | us | slow iload=0.0001 | 8.7195 | 8.7195 | met on the schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 8.7195 | us | slow iload=0.0001 | 7.4003 | 8.7195 | met on the schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 203.02 | uA | typical iload=0.0 | 203.02 | 203.02 | met on the schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 |  | cycles |  |  |  | not measured |
| Real-number model output at 100 uA against the transistors | at most 15 |  | mV |  |  |  | not measured |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed test-mode logic | at most 0 |  |  |  |  |  | not measured |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 0.49 | mV | slow iload=0.0001 | 0.045 | 0.49 | met on the schematic (stretch) |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 89.801 | uV | fast iload=0.0001 | 78.561 | 89.801 | met on the schematic (stretch) |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8006 | V | slow iload=0.0001 | 2.8001 | 2.8006 | met on the schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 34.448 | dB | slow iload=0.0001 | 34.448 | 41.94 | met on the schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 51.551 | dB | slow iload=0.0001 | 51.551 | 56.083 | met on the schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2388 | V | slow | 3.2388 | 3.6278 | met on the schematic |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.162 | ns | slow | 0.138 | 0.162 | met on the schematic |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26344 | V | fast iload=0.0 | 0.23034 | 0.26344 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27944 | V | typical iload=0.0 | 0.23296 | 0.27944 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.069678 | V | typical iload=0.0001 | 0.044919 | 0.069678 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.083242 | V | slow iload=0.0 | 0.069703 | 0.083242 | met on the schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2799 | V | slow iload=0.0 | 1.2799 | 1.7133 | met on the schematic |
| Output left 2 us after EN falls, no load (second review, case 2) | at most 0.1 | 0.017412 | V | fast iload=0.0 | 0.0057446 | 0.017412 | met on the schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 3.5788 | us | fast iload=0.0 | 3.5788 | 6.3761 | met on the schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.062771 | V | fast iload=0.0 | 0.024293 | 0.062771 | met on the schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8002 | V | fast iload=0.0 | 2.8 | 2.8002 | met on the schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.018545 | V | slow iload=0.0 | -0.045331 | -0.018545 | met on the schematic |

```
signoff 1.6c: jars (models, sky130); logs in build/signoff/jars
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         24 of 31 items passed, 184 s
        fail testmode_count: there is no [[bench]] named cosim yet [open: the test-mode logic and its co-simulation bench are not built yet]
        fail model_error: there is no [[bench]] named model yet [open: the real-number model and its comparison bench are not built yet]
        fail logic_bench: there is no [[bench]] named logic yet [open: the test-mode logic and its self-checking bench are not built yet]
        fail logic_reset: there is no [[bench]] named reset yet [open: the test-mode logic and its reset test are not built yet]
        fail flow_setup_slack: there is no [[bench]] named flow yet [open: the test-mode logic has not been through the OpenROAD flow yet]
        fail flow_hold_slack: there is no [[bench]] named flow yet [open: the test-mode logic has not been through the OpenROAD flow yet]
        fail flow_violations: there is no [[bench]] named flow yet [open: the test-mode logic has not been through the OpenROAD flow yet]
        note: main_typical: the first landing must show the whole circuit doing its job at the typical corner on its own
        note: clkgen, doubler, regcore, pgcomp: simulated from the SPICE netlist, with no layout extracted
        note: regcore: simulated from the SPICE netlist, with no layout extracted
        note: settle: the specification sets this row at the slow corner and cold, which the slow corner is
        note: iq: the specification sets the supply current at the typical corner only
        note: logic_bench: the logic bench is a command with no_corners, and the logic has no analog corner
        note: logic_reset: the reset test is a command with no_corners, and the logic has no analog corner
        note: flow_setup_slack: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: flow_hold_slack: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: flow_violations: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: stretch row ripple_stretch, met on the schematic: 0.49 mV (at most 1) at slow iload=0.0001; 3 values from 0.045 to 0.49
        note: stretch row noise_stretch, met on the schematic: 89.801 uV (at most 120) at fast iload=0.0001; 3 values from 78.561 to 89.801
        note: clkgen, doubler: simulated from the SPICE netlist, with no layout extracted
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 1 s
SIGNOFF OPEN jars (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
