# Corner crossings

Written by `make crossings` (python -m ctdsm.crossings) on 2026-12-21 from commit 8bb20d3 with uncommitted changes. Every figure is from the schematic netlists of `crossings/crossings.toml`, one run each, outside CI.

The crossings are slow and cold (ss, 1.71 V, -20 C, typical passives), fast and hot at low supply (ff, 1.71 V, 85 C, typical passives), slow and cold with low passives, and fast and hot (ff, 1.89 V, 85 C) with high passives. The loop, cmloop and startup benches run with the code that the trim search finds at that crossing.

| Crossing | Bench | Figures |
|---|---|---|
| slow_cold | trim | code 7, f0_mhz 0.58993, q 15.726 |
| slow_cold | loop | ugb_mhz 339.54, crossing_mhz 192.65, pm_deg 77.778, f0_mhz 0.58993, q 15.726, fit_residual_pct 0.19417 |
| slow_cold | cmloop | crossing_mhz 44.643, pm_deg 80.406 |
| slow_cold | startup | cm_op 0.90073, cmfb_op 0.77883, settle_5000ns_us 0, settle_100ns_us 0.57589, settle_us 0.57589 |
| slow_cold | comparator | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/slow_cold/comparator/spec |
| slow_cold | dac | failed: Not a sign-off. Schematic of dac; runs in build/crossings/slow_cold/dac/spec |
| slow_cold | inmux | failed: Not a sign-off. Schematic of inmux; runs in build/crossings/slow_cold/inmux/spec |
| fast_hot_low_supply | trim | code 5, f0_mhz 0.57761, q 11.175 |
| fast_hot_low_supply | loop | ugb_mhz 239.45, crossing_mhz 136.42, pm_deg 73.917, f0_mhz 0.57761, q 11.175, fit_residual_pct 0.093294 |
| fast_hot_low_supply | cmloop | crossing_mhz 35.14, pm_deg 80.708 |
| fast_hot_low_supply | startup | cm_op 0.90078, cmfb_op 0.69433, settle_5000ns_us 0, settle_100ns_us 0.46109, settle_us 0.46109 |
| fast_hot_low_supply | comparator | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/fast_hot_low_supply/comparator/spec |
| fast_hot_low_supply | dac | failed: Not a sign-off. Schematic of dac; runs in build/crossings/fast_hot_low_supply/dac/spec |
| fast_hot_low_supply | inmux | failed: Not a sign-off. Schematic of inmux; runs in build/crossings/fast_hot_low_supply/inmux/spec |
| slow_cold_passives_low | trim | failed: Not a sign-off. Schematic of inmux, comparator, dac; runs in build/crossings/slow_cold_passives_low/trim/spec; benches run at the table code 12 |
| slow_cold_passives_low | loop | ugb_mhz 333.72, crossing_mhz 176.6, pm_deg 80.597, f0_mhz 0.63516, q 11.323, fit_residual_pct 0.43355 |
| slow_cold_passives_low | cmloop | crossing_mhz 44.678, pm_deg 76.608 |
| slow_cold_passives_low | startup | cm_op 0.90071, cmfb_op 0.77882, settle_5000ns_us 0, settle_100ns_us 0.47109, settle_us 0.47109 |
| slow_cold_passives_low | comparator | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/slow_cold_passives_low/comparator/spec |
| slow_cold_passives_low | dac | failed: Not a sign-off. Schematic of dac; runs in build/crossings/slow_cold_passives_low/dac/spec |
| slow_cold_passives_low | inmux | failed: Not a sign-off. Schematic of inmux; runs in build/crossings/slow_cold_passives_low/inmux/spec |
| fast_hot_passives_high | trim | code 1, f0_mhz 0.55914, q 11.023 |
| fast_hot_passives_high | loop | ugb_mhz 294.5, crossing_mhz 171.05, pm_deg 78.652, f0_mhz 0.55915, q 11.022, fit_residual_pct 0.098992 |
| fast_hot_passives_high | cmloop | crossing_mhz 39.264, pm_deg 79.024 |
| fast_hot_passives_high | startup | cm_op 0.90079, cmfb_op 0.69684, settle_5000ns_us 0, settle_100ns_us 0.57685, settle_us 0.57685 |
| fast_hot_passives_high | comparator | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/fast_hot_passives_high/comparator/spec |
| fast_hot_passives_high | dac | failed: Not a sign-off. Schematic of dac; runs in build/crossings/fast_hot_passives_high/dac/spec |
| fast_hot_passives_high | inmux | failed: Not a sign-off. Schematic of inmux; runs in build/crossings/fast_hot_passives_high/inmux/spec |

## Comparator offset

20 mismatch samples of the comparator's characterisation deck at each sign-off corner (least..greatest and sigma).

| Corner | Figures |
|---|---|
| tt | mismatch up_on 5.9664e-07..1.1435e-06(sigma 1.74e-07), mismatch up_off 2.0187e-06..2.5656e-06(sigma 1.74e-07), mismatch dn_on 3.6592e-06..4.1123e-06(sigma 1.15e-07), mismatch dn_off 5.3157e-06..5.7843e-06(sigma 1.18e-07), mismatch vq_up_on 0.093746..0.11125(sigma 0.00557), mismatch vq_up_off 0.093254..0.11075(sigma 0.00557), mismatch vq_dn_on -0.10593..-0.091426(sigma 0.00367), mismatch vq_dn_off -0.10557..-0.090574(sigma 0.00376), mismatch offset_up_mv -6.5..11(sigma 5.57), mismatch offset_dn_mv -5.7501..9(sigma 3.72), mismatch hysteresis_up_mv -0.0088..-0.0084(sigma 0.000132), mismatch hysteresis_dn_mv -0.14864..0.3512(sigma 0.205) |
| ss_cold | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/ss_cold/offset/spec |
| ff_hot | failed: Not a sign-off. Schematic of comparator; runs in build/crossings/ff_hot/offset/spec |
