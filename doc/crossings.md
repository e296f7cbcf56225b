# Corner crossings

Written by `make crossings` (python -m ctdsm.crossings) on 2026-12-22 from commit 8183eba with uncommitted changes. Every figure is from the schematic netlists of `crossings/crossings.toml`, one run each, outside CI.

The crossings are slow and cold (ss, 1.71 V, -20 C, typical passives), fast and hot at low supply (ff, 1.71 V, 85 C, typical passives), slow and cold with low passives, and fast and hot (ff, 1.89 V, 85 C) with high passives. The loop, cmloop and startup benches run with the code that the trim search finds at that crossing.

| Crossing | Bench | Figures |
|---|---|---|
| slow_cold | trim | code 7, f0_mhz 0.58993, q 15.726 |
| slow_cold | loop | ugb_mhz 339.54, crossing_mhz 192.65, pm_deg 77.778, f0_mhz 0.58993, q 15.726, fit_residual_pct 0.19417 |
| slow_cold | cmloop | crossing_mhz 44.643, pm_deg 80.406 |
| slow_cold | startup | cm_op 0.90073, cmfb_op 0.77883, settle_5000ns_us 0, settle_100ns_us 0.57589, settle_us 0.57589 |
| slow_cold | comparator | up_fall_1mv 1.0853e-09, up_rise_1mv 1.4183e-09, up_fall2_1mv 1.1212e-09, dn_rise_1mv 1.4181e-09, dn_fall_1mv 1.1212e-09, up_rise_large 5.7867e-10, up_fall_large 7.2567e-10, dn_rise_large 5.8016e-10, dn_fall_large 7.2567e-10, supply_current -2.0134e-05, kick_max 0.013063, kick_min -0.019633, up_sample 6.7085e-09..1.71, dn_sample -1.5514e-07..1.71, delay_1mv_ns 1.4183, delay_min_ns 0.57867, decisions_wrong 0, power_uw 34.429, kickback_mv 19.633 |
| slow_cold | dac | ron_refn_ohm 75.029, ron_refp_ohm 97.499, ron_vcm_ohm 387.76, up_p -9.9687e-14, up_n 9.8637e-14, dn_p 9.864e-14, dn_n -9.9686e-14, up2_p -9.9686e-14, up2_n 9.864e-14, both_p -1.1781e-21, both_n -2.3634e-21, none_p 8.2566e-23, none_n 1.1182e-22, return_start 4.6656e-10, return_settle 6.0951e-10, power_active 2.4056e-05, error_up_p_pct 0.70258, error_up_n_pct -0.35757, error_dn_p_pct -0.35502, error_dn_n_pct 0.70167, error_up_diff_pct 0.17251, error_dn_diff_pct 0.17332, error_repeat_pct -0.00092938, residue_none_pct 1.1296e-07, residue_both_pct 2.3875e-06, return_ns 0.46656, settle_ns 0.60951, power_uw 24.056 |
| slow_cold | inmux | ron_signal_ohm 107.1, ron_test_ohm 107.1, ron_spread_ohm 96.795, isolation_db 162, hd3_dbc -78.019, hd3_rin_alone_dbc -184.8, gain_loss_pct 0.10973 |
| fast_hot_low_supply | trim | code 5, f0_mhz 0.57761, q 11.175 |
| fast_hot_low_supply | loop | ugb_mhz 239.45, crossing_mhz 136.42, pm_deg 73.917, f0_mhz 0.57761, q 11.175, fit_residual_pct 0.093294 |
| fast_hot_low_supply | cmloop | crossing_mhz 35.14, pm_deg 80.708 |
| fast_hot_low_supply | startup | cm_op 0.90078, cmfb_op 0.69433, settle_5000ns_us 0, settle_100ns_us 0.46109, settle_us 0.46109 |
| fast_hot_low_supply | comparator | up_fall_1mv 8.6549e-10, up_rise_1mv 7.08e-10, up_fall2_1mv 9.6043e-10, dn_rise_1mv 7.08e-10, dn_fall_1mv 9.6043e-10, up_rise_large 4.5234e-10, up_fall_large 5.5252e-10, dn_rise_large 4.5384e-10, dn_fall_large 5.5252e-10, supply_current -2.1658e-05, kick_max 0.012794, kick_min -0.019618, up_sample 4.0508e-05..1.71, dn_sample 4.04e-05..1.71, delay_1mv_ns 0.96043, delay_min_ns 0.45234, decisions_wrong 0, power_uw 37.035, kickback_mv 19.618 |
| fast_hot_low_supply | dac | ron_refn_ohm 90.714, ron_refp_ohm 71.135, ron_vcm_ohm 134.42, up_p -8.8024e-14, up_n 8.7498e-14, dn_p 8.7503e-14, dn_n -8.8022e-14, up2_p -8.8022e-14, up2_n 8.7503e-14, both_p 2.6836e-20, both_n 3.1525e-20, none_p 1.856e-20, none_n 1.8635e-20, return_start 3.4025e-10, return_settle 4.165e-10, power_active 3.3421e-05, error_up_p_pct 0.33488, error_up_n_pct -0.26545, error_dn_p_pct -0.2593, error_dn_n_pct 0.33239, error_up_diff_pct 0.034713, error_dn_diff_pct 0.036548, error_repeat_pct -0.0024735, residue_none_pct 2.1242e-05, residue_both_pct 3.5933e-05, return_ns 0.34025, settle_ns 0.4165, power_uw 33.421 |
| fast_hot_low_supply | inmux | ron_signal_ohm 54.005, ron_test_ohm 54.007, ron_spread_ohm 43.467, isolation_db 149.7, hd3_dbc -89.528, hd3_rin_alone_dbc -185.34, gain_loss_pct 0.058568 |
| slow_cold_passives_low | trim | failed: the command of bench trim exited with 1: error: the nearest resonance is at code 15 (0.5811 MHz), the end of the bank range; see build/crossings/slow_cold_passives_low/trim/spec/trim/slow_cold_passives_low/command.log; benches run at the table code 12 |
| slow_cold_passives_low | loop | ugb_mhz 333.72, crossing_mhz 176.6, pm_deg 80.597, f0_mhz 0.63516, q 11.323, fit_residual_pct 0.43355 |
| slow_cold_passives_low | cmloop | crossing_mhz 44.678, pm_deg 76.608 |
| slow_cold_passives_low | startup | cm_op 0.90071, cmfb_op 0.77882, settle_5000ns_us 0, settle_100ns_us 0.47109, settle_us 0.47109 |
| slow_cold_passives_low | comparator | up_fall_1mv 1.0853e-09, up_rise_1mv 1.4183e-09, up_fall2_1mv 1.1212e-09, dn_rise_1mv 1.4181e-09, dn_fall_1mv 1.1212e-09, up_rise_large 5.7867e-10, up_fall_large 7.2567e-10, dn_rise_large 5.8016e-10, dn_fall_large 7.2567e-10, supply_current -2.0134e-05, kick_max 0.013063, kick_min -0.019633, up_sample 6.7085e-09..1.71, dn_sample -1.5514e-07..1.71, delay_1mv_ns 1.4183, delay_min_ns 0.57867, decisions_wrong 0, power_uw 34.429, kickback_mv 19.633 |
| slow_cold_passives_low | dac | ron_refn_ohm 75.029, ron_refp_ohm 97.499, ron_vcm_ohm 387.76, up_p -1.1686e-13, up_n 1.1562e-13, dn_p 1.1562e-13, dn_n -1.1686e-13, up2_p -1.1686e-13, up2_n 1.1562e-13, both_p -1.3845e-21, both_n -2.7806e-21, none_p 1.0045e-22, none_n 1.3512e-22, return_start 4.6641e-10, return_settle 6.0893e-10, power_active 2.7929e-05, error_up_p_pct 0.65851, error_up_n_pct -0.41574, error_dn_p_pct -0.41325, error_dn_n_pct 0.65765, error_up_diff_pct 0.12138, error_dn_diff_pct 0.1222, error_repeat_pct -0.00094747, residue_none_pct 1.1638e-07, residue_both_pct 2.3951e-06, return_ns 0.46641, settle_ns 0.60893, power_uw 27.929 |
| slow_cold_passives_low | inmux | ron_signal_ohm 107.1, ron_test_ohm 107.1, ron_spread_ohm 96.795, isolation_db 162, hd3_dbc -76.705, hd3_rin_alone_dbc -186.64, gain_loss_pct 0.12864 |
| fast_hot_passives_high | trim | code 1, f0_mhz 0.55914, q 11.023 |
| fast_hot_passives_high | loop | ugb_mhz 294.5, crossing_mhz 171.05, pm_deg 78.652, f0_mhz 0.55915, q 11.022, fit_residual_pct 0.098992 |
| fast_hot_passives_high | cmloop | crossing_mhz 39.264, pm_deg 79.024 |
| fast_hot_passives_high | startup | cm_op 0.90079, cmfb_op 0.69684, settle_5000ns_us 0, settle_100ns_us 0.57685, settle_us 0.57685 |
| fast_hot_passives_high | comparator | up_fall_1mv 7.5824e-10, up_rise_1mv 6.1696e-10, up_fall2_1mv 8.9006e-10, dn_rise_1mv 4.7277e-08, dn_fall_1mv 8.9006e-10, up_rise_large 4.0059e-10, up_fall_large 4.8334e-10, dn_rise_large 4.0195e-10, dn_fall_large 4.8334e-10, supply_current -2.3409e-05, kick_max 0.012869, kick_min -0.019616, up_sample 5.2442e-05..1.89, dn_sample 5.2442e-05..1.89, delay_1mv_ns 0.89006, delay_min_ns 0.40059, decisions_wrong 1, power_uw 44.243, kickback_mv 19.616 |
| fast_hot_passives_high | dac | ron_refn_ohm 77.546, ron_refp_ohm 73.186, ron_vcm_ohm 71.842, up_p -7.7325e-14, up_n 7.6851e-14, dn_p 7.6856e-14, dn_n -7.7321e-14, up2_p -7.7321e-14, up2_n 7.6856e-14, both_p -1.3608e-22, both_n 4.0396e-21, none_p 1.2989e-21, none_n 1.3292e-21, return_start 2.9043e-10, return_settle 3.5079e-10, power_active 4.7605e-05, error_up_p_pct 0.32667, error_up_n_pct -0.28842, error_dn_p_pct -0.28207, error_dn_n_pct 0.32155, error_up_diff_pct 0.019126, error_dn_diff_pct 0.019736, error_repeat_pct -0.005151, residue_none_pct 1.7246e-06, residue_both_pct 5.2413e-06, return_ns 0.29043, settle_ns 0.35079, power_uw 47.605 |
| fast_hot_passives_high | inmux | ron_signal_ohm 36.203, ron_test_ohm 36.205, ron_spread_ohm 28.077, isolation_db 154.79, hd3_dbc -94.59, hd3_rin_alone_dbc -183.83, gain_loss_pct 0.026473 |

