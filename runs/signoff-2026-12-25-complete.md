# Sign-off run of the complete design, 2026-12-25

Command: `make` (netlist, layout of the regulator core, and the test mode compiled for co-simulation), then `signoff run signoff/jars.toml` on the design as committed with this record, on 8 cores. Wall time 13 min 15 s, of which the spec rows took 536 s and the three planted faults 258 s. The run ended SIGNOFF PASS. `signoff run signoff/regcore.toml` on the same design then ended SIGNOFF PASS as well (DRC, LVS, extraction, the phase margin of the extracted core at three corners, both of its faults caught).

The regulator core is drawn and extracted (capacitance only) in every bench that contains it, with the other blocks as schematics; signoff labels those rows "on the schematic" because some blocks in each bench are schematics. The doubler and power-good benches contain no regulator core. The model bench runs its blocks and the whole circuit on transistors with the extracted core, and the model in Icarus. The logic and reset benches run the RTL in Icarus, and the flow bench takes the RTL through the stock OpenROAD flow on sky130hd and times it with OpenSTA at the slow and fast Liberty corners with a 5% derate.

The three faults were caught: `miller_resistor_short` by `pm` (9.5 deg to 12.6 deg), `divider_tap` by `model_vout` (3.0546 V at the three corners), and `pg_one_flop` by `logic_bench` (30 failures).

