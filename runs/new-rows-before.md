# New rows on the design before the repairs, 2026-12-26

Each row added with the work outside the regulator core, and the run of its bench on the design before the change. Figures come from the schematic with the extracted core unless a line says otherwise.

| Rows | Run on the earlier design | Result |
|---|---|---|
| `plate_bias_restart`, `plate_bias_restart_test`, `recovery_pg_edges`, `recovery_pg_edges_test`, `vref_pin_current`, `vref_step_*` | recovery bench at typical, slow and fast on commit a562d26, and at slow with TEST high on 55611e7 (the run record "Recovery bench on the design before the repairs") | restart bias 0.46 V to 0.76 V, VREF pin current 16 uA to 19 uA, VREF steps 14 mV to 194 mV: all failed; PG edges met |
| re-enable rows at 100 uA | `signoff sim signoff/jars.toml reenable --corner typical --at iload=1e-4` on 55611e7 | all met at typical (plate bias 0.255 V, output left 4.7 mV, PG after 8.66 us, peak 2.7987 V); slow and fast not run |
| `model_pg_time` | model bench at typical on commit 4d0a606, the new model code on the circuit before the repairs | 1.24 cycles, met; the model before the change was 2 to 7 cycles early by the review of the complete design, which no bench run of this session repeated |
| `pg_edges_sag_10mhz` | the sawtooth sag bench on the earlier VPUMP-low gate, hand-run by the helper that changed the gate | 4 edges in the 10 MHz sag at fast, and 4 in the first 20 MHz sag at typical and slow: failed |
| `detector_hysteresis`, `detector_edges` | not run: the detector bench needs the VDD-level LOSS output, which the earlier regctl did not have | |