## Comparator offset

20 mismatch samples of the comparator's characterisation deck at each sign-off corner (least..greatest and sigma).

| Corner | Figures |
|---|---|
| tt | mismatch up_on 5.9664e-07..1.1435e-06(sigma 1.74e-07), mismatch up_off 2.0187e-06..2.5656e-06(sigma 1.74e-07), mismatch dn_on 3.6592e-06..4.1123e-06(sigma 1.15e-07), mismatch dn_off 5.3157e-06..5.7843e-06(sigma 1.18e-07), mismatch vq_up_on 0.093746..0.11125(sigma 0.00557), mismatch vq_up_off 0.093254..0.11075(sigma 0.00557), mismatch vq_dn_on -0.10593..-0.091426(sigma 0.00367), mismatch vq_dn_off -0.10557..-0.090574(sigma 0.00376), mismatch offset_up_mv -6.5..11(sigma 5.57), mismatch offset_dn_mv -5.7501..9(sigma 3.72), mismatch hysteresis_up_mv -0.0088..-0.0084(sigma 0.000132), mismatch hysteresis_dn_mv -0.14864..0.3512(sigma 0.205) |
| ss_cold | mismatch up_on 5.9741e-07..1.1908e-06(sigma 1.8e-07), mismatch up_off 1.9722e-06..2.5659e-06(sigma 1.81e-07), mismatch dn_on 3.6909e-06..4.1598e-06(sigma 1.2e-07), mismatch dn_off 5.2691e-06..5.7379e-06(sigma 1.21e-07), mismatch vq_up_on 0.093746..0.11275(sigma 0.00576), mismatch vq_up_off 0.093254..0.11225(sigma 0.00578), mismatch vq_dn_on -0.10743..-0.092426(sigma 0.00384), mismatch vq_dn_off -0.10707..-0.092074(sigma 0.00386), mismatch offset_up_mv -6.5..12.5(sigma 5.77), mismatch offset_dn_mv -7.2499..7.7501(sigma 3.85), mismatch hysteresis_up_mv -0.0088..0.49136(sigma 0.112), mismatch hysteresis_dn_mv -0.14864..0.3516(sigma 0.255) |
| ff_hot | mismatch up_on 5.6525e-07..1.1121e-06(sigma 1.7e-07), mismatch up_off 2.0498e-06..2.5966e-06(sigma 1.68e-07), mismatch dn_on 3.6277e-06..4.0809e-06(sigma 1.13e-07), mismatch dn_off 5.3622e-06..5.8153e-06(sigma 1.15e-07), mismatch vq_up_on 0.092746..0.11025(sigma 0.00543), mismatch vq_up_off 0.092254..0.10975(sigma 0.00539), mismatch vq_dn_on -0.10493..-0.090426(sigma 0.00361), mismatch vq_dn_off -0.10407..-0.089574(sigma 0.00367), mismatch offset_up_mv -7.5..10(sigma 5.41), mismatch offset_dn_mv -4.5..10(sigma 3.64), mismatch hysteresis_up_mv -0.5088..-0.0084(sigma 0.154), mismatch hysteresis_dn_mv -0.14864..0.3516(sigma 0.205) |