The table is the spec table that signoff wrote (spec/table.md in its log folder), copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 100 uA after start-up, whole circuit, typical alone | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Output at 100 uA after start-up, whole circuit, every corner | at least 2.716, at most 2.884 | 2.8001 | V | fast iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, untrimmed; transistors | at least 2.716, at most 2.884 | 2.8006 | V | fast iload=0.0 | 2.8001 | 2.8006 | met on the schematic |
| Output within 2.8 V +-3% from zero to 100 uA, mismatch mean +-3 sigma; transistors | at least 2.716, at most 2.884 | 2.7755 | V | slow iload=0.0001, 3sigma of 30 samples | 2.7755 | 2.8213 | met on the schematic |
| Output ripple at 100 uA, peak to peak; transistors with the extracted core | at most 5 | 0.362 | mV | slow iload=0.0001 | 0.041 | 0.362 | met on the schematic |
| Regulation loop phase margin from zero to 100 uA; extracted core | at least 45 | 57.749 | deg | slow iload=0.0001 | 57.749 | 83.278 | met on the schematic |
| Time from enable until the output stays within 2% of its final value, 100 uA, slow and cold; transistors | at most 15 | 10.231 | us | slow iload=0.0001 | 10.231 | 10.231 | met on the schematic |
| Start-up from enable to within 2% of final, 100 uA, every corner; transistors | at most 15 | 10.418 | us | typical iload=0.0001 | 10.231 | 10.418 | met on the schematic |
| No-load supply current from VDD, typical; transistors | at most 300 | 177.34 | uA | typical iload=0.0 | 177.34 | 177.34 | met on the schematic |
| Test-mode count against the power-good time in clock cycles; transistors with the logic co-simulated | at most 3 | 0.642 | cycles | fast iload=0.0001 | 0.5809 | 0.642 | met on the schematic |
| Real-number model output at 100 uA against the transistors | at most 15 | 0.0158 | mV | slow iload=0.0001 | 6.894e-05 | 0.0158 | met on the schematic |
| Self-checking bench of the test-mode logic around the real-number model, failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 66.964 | ns | typical | 66.964 | 66.964 | met |
| Worst hold slack of the routed test-mode logic at the slow and fast corners, 5% derate | at least 0 | 0.1578 | ns | typical | 0.1578 | 0.1578 | met |
| Routing and DRC violations of the routed test-mode logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Output ripple at 100 uA, stretch; transistors with the extracted core | at most 1 | 0.362 | mV | slow iload=0.0001 | 0.041 | 0.362 | met on the schematic (stretch) |
| Output noise 1 kHz to 1 MHz, an estimate from .noise, stretch | at most 120 | 88.314 | uV | fast iload=0.0001 | 77.229 | 88.314 | met on the schematic (stretch) |
| Peak output after enable, at most 1% over 2.8 V (review R3) | at most 2.828 | 2.8009 | V | fast iload=0.0 | 2.8001 | 2.8009 | met on the schematic |
| Rejection of VPUMP ripple at 10 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 36.489 | dB | slow iload=0.0001 | 36.489 | 43.639 | met on the schematic |
| Rejection of VPUMP ripple at 20 MHz, injected at the VPUMP node, 100 uA (review R4) | at least 30 | 53.743 | dB | slow iload=0.0001 | 53.743 | 58.181 | met on the schematic |
| VPUMP at 145 uA of pump load (review R2) | at least 3.13 | 3.2391 | V | slow | 3.2391 | 3.6279 | met on the schematic |
| Skew of the plate phases at mid-swing (review R1) | at most 0.2 | 0.158 | ns | slow | 0.138 | 0.158 | met on the schematic |
| Largest forward bias of a top plate over its well, start from discharged (review R5) | at most 0.3 | 0.26707 | V | fast iload=0.0 | 0.23212 | 0.26707 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.27098 | V | fast iload=0.0 | 0.23423 | 0.27098 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, start from discharged (review R5) | at most 0.3 | 0.11357 | V | slow iload=0.0 | 0.070919 | 0.11357 | met on the schematic |
| Largest forward bias of VPUMP over a transfer PMOS well, with a 2 us EN-low pulse (review R5) | at most 0.3 | 0.11357 | V | slow iload=0.0 | 0.072335 | 0.11357 | met on the schematic |
| Most negative top plate, start from discharged and after re-enable (review R5) | at least -0.3 | 1.2866 | V | slow iload=0.0 | 1.2866 | 1.6387 | met on the schematic |
| Output left 2 us after EN falls, no load (second review, case 2) | at most 0.1 | 0.017548 | V | fast iload=0.0 | 0.0058026 | 0.017548 | met on the schematic |
| Power-good delay after a 2 us EN-low pulse, no stale power-good (second review, case 2) | at least 1 | 8.372 | us | fast iload=0.0 | 8.372 | 8.5077 | met on the schematic |
| VPUMP left 2 us after EN falls, so the core waits for the pump again as after power-up | at most 0.3 | 0.072472 | V | fast iload=0.0 | 0.032904 | 0.072472 | met on the schematic |
| Peak output after a 2 us EN-low pulse, at most 1% over 2.8 V (review R3 after a re-enable) | at most 2.828 | 2.7996 | V | slow iload=0.0 | 2.7992 | 2.7996 | met on the schematic |
| Largest forward bias of VREG over VPUMP, the pass device's drain over its well, while both discharge | at most 0.3 | -0.026966 | V | slow iload=0.0 | -0.054794 | -0.026966 | met on the schematic |
| Lowest voltage of a regulator-core node while VPUMP is emptied during a 2 us EN-low pulse (review L6) | at least -0.3 | -0.23021 | V | slow iload=0.0 | -0.23021 | -0.19904 | met on the schematic |
| Output when the core's enable sets after a start from discharged, the parked pass device's leak | at most 0.3 | 0.20428 | V | fast iload=0.0 | 0.00080417 | 0.20428 | met on the schematic |
| Least rejection of VPUMP from 1 kHz to 30 MHz, injected at the VPUMP node, stretch (review L1) | at least 20 | 6.3689 | dB | fast iload=0.0 | 6.3689 | 10.487 | missed on the schematic (stretch) |
| Largest forward bias of a top plate over its well in the doubler testbench, discharged start and a 2 us EN-low pulse, slow corner at 85 C | at most 0.3 | 0.25034 | V | slow temp=85 | 0.25034 | 0.25034 | met on the schematic |
| Largest forward bias of a top plate over its well, with a 2 us EN-low pulse, fast corner at 1.71 V | at most 0.3 | 0.26497 | V | fast iload=0.0 vdd=1.71 | 0.26497 | 0.26497 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, slow corner at 85 C | at least 2.6 | 2.7709 | V | slow temp=85 | 2.7709 | 2.7709 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, fast corner at 1.71 V | at least 2.6 | 2.781 | V | fast vdd=1.71 | 2.781 | 2.781 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, fast corner at -40 C | at most 3.1 | 2.8719 | V | fast temp=-40 | 2.8719 | 2.8719 | met on the schematic |
| Real-number model output at 100 uA, from block runs of the extracted core, within 2.8 V +-3% | at least 2.716, at most 2.884 | 2.8001 | V | typical iload=0.0001 | 2.8001 | 2.8001 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, tap swept at 4 mV/us with 80 mV of VPUMP ripple | at least 2.546, at most 2.624 | 2.5877 | V | typical | 2.5844 | 2.5877 | met on the schematic |
| Power-good hysteresis on VREG, 1% to 4% of 2.8 V | at least 28, at most 112 | 49.81 | mV | slow | 49.81 | 53.013 | met on the schematic |
| Highest PG while VPUMP ramps up to 2.6 V, where the comparator cannot decide yet, tap above the trip | at most 0.1 | 0.0091569 | V | slow | 0.0079177 | 0.0091569 | met on the schematic |
| Highest PG while EN is low, tap above the trip | at most 0.1 | 0.00078762 | V | typical | 0.00032622 | 0.00078762 | met on the schematic |
| PG edges while the tap crosses the trip slowly down and back up, with 80 mV of VPUMP ripple (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags at 25 mV/us through the VPUMP-low gate and back, with 80 mV of ripple, tap above the trip (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| PG edges while VPUMP sags through the gate with VREG 0.2 V below it, as under an overload (review L3) | at least 2, at most 2 | 2 |  | typical | 2 | 2 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate pulls PG low, above the 2.6 V that the comparator needs | at least 2.6 | 2.7622 | V | slow | 2.7622 | 2.7835 | met on the schematic |
| Mean VPUMP at which the VPUMP-low gate releases PG, below the lowest VPUMP at 145 uA (3.13 V, review R2) | at most 3.1 | 2.882 | V | fast | 2.8609 | 2.882 | met on the schematic |
| Rising power-good trip on VREG, 2.585 V +-1.5%, mismatch mean +-3 sigma | at least 2.546, at most 2.624 | 2.6107 | V | typical, 3sigma of 30 samples | 2.5611 | 2.6107 | met on the schematic |

Figures printed by the co-simulation, model and flow benches, from their logs:

```
cosim typical: count_1 = 86 pg_us_1 = 8.65556 count_2 = 86 pg_us_2 = 8.65809 count_3 = 87 pg_us_3 = 8.6577 count_error_cycles = 0.5809 
cosim slow: count_1 = 85 pg_us_1 = 8.56177 count_2 = 86 pg_us_2 = 8.61144 count_3 = 86 pg_us_3 = 8.61118 count_error_cycles = 0.61775 
cosim fast: count_1 = 85 pg_us_1 = 8.53781 count_2 = 85 pg_us_2 = 8.53585 count_3 = 86 pg_us_3 = 8.5358 count_error_cycles = 0.642 
model typical: vout_v = 2.80008 error_mv = 6.89396e-05 circuit_vout_v = 2.80008 core_vout_v = 2.80009 model_pg_us = 8.226 pg_us = 8.65482 model_vpump_v = 3.44133 circuit_vpump_v = 3.44151 pump_loss_mv = 35.3025 pump_rout_ohm = 876.839 pump_soft_rout_kohm = 15.9815 pump_full_delay_us = 4.81513 pump_cres_pf = 100.039 loadline_residual_mv = 0.151284 core_iq_ua = 40.6993 enable_v = 2.89288 softstart_tau_us = 1.28287 loop_fc_khz = 1614.26 loop_pm_deg = 74.2953 pass_ron_ohm = 334.845 pg_rise_v = 2.58773 pg_fall_v = 2.53504 
model slow: vout_v = 2.80006 error_mv = 0.0157995 circuit_vout_v = 2.80008 core_vout_v = 2.80007 model_pg_us = 7.972 pg_us = 8.56145 model_vpump_v = 3.24676 circuit_vpump_v = 3.24847 pump_loss_mv = 36.734 pump_rout_ohm = 987.732 pump_soft_rout_kohm = 26.9969 pump_full_delay_us = 4.74374 pump_cres_pf = 88.9588 loadline_residual_mv = 0.330795 core_iq_ua = 38.197 enable_v = 2.96088 softstart_tau_us = 1.22596 loop_fc_khz = 2723.8 loop_pm_deg = 57.7489 pass_ron_ohm = 237.518 pg_rise_v = 2.58716 pg_fall_v = 2.53736 
model fast: vout_v = 2.80008 error_mv = 0.00149696 circuit_vout_v = 2.80009 core_vout_v = 2.80009 model_pg_us = 8.285 pg_us = 8.53742 model_vpump_v = 3.63054 circuit_vpump_v = 3.63091 pump_loss_mv = 36.4637 pump_rout_ohm = 788.253 pump_soft_rout_kohm = 10.5875 pump_full_delay_us = 4.76518 pump_cres_pf = 111.638 loadline_residual_mv = 0.662318 core_iq_ua = 43.3555 enable_v = 2.84423 softstart_tau_us = 1.30542 loop_fc_khz = 980.529 loop_pm_deg = 83.2779 pass_ron_ohm = 465.665 pg_rise_v = 2.5844 pg_fall_v = 2.53139 
flow: setup_slack_ns = 66.9643 hold_slack_ns = 0.1578 violations = 0 route_drc_violations = 0 antenna_violations = 0 klayout_drc_violations = 0 setup_slack_slow_clk_ns = 66.9643 hold_slack_slow_clk_ns = 0.6428 setup_slack_slow_async_ns = 69.9996 hold_slack_slow_async_ns = 1.1334 setup_slack_fast_clk_ns = 69.0764 hold_slack_fast_clk_ns = 0.1578 setup_slack_fast_async_ns = 69.8716 hold_slack_fast_async_ns = 0.4454 stock_setup_slack_ns = 66.9643 stock_hold_slack_ns = 0.1554 
```

The command's printed output:

```
signoff 1.6c: jars (models, sky130); logs in build/signoff/jars
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the IP is an analog block judged by the specification rows on its benches, and its test-mode logic by command benches, so no Liberty is characterised
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         49 of 49 items passed, 536 s
        note: main_typical: the first landing must show the whole circuit doing its job at the typical corner on its own
        note: clkgen, doubler, regctl, pgcomp: simulated from the SPICE netlist, with no layout extracted
        note: regctl: simulated from the SPICE netlist, with no layout extracted
        note: settle: the specification sets this row at the slow corner and cold, which the slow corner is
        note: iq: the specification sets the supply current at the typical corner only
        note: logic_bench: the logic bench is a command with no_corners, and the logic has no analog corner
        note: logic_reset: the reset test is a command with no_corners, and the logic has no analog corner
        note: flow_setup_slack: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: flow_hold_slack: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: flow_violations: the flow times its own slow and fast Liberty corners with a 5% derate, so its bench runs once
        note: stretch row ripple_stretch, met on the schematic: 0.362 mV (at most 1) at slow iload=0.0001; 3 values from 0.041 to 0.362
        note: stretch row noise_stretch, met on the schematic: 88.3143 uV (at most 120) at fast iload=0.0001; 3 values from 77.229 to 88.314
        note: clkgen, doubler: simulated from the SPICE netlist, with no layout extracted
        note: stretch row psr_min_stretch, missed on the schematic: 6.36889 dB (at least 20) at fast iload=0.0; 6 values from 6.3689 to 10.487, 6 outside
        note: plate_bias_doubler_hot: the crossing of slow transistors, low supply and 85 C is where the top plates' precharge at a discharged start outran the wells; the slow corner taken at 85 C is that crossing
        note: plate_bias_reenable_low_supply: the crossing of fast transistors, low supply, 85 C, res low and cap high is where a top plate outran its well after an EN-low pulse; the fast corner taken at 1.71 V is that crossing
        note: pg_gate_close_hot: the crossing of slow transistors, low supply and 85 C is where the first VPUMP-low gate closed below 2.6 V
        note: pgcomp: simulated from the SPICE netlist, with no layout extracted
        note: pg_gate_close_low_supply: the crossing of fast transistors, low supply and 85 C is where the first VPUMP-low gate closed lowest
        note: pg_gate_open_cold: the crossing of fast transistors, high supply and -40 C is where the first VPUMP-low gate opened above 3.1 V
        note: commands that simulate no corner: logic (the test-mode logic is digital and its model bench runs at one parameter set), reset (the reset test runs the test-mode RTL alone in Icarus, where no analog corner applies), flow (the flow times its own slow and fast Liberty corners with a 5% derate)
        note: the project's own commands, whose figures are taken as printed: model, logic, reset, flow
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 258 s
SIGNOFF PASS jars: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
