# VPUMP detector trip over the 17 search corners

Regulator core alone (schematic), EN high, 28 kohm load, VPUMP swept from 1.8 V to 4 V in 10 mV steps with a DC analysis; the trip is the VPUMP at which the shifted enable (en_h) rises through 1.5 V. Model header as the corner-based search builds it. Run on 2026-12-25 after the detector was changed to 80 um by 0.5 um.

| Corner | VDD (V) | Trip (V) | Trip above VDD (V) |
|---|---|---|---|
| c1_ss_vl_tl | 1.71 | 2.686 | 0.976 |
| c2_ss_vl_th | 1.71 | 2.406 | 0.696 |
| c3_ss_vh_tl | 1.89 | 2.865 | 0.975 |
| c4_ss_vh_th | 1.89 | 2.586 | 0.696 |
| c5_ff_vl_tl | 1.71 | 2.586 | 0.876 |
| c6_ff_vl_th | 1.71 | 2.306 | 0.596 |
| c7_ff_vh_tl | 1.89 | 2.765 | 0.875 |
| c8_ff_vh_th | 1.89 | 2.486 | 0.596 |
| c9_sf_vl_tl | 1.71 | 2.735 | 1.025 |
| c10_sf_vl_th | 1.71 | 2.456 | 0.746 |
| c11_sf_vh_tl | 1.89 | 2.915 | 1.025 |
| c12_sf_vh_th | 1.89 | 2.636 | 0.746 |
| c13_fs_vl_tl | 1.71 | 2.546 | 0.836 |
| c14_fs_vl_th | 1.71 | 2.267 | 0.557 |
| c15_fs_vh_tl | 1.89 | 2.725 | 0.835 |
| c16_fs_vh_th | 1.89 | 2.446 | 0.556 |
| nom | 1.8 | 2.576 | 0.776 |
