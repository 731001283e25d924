# VPUMP detector trip over the 17 search corners

Regulator core alone (schematic), EN high, 28 kohm load, VPUMP swept upward from 1.8 V to 4 V in 10 mV steps with a DC analysis. The trip is the VPUMP at which the detector's VDD-level output (nok_v) falls through 0.9 V; the latch after it is left out because a DC sweep of a latch is not meaningful. Model header as the corner-based search builds it. Detector 4 um by 1 um with a 1 uA sink, as committed.

| Corner | VDD (V) | Trip (V) | Trip above VDD (V) |
|---|---|---|---|
| c1_ss_vl_tl | 1.71 | 2.925 | 1.215 |
| c2_ss_vl_th | 1.71 | 2.705 | 0.995 |
| c3_ss_vh_tl | 1.89 | 3.105 | 1.215 |
| c4_ss_vh_th | 1.89 | 2.885 | 0.995 |
| c5_ff_vl_tl | 1.71 | 2.835 | 1.125 |
| c6_ff_vl_th | 1.71 | 2.625 | 0.915 |
| c7_ff_vh_tl | 1.89 | 3.015 | 1.125 |
| c8_ff_vh_th | 1.89 | 2.805 | 0.915 |
| c9_sf_vl_tl | 1.71 | 2.975 | 1.265 |
| c10_sf_vl_th | 1.71 | 2.765 | 1.055 |
| c11_sf_vh_tl | 1.89 | 3.155 | 1.265 |
| c12_sf_vh_th | 1.89 | 2.945 | 1.055 |
| c13_fs_vl_tl | 1.71 | 2.785 | 1.075 |
| c14_fs_vl_th | 1.71 | 2.575 | 0.865 |
| c15_fs_vh_tl | 1.89 | 2.965 | 1.075 |
| c16_fs_vh_th | 1.89 | 2.755 | 0.865 |
| nom | 1.8 | 2.855 | 1.055 |

An earlier run with an 80 um by 0.5 um detector and no latch gave trips from VDD + 0.56 V (fs, 85 C) to VDD + 1.03 V (sf, -40 C); that version was dropped, as the note on the detector explains.
