# Sign-off run of the repaired design, 2026-12-26

Command: `make all`, then `signoff run signoff/jars.toml -j 7` on commit 24b68b5, the design with the edge-counted re-entry of soft drive, the mirror-charged soft start, the test load, the power-good comparator's isolated reference input and its gate for 160 mV of ripple. The regulator core is drawn and extracted (capacitance only) in every bench that contains it, and the other blocks are schematics. The machine was shared with other simulations during the run, which took 42 min for its spec check, and the run was stopped during its fault checks, so it has no verdict line.

The spec check ended ERROR with 57 of 63 items passed. Its errors were these, and none of them is a missed row:

- `testmode_count`: the co-simulation deck no longer used `{iload}` once its resistor was removed, so signoff refused the row. The deck now draws any load above the test load's 100 uA from the bench, which is none at the row's 100 uA.
- `model_error`, `model_vout`, `model_pg_time` at fast: the model refused a fitted soft-drive resistance of -3.9 ohm. The bench now takes a negative fitted resistance of a softer drive step as zero.
- `pump_headroom`, `phase_skew` at typical and slow: the doubler bench did not finish within its 10 min time-out on the shared machine. Its time-out is now 20 min.

Every other row was met, the stretch row `ripple_stretch` missed at fast (1.46 mV against 1 mV) and `psr_min_stretch` missed as before. The spec table that signoff wrote follows unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8 | V | typical iload=0.0001 | 2.8 | 2.8 | met on the schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8001 | V | fast iload=0.0001 | 2.8 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.7999 | V | fast iload=0.0 | 2.7999 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.757 | V | fast iload=0.0001, 3sigma of 30 samples | 2.757 | 2.8382 | met on the schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | met on the schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 57.762 | deg | slow iload=0.0001 | 57.762 | 83.294 | met on the schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 10.229 | us | slow iload=0.0001 | 10.229 | 10.229 | met on the schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 10.364 | us | fast iload=0.0001 | 10.229 | 10.364 | met on the schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 206.52 | uA | typical iload=0.0 | 206.52 | 206.52 | met on the schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 |  | cycles |  |  |  | not measured |
| Real-number model output at 100 uA against the transistors | at most 15 |  | mV |  |  |  | not measured |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 66.964 | ns | typical | 66.964 | 66.964 | met |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 0.1578 | ns | typical | 0.1578 | 0.1578 | met |
| Routing and DRC violations of the routed test-mode logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | missed on the schematic (stretch) |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 88.882 | uV | fast iload=0.0001 | 77.795 | 88.882 | met on the schematic (stretch) |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.8001 | 2.8175 | met on the schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 36.495 | dB | slow iload=0.0001 | 36.495 | 43.643 | met on the schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 53.722 | dB | slow iload=0.0001 | 53.722 | 58.157 | met on the schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 |  | V |  |  |  | not measured |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 |  | ns |  |  |  | not measured |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26502 | V | fast iload=0.0 | 0.23365 | 0.26502 | met on the schematic |
| Largest forward bias of a top plate over its well after a 1 kohm overload and after 3 us and 10 us clock pauses, 100 uA | at most 0.3 | 0.28402 | V | slow iload=0.0001 test=0 | 0.19281 | 0.28402 | met on the schematic |
| Hysteresis of the VPUMP detector in mean VPUMP, at least twice the pump's 80 mV ripple | at least 160 | 211.55 | mV | slow | 211.55 | 245.46 | met on the schematic |
| LOSS edges while VPUMP with 80 mV of ripple ramps through the detector's trips and back | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27084 | V | fast iload=0.0001 | 0.23417 | 0.27084 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.077248 | 0.1289 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.079972 | 0.1289 | met on the schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2851 | V | slow iload=0.0001 | 1.2851 | 1.6528 | met on the schematic |
| Output left 2 us after EN falls, at no load and 100 uA (second review, case 2) | at most 0.1 | 0.017482 | V | fast iload=0.0 | 0.0020962 | 0.017482 | met on the schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 9.1768 | us | slow iload=0.0 | 9.1768 | 9.4814 | met on the schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.075005 | V | fast iload=0.0 | 0.02189 | 0.075005 | met on the schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.7975 | 2.8175 | met on the schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.019673 | V | slow iload=0.0001 | -0.057387 | -0.019673 | met on the schematic |
| Lowest voltage of a regulator-core node while VPUMP is emptied during a 2 us EN-low pulse (review L6) | at least -0.3 | -0.25418 | V | slow iload=0.0001 | -0.25418 | -0.19903 | met on the schematic |
| Output when the core's enable sets after a start from discharged, the parked pass device's leak | at most 0.3 | 0.0011011 | V | slow iload=0.0 | 0.00047268 | 0.0011011 | met on the schematic |
| Least rejection of VPUMP from 1 kHz to 30 MHz, injected at the VPUMP node, stretch (review L1) | at least 20 | 6.3686 | dB | fast iload=0.0 | 6.3686 | 10.488 | missed on the schematic (stretch) |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the load step (recovery bench, review C7) | at most 0 | 0 |  | typical iload=0.0001 test=0 | 0 | 0 | met on the schematic |
| Largest forward bias of a top plate over its well after each restart, TEST high with the test load as the only load | at most 0.3 | 0.28402 | V | slow iload=0.0 test=1 | 0.28402 | 0.28402 | met on the schematic |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the test load's release and return, TEST high | at most 0 | 0 |  | slow iload=0.0 test=1 | 0 | 0 | met on the schematic |
| VREF pin current while EN is low | at most 0.1 | 2.2205e-14 | uA | typical iload=0.0001 test=0 | 2.2205e-14 | 2.2205e-14 | met on the schematic |
| Largest movement of VREF from EN to the first event, through the bench's 10 kohm source | at most 2 | 0.83159 | mV | fast iload=0.0001 test=0 | 0.57387 | 0.83159 | met on the schematic |
| Largest movement of VREF through the load step event | at most 2 | 0.34902 | mV | fast iload=0.0001 test=0 | 0.19801 | 0.34902 | met on the schematic |
| Largest movement of VREF through the 1 kohm overload and its release | at most 2 | 0.84169 | mV | fast iload=0.0001 test=0 | 0.59016 | 0.84169 | met on the schematic |
| Largest movement of VREF through the 3 us clock pause and the restart | at most 2 | 0.83778 | mV | fast iload=0.0001 test=0 | 0.58648 | 0.83778 | met on the schematic |
| Largest movement of VREF through the 10 us clock pause and the restart | at most 2 | 0.83978 | mV | fast iload=0.0001 test=0 | 0.58779 | 0.83978 | met on the schematic |
| Largest forward bias of a top plate over its well in the doubler testbench, discharged start and a 2 us EN-low pulse, slow corner at 85 C | at most 0.3 | 0.24662 | V | slow temp=85 | 0.24662 | 0.24662 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse, fast corner at 1.71 V | at most 0.3 | 0.26552 | V | fast iload=0.0 vdd=1.71 | 0.26542 | 0.26552 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, slow corner at 85 C | at least 2.6 | 2.681 | V | slow temp=85 | 2.681 | 2.681 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, fast corner at 1.71 V | at least 2.6 | 2.691 | V | fast vdd=1.71 | 2.691 | 2.691 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, fast corner at -40 C | at most 3.1 | 2.8747 | V | fast temp=-40 | 2.8747 | 2.8747 | met on the schematic |
| Real-number model output at 100 uA, from block runs of the extracted core, within 2.8 V +-3% | at least 2.716, at most 2.884 |  | V |  |  |  | not measured |
| Real-number model's power-good time less the transistors', 100 uA, in clock cycles (review C6) | at least -2, at most 2 |  | cycles |  |  |  | not measured |
| Rising power-good trip on VREG, 2.585 V +-1.5%, tap swept at 4 mV/us with 80 mV of VPUMP ripple | at least 2.546, at most 2.624 | 2.5874 | V | fast | 2.5849 | 2.5874 | met on the schematic |
| Power-good hysteresis on VREG, 1% to 4% of 2.8 V | at least 28, at most 112 | 44.117 | mV | slow | 44.117 | 58.477 | met on the schematic |
| Highest PG while VPUMP ramps up to 2.6 V, where the comparator cannot decide yet, tap above the trip | at most 0.1 | 0.0091569 | V | slow | 0.0079176 | 0.0091569 | met on the schematic |
| Highest PG while EN is low, tap above the trip | at most 0.1 | 0.00078744 | V | typical | 0.00032599 | 0.00078744 | met on the schematic |
| PG edges while the tap crosses the trip slowly down and back up, with 80 mV of VPUMP ripple (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags at 25 mV/us through the VPUMP-low gate and back, with a 160 mV sawtooth ripple at 20 MHz, tap above the trip (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate with VREG 0.12 V below it, as under an overload, with the 20 MHz ripple (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate and back with a 160 mV sawtooth ripple at 10 MHz, as from unequal pump phases (review C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, above the 2.6 V that the comparator needs | at least 2.6 | 2.6733 | V | slow | 2.6733 | 2.6934 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, below the lowest VPUMP at 145 uA (3.13 V, review R2) | at most 3.1 | 2.8849 | V | fast | 2.8646 | 2.8849 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, mismatch mean +-3 sigma | at least 2.546, at most 2.624 | 2.6139 | V | typical, 3sigma of 30 samples | 2.5609 | 2.6139 | met on the schematic |

## CI check on commit ae24286

Command: `.ci/run` on a clean clone of main at commit ae24286 with HOME empty, on a machine shared with other simulations. The spec check ended ERROR, 60 of 63 items passed in 41 min, with no missed row: `testmode_count` lost its runs at typical and slow to the 20 min time-out, and `plate_bias_restart_test` and `recovery_pg_edges_test` lost their run when it was stopped by hand. The run was stopped during its fault checks, which had no verdict yet. Its spec table follows unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8 | V | typical iload=0.0001 | 2.8 | 2.8 | met on the schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8001 | V | fast iload=0.0001 | 2.8 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.7999 | V | fast iload=0.0 | 2.7999 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.757 | V | fast iload=0.0001, 3sigma of 30 samples | 2.757 | 2.8382 | met on the schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | met on the schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 57.762 | deg | slow iload=0.0001 | 57.762 | 83.294 | met on the schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 10.229 | us | slow iload=0.0001 | 10.229 | 10.229 | met on the schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 10.364 | us | fast iload=0.0001 | 10.229 | 10.364 | met on the schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 206.52 | uA | typical iload=0.0 | 206.52 | 206.52 | met on the schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 |  | cycles |  |  |  | not measured |
| Real-number model output at 100 uA against the transistors | at most 15 | 0.16039 | mV | fast iload=0.0001 | 0.07434 | 0.16039 | met on the schematic |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 66.964 | ns | typical | 66.964 | 66.964 | met |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 0.1578 | ns | typical | 0.1578 | 0.1578 | met |
| Routing and DRC violations of the routed test-mode logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | missed on the schematic (stretch) |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 88.882 | uV | fast iload=0.0001 | 77.795 | 88.882 | met on the schematic (stretch) |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.8001 | 2.8175 | met on the schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 36.495 | dB | slow iload=0.0001 | 36.495 | 43.643 | met on the schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 53.722 | dB | slow iload=0.0001 | 53.722 | 58.157 | met on the schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2378 | V | slow | 3.2378 | 3.6214 | met on the schematic |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.19 | ns | slow | 0.15 | 0.19 | met on the schematic |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26502 | V | fast iload=0.0 | 0.23365 | 0.26502 | met on the schematic |
| Largest forward bias of a top plate over its well after a 1 kohm overload and after 3 us and 10 us clock pauses, 100 uA | at most 0.3 | 0.28487 | V | slow iload=0.0001 test=0 | 0.19337 | 0.28487 | met on the schematic |
| Hysteresis of the VPUMP detector in mean VPUMP, at least twice the pump's 80 mV ripple | at least 160 | 211.55 | mV | slow | 211.55 | 245.46 | met on the schematic |
| LOSS edges while VPUMP with 80 mV of ripple ramps through the detector's trips and back | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27084 | V | fast iload=0.0001 | 0.23417 | 0.27084 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.077248 | 0.1289 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.079972 | 0.1289 | met on the schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2851 | V | slow iload=0.0001 | 1.2851 | 1.6528 | met on the schematic |
| Output left 2 us after EN falls, at no load and 100 uA (second review, case 2) | at most 0.1 | 0.017482 | V | fast iload=0.0 | 0.0020962 | 0.017482 | met on the schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 9.1768 | us | slow iload=0.0 | 9.1768 | 9.4814 | met on the schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.075005 | V | fast iload=0.0 | 0.02189 | 0.075005 | met on the schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.7975 | 2.8175 | met on the schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.019673 | V | slow iload=0.0001 | -0.057387 | -0.019673 | met on the schematic |
| Lowest voltage of a regulator-core node while VPUMP is emptied during a 2 us EN-low pulse (review L6) | at least -0.3 | -0.25418 | V | slow iload=0.0001 | -0.25418 | -0.19903 | met on the schematic |
| Output when the core's enable sets after a start from discharged, the parked pass device's leak | at most 0.3 | 0.0011011 | V | slow iload=0.0 | 0.00047268 | 0.0011011 | met on the schematic |
| Least rejection of VPUMP from 1 kHz to 30 MHz, injected at the VPUMP node, stretch (review L1) | at least 20 | 6.3686 | dB | fast iload=0.0 | 6.3686 | 10.488 | missed on the schematic (stretch) |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the load step (recovery bench, review C7) | at most 0 | 0 |  | typical iload=0.0001 test=0 | 0 | 0 | met on the schematic |
| Largest forward bias of a top plate over its well after each restart, TEST high with the test load as the only load | at most 0.3 |  | V |  |  |  | not measured |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the test load's release and return, TEST high | at most 0 |  |  |  |  |  | not measured |
| VREF pin current while EN is low | at most 0.1 | 2.2205e-14 | uA | typical iload=0.0001 test=0 | 2.2205e-14 | 2.2205e-14 | met on the schematic |
| Largest movement of VREF from EN to the first event, through the bench's 10 kohm source | at most 2 | 0.83573 | mV | fast iload=0.0001 test=0 | 0.57459 | 0.83573 | met on the schematic |
| Largest movement of VREF through the load step event | at most 2 | 0.35003 | mV | fast iload=0.0001 test=0 | 0.19815 | 0.35003 | met on the schematic |
| Largest movement of VREF through the 1 kohm overload and its release | at most 2 | 0.84117 | mV | fast iload=0.0001 test=0 | 0.59051 | 0.84117 | met on the schematic |
| Largest movement of VREF through the 3 us clock pause and the restart | at most 2 | 0.83932 | mV | fast iload=0.0001 test=0 | 0.5889 | 0.83932 | met on the schematic |
| Largest movement of VREF through the 10 us clock pause and the restart | at most 2 | 0.83962 | mV | fast iload=0.0001 test=0 | 0.58839 | 0.83962 | met on the schematic |
| Largest forward bias of a top plate over its well in the doubler testbench, discharged start and a 2 us EN-low pulse, slow corner at 85 C | at most 0.3 | 0.24662 | V | slow temp=85 | 0.24662 | 0.24662 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse, fast corner at 1.71 V | at most 0.3 | 0.26552 | V | fast iload=0.0 vdd=1.71 | 0.26552 | 0.26552 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, slow corner at 85 C | at least 2.6 | 2.681 | V | slow temp=85 | 2.681 | 2.681 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, fast corner at 1.71 V | at least 2.6 | 2.691 | V | fast vdd=1.71 | 2.691 | 2.691 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, fast corner at -40 C | at most 3.1 | 2.8747 | V | fast temp=-40 | 2.8747 | 2.8747 | met on the schematic |
| Real-number model output at 100 uA, from block runs of the extracted core, within 2.8 V +-3% | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Real-number model's power-good time less the transistors', 100 uA, in clock cycles (review C6) | at least -2, at most 2 | -0.18918 | cycles | slow iload=0.0001 | -0.18918 | 0.070591 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, tap swept at 4 mV/us with 80 mV of VPUMP ripple | at least 2.546, at most 2.624 | 2.5874 | V | fast | 2.5849 | 2.5874 | met on the schematic |
| Power-good hysteresis on VREG, 1% to 4% of 2.8 V | at least 28, at most 112 | 44.117 | mV | slow | 44.117 | 58.477 | met on the schematic |
| Highest PG while VPUMP ramps up to 2.6 V, where the comparator cannot decide yet, tap above the trip | at most 0.1 | 0.0091569 | V | slow | 0.0079176 | 0.0091569 | met on the schematic |
| Highest PG while EN is low, tap above the trip | at most 0.1 | 0.00078744 | V | typical | 0.00032599 | 0.00078744 | met on the schematic |
| PG edges while the tap crosses the trip slowly down and back up, with 80 mV of VPUMP ripple (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags at 25 mV/us through the VPUMP-low gate and back, with a 160 mV sawtooth ripple at 20 MHz, tap above the trip (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate with VREG 0.12 V below it, as under an overload, with the 20 MHz ripple (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate and back with a 160 mV sawtooth ripple at 10 MHz, as from unequal pump phases (review C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, above the 2.6 V that the comparator needs | at least 2.6 | 2.6733 | V | slow | 2.6733 | 2.6934 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, below the lowest VPUMP at 145 uA (3.13 V, review R2) | at most 3.1 | 2.8849 | V | fast | 2.8646 | 2.8849 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, mismatch mean +-3 sigma | at least 2.546, at most 2.624 | 2.6139 | V | typical, 3sigma of 30 samples | 2.5609 | 2.6139 | met on the schematic |

## CI check on commit 69fa336

Command: `.ci/run` on a clean clone of main at commit 69fa336 with HOME empty, on a machine running nothing else, 2026-12-26. It passed in 39 min 48 s, over the 30 min that CI is kept to: the spec check of `signoff/jars.toml` took 2031 s and its fault checks 313 s, and the build, the tests and `signoff/regcore.toml` took the remaining 44 s. Both configurations ended SIGNOFF PASS: jars with 63 of 63 spec items and 3 of 3 faults, regcore with pex, lvs, spec, drc and 2 of 2 faults. The stretch rows `ripple_stretch` (1.46 mV against 1 mV at fast, read at the default relative tolerance) and `psr_min_stretch` (6.3686 dB against 20 dB) missed as before. The commit changed documents and two row descriptions only. Its spec table follows unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8 | V | typical iload=0.0001 | 2.8 | 2.8 | met on the schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8001 | V | fast iload=0.0001 | 2.8 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.7999 | V | fast iload=0.0 | 2.7999 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.757 | V | fast iload=0.0001, 3sigma of 30 samples | 2.757 | 2.8382 | met on the schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | met on the schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 57.762 | deg | slow iload=0.0001 | 57.762 | 83.294 | met on the schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 10.229 | us | slow iload=0.0001 | 10.229 | 10.229 | met on the schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 10.364 | us | fast iload=0.0001 | 10.229 | 10.364 | met on the schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 206.52 | uA | typical iload=0.0 | 206.52 | 206.52 | met on the schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 | 0.6492 | cycles | fast iload=0.0001 | 0.5257 | 0.6492 | met on the schematic |
| Real-number model output at 100 uA against the transistors | at most 15 | 3.4201 | mV | fast iload=0.0001 | 3.0433 | 3.4201 | met on the schematic |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 66.964 | ns | typical | 66.964 | 66.964 | met |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 0.1578 | ns | typical | 0.1578 | 0.1578 | met |
| Routing and DRC violations of the routed test-mode logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 1.46 | mV | fast iload=0.0001 | 0.127 | 1.46 | missed on the schematic (stretch) |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 88.882 | uV | fast iload=0.0001 | 77.795 | 88.882 | met on the schematic (stretch) |
| Largest forward bias of a top plate over its well after a 1 kohm overload and after 3 us and 10 us clock pauses, 100 uA | at most 0.3 | 0.28487 | V | slow iload=0.0001 test=0 | 0.19337 | 0.28487 | met on the schematic |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the load step (recovery bench, review C7) | at most 0 | 0 |  | typical iload=0.0001 test=0 | 0 | 0 | met on the schematic |
| Largest forward bias of a top plate over its well after each restart, TEST high with the test load as the only load | at most 0.3 | 0.28489 | V | slow iload=0.0 test=1 | 0.28489 | 0.28489 | met on the schematic |
| PG edges other than one fall and one rise at each overload and clock pause, and none at the test load's release and return, TEST high | at most 0 | 0 |  | slow iload=0.0 test=1 | 0 | 0 | met on the schematic |
| VREF pin current while EN is low before the first enable | at most 0.1 | 2.2205e-14 | uA | typical iload=0.0001 test=0 | 2.2205e-14 | 2.2205e-14 | met on the schematic |
| Largest movement of VREF from EN to the first event, through the bench's 10 kohm source | at most 2 | 0.83573 | mV | fast iload=0.0001 test=0 | 0.57459 | 0.83573 | met on the schematic |
| Largest movement of VREF through the load step event | at most 2 | 0.35003 | mV | fast iload=0.0001 test=0 | 0.19815 | 0.35003 | met on the schematic |
| Largest movement of VREF through the 1 kohm overload and its release | at most 2 | 0.84117 | mV | fast iload=0.0001 test=0 | 0.59051 | 0.84117 | met on the schematic |
| Largest movement of VREF through the 3 us clock pause and the restart | at most 2 | 0.83932 | mV | fast iload=0.0001 test=0 | 0.5889 | 0.83932 | met on the schematic |
| Largest movement of VREF through the 10 us clock pause and the restart | at most 2 | 0.83962 | mV | fast iload=0.0001 test=0 | 0.58839 | 0.83962 | met on the schematic |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.8001 | 2.8175 | met on the schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 36.495 | dB | slow iload=0.0001 | 36.495 | 43.643 | met on the schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 53.722 | dB | slow iload=0.0001 | 53.722 | 58.157 | met on the schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2378 | V | slow | 3.2378 | 3.6214 | met on the schematic |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.19 | ns | slow | 0.15 | 0.19 | met on the schematic |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26502 | V | fast iload=0.0 | 0.23365 | 0.26502 | met on the schematic |
| Hysteresis of the VPUMP detector in mean VPUMP, at least twice the pump's 80 mV ripple | at least 160 | 211.55 | mV | slow | 211.55 | 245.46 | met on the schematic |
| LOSS edges while VPUMP with 80 mV of ripple ramps through the detector's trips and back | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27084 | V | fast iload=0.0001 | 0.23417 | 0.27084 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.077248 | 0.1289 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.1289 | V | slow iload=0.0 | 0.079972 | 0.1289 | met on the schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2851 | V | slow iload=0.0001 | 1.2851 | 1.6528 | met on the schematic |
| Output left 2 us after EN falls, at no load and 100 uA (second review, case 2) | at most 0.1 | 0.017482 | V | fast iload=0.0 | 0.0020962 | 0.017482 | met on the schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 9.1768 | us | slow iload=0.0 | 9.1768 | 9.4814 | met on the schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.075005 | V | fast iload=0.0 | 0.02189 | 0.075005 | met on the schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.8175 | V | fast iload=0.0 | 2.7975 | 2.8175 | met on the schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.019673 | V | slow iload=0.0001 | -0.057387 | -0.019673 | met on the schematic |
| Lowest voltage of a regulator-core node while VPUMP is emptied during a 2 us EN-low pulse (review L6) | at least -0.3 | -0.25418 | V | slow iload=0.0001 | -0.25418 | -0.19903 | met on the schematic |
| Output when the core's enable sets after a start from discharged, the parked pass device's leak | at most 0.3 | 0.0011011 | V | slow iload=0.0 | 0.00047268 | 0.0011011 | met on the schematic |
| Least rejection of VPUMP from 1 kHz to 30 MHz, injected at the VPUMP node, stretch (review L1) | at least 20 | 6.3686 | dB | fast iload=0.0 | 6.3686 | 10.488 | missed on the schematic (stretch) |
| Largest forward bias of a top plate over its well in the doubler testbench, discharged start and a 2 us EN-low pulse, slow corner at 85 C | at most 0.3 | 0.24662 | V | slow temp=85 | 0.24662 | 0.24662 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse, fast corner at 1.71 V | at most 0.3 | 0.26552 | V | fast iload=0.0 vdd=1.71 | 0.26552 | 0.26552 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, slow corner at 85 C | at least 2.6 | 2.681 | V | slow temp=85 | 2.681 | 2.681 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, fast corner at 1.71 V | at least 2.6 | 2.691 | V | fast vdd=1.71 | 2.691 | 2.691 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, fast corner at -40 C | at most 3.1 | 2.8747 | V | fast temp=-40 | 2.8747 | 2.8747 | met on the schematic |
| Real-number model output at 100 uA, from block runs of the extracted core, within 2.8 V +-3% | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Real-number model's power-good time less the transistors', 100 uA, in clock cycles (review C6) | at least -2, at most 2 | -0.18775 | cycles | slow iload=0.0001 | -0.18775 | 0.096976 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, tap swept at 4 mV/us with 80 mV of VPUMP ripple | at least 2.546, at most 2.624 | 2.5874 | V | fast | 2.5849 | 2.5874 | met on the schematic |
| Power-good hysteresis on VREG, 1% to 4% of 2.8 V, tap swept at 4 mV/us | at least 28, at most 112 | 44.117 | mV | slow | 44.117 | 58.477 | met on the schematic |
| Highest PG while VPUMP ramps up to 2.6 V, where the comparator cannot decide yet, tap above the trip | at most 0.1 | 0.0091569 | V | slow | 0.0079176 | 0.0091569 | met on the schematic |
| Highest PG while EN is low, tap above the trip | at most 0.1 | 0.00078744 | V | typical | 0.00032599 | 0.00078744 | met on the schematic |
| PG edges while the tap crosses the trip slowly down and back up, with 80 mV of VPUMP ripple (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags at 25 mV/us through the VPUMP-low gate and back, with a 160 mV sawtooth ripple at 20 MHz, tap above the trip (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate with VREG 0.12 V below it, as under an overload, with the 20 MHz ripple (review L3, C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate and back with a 160 mV sawtooth ripple at 10 MHz, as from unequal pump phases (review C7) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, above the 2.6 V that the comparator needs | at least 2.6 | 2.6733 | V | slow | 2.6733 | 2.6934 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, below the lowest VPUMP at 145 uA (3.13 V, review R2) | at most 3.1 | 2.8849 | V | fast | 2.8646 | 2.8849 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, mismatch mean +-3 sigma | at least 2.546, at most 2.624 | 2.6139 | V | typical, 3sigma of 30 samples | 2.5609 | 2.6139 | met on the schematic |
