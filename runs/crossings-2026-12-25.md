# Crossings run, 2026-12-25

Command: `make crossings CROSSINGS_JOBS=8` on the committed design, which writes a scratch configuration with the five crossings as corners and runs `signoff sim` with the doubler, core_dc, loop, power-good, pump and re-enable benches at each. The regulator core is the extracted layout and the other blocks are schematics. Each crossing's log is `runs/crossings-NAME.log`, with the judged rows and the supply current at the end. The crossing runs judge every row at each crossing, including rows that the configuration sets at one corner only, such as `iq` at typical.

| Crossing | Process, supply, temperature, res, cap | Rows met | No-load supply current | Rows missed |
|---|---|---|---|---|
| ss_1v71_hot | ss, 1.71 V, 85 C, high, low | 42 | 125.3 uA | psr_min_stretch 7.48 dB |
| ff_1v89_cold | ff, 1.89 V, -40 C, low, high | 42 | 193.3 uA | psr_min_stretch 8.05 dB |
| ff_1v71_hot | ff, 1.71 V, 85 C, low, high | 41 | 322.9 uA | iq 322.9 uA, psr_min_stretch 6.27 dB |
| ss_1v71_cold_reslow | ss, 1.71 V, -40 C, low, high | 42 | 148.3 uA | psr_min_stretch 7.52 dB |
| ff_1v89_hot_reshigh | ff, 1.89 V, 85 C, high, low | 39 | 356.9 uA | iq 356.9 uA, ripple_stretch 1.364 mV, powerdown_low -0.304 V, psr_min_stretch 7.14 dB |

The supply currents carry about 30 uA of numerical scatter each (the note "Supply current of the pump bench at a 0.5 ns step").

## Misses and what became of them

- `psr_min_stretch` is the known weakness of the loop's band (review L1), a stretch row that gates nothing.
- `iq` is set by the specification at typical only. At ff and 85 C the current exceeds 300 uA, listed on the pending list as `crossing-iq-hot`.
- `ripple_stretch` misses its 1 mV stretch at ff, 1.89 V, 85 C, res high, cap low. The 5 mV row is met there.
- `powerdown_low` misses by 4 mV at ff, 1.89 V, 85 C, res high, cap low, on FB, a poly node of the divider with no junction. Listed on the pending list as `crossing-powerdown-fb`.

## Misses of earlier runs, mended

The last design review (L2) and earlier runs of the same command found these misses, each mended and kept as an own row at the sign-off corner that matches the crossing:

| Miss | Crossing | Fix | Own row |
|---|---|---|---|
| A top plate 0.323 V over its well in the doubler bench | ss, 1.71 V, 85 C | plate hold under the clock generator's pull-downs (the note "Plate hold while EN is low") | `plate_bias_doubler_hot` |
| A top plate 0.304 V over its well after a 2 us EN-low pulse (review L2) | ff, 1.71 V, 85 C | the same plate hold, and the core's enable waiting for FULL | `plate_bias_reenable_low_supply` |
| The VPUMP-low gate closing at 2.585 V and 2.517 V, and opening at 3.192 V | ss, 1.71 V, 85 C; ff, 1.71 V, 85 C; ff, 1.89 V, -40 C | a comparator of divided VPUMP against VREF (the note "VPUMP-low gate of the power-good comparator") | `pg_gate_close_hot`, `pg_gate_close_low_supply`, `pg_gate_open_cold` |
