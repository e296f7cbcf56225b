# Corner crossings

Written by `make crossings` (python -m ctdsm.crossings) on 2026-12-22 from commit 8ced67a with uncommitted changes, with the cells of `crossings/crossings.toml`: the loop-filter core from its extraction, the comparators, the DAC and the input mux from their schematics. One run each, outside CI.

The crossings are slow and cold (ss, 1.71 V, -20 C, typical passives), fast and hot at low supply (ff, 1.71 V, 85 C, typical passives), slow and cold with low passives, and fast and hot (ff, 1.89 V, 85 C) with high passives. The loop, cmloop and startup benches run with the code that the trim search finds at that crossing.

### trim

| Crossing | code | f0_mhz | q |
|---|---|---|---|
| slow_cold | 6 | 0.59129 | 16.631 |
| fast_hot_low_supply | 6 | 0.56748 | 10.743 |
| slow_cold_passives_low | 13 | 0.57278 | 14.047 |
| fast_hot_passives_high | 2 | 0.56671 | 14.657 |


### loop

| Crossing | ugb_mhz | crossing_mhz | pm_deg | ugb_hi_mhz | crossing_hi_mhz | pm_hi_deg | f0_mhz | q | fit_residual_pct |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 346.66 | 164.63 | 59.197 | 288.48 | 159.79 | 57.289 | 0.59129 | 16.639 | 0.01437 |
| fast_hot_low_supply | 240.29 | 138.72 | 69.776 | 199.31 | 131.72 | 65.867 | 0.56749 | 10.748 | 0.076252 |
| slow_cold_passives_low | 303.14 | 159.15 | 58.52 | 295.4 | 157.82 | 57.956 | 0.57279 | 14.053 | 0.0027662 |
| fast_hot_passives_high | 280.85 | 157.55 | 72.715 | 197.32 | 136.27 | 65.874 | 0.56672 | 14.666 | 0.090765 |


### cmloop

| Crossing | crossing_mhz | pm_deg |
|---|---|---|
| slow_cold | 38.596 | 85.683 |
| fast_hot_low_supply | 32.116 | 80.53 |
| slow_cold_passives_low | 38.328 | 80.224 |
| fast_hot_passives_high | 32.712 | 82.084 |


### startup

| Crossing | cm_op | cmfb_op | settle_5000ns_us | settle_100ns_us | settle_us |
|---|---|---|---|---|---|
| slow_cold | 0.90102 | 0.79194 | 0 | 0.57186 | 0.57186 |
| fast_hot_low_supply | 0.90115 | 0.70936 | 0 | 0.47192 | 0.47192 |
| slow_cold_passives_low | 0.90098 | 0.79193 | 0 | 0.47086 | 0.47086 |
| fast_hot_passives_high | 0.90117 | 0.71186 | 0 | 0.58796 | 0.58796 |


### comparator

| Crossing | up_fall_1mv | up_rise_1mv | up_fall2_1mv | dn_rise_1mv | dn_fall_1mv | up_rise_large | up_fall_large | dn_rise_large | dn_fall_large | supply_current | kick_max | kick_min | up_sample | dn_sample | delay_1mv_ns | delay_min_ns | decisions_wrong | power_uw | kickback_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.2704e-09 | 1.0903e-09 | 1.2789e-09 | 1.0904e-09 | 1.2789e-09 | 6.6928e-10 | 8.1091e-10 | 6.7275e-10 | 8.1091e-10 | -2.9257e-05 | 0.019543 | -0.015818 | -7.4595e-08..1.71 | -7.1232e-08..1.71 | 1.2789 | 0.66928 | 0 | 50.029 | 19.543 |
| fast_hot_low_supply | 9.1006e-10 | 7.9795e-10 | 9.1342e-10 | 7.9795e-10 | 9.1342e-10 | 4.967e-10 | 5.9551e-10 | 4.9942e-10 | 5.9551e-10 | -2.9925e-05 | 0.018759 | -0.015163 | 4.0716e-05..1.71 | 4.0716e-05..1.71 | 0.91342 | 0.4967 | 0 | 51.172 | 18.759 |
| slow_cold_passives_low | 1.3093e-09 | 1.0636e-09 | 1.3241e-09 | 1.0636e-09 | 1.3241e-09 | 6.693e-10 | 8.1107e-10 | 6.7283e-10 | 8.1107e-10 | -2.9264e-05 | 0.019551 | -0.015832 | -6.382e-08..1.71 | -7.0346e-08..1.71 | 1.3241 | 0.6693 | 0 | 50.041 | 19.551 |
| fast_hot_passives_high | 8.0465e-10 | 7.1433e-10 | 8.0752e-10 | 7.1433e-10 | 8.0752e-10 | 4.4771e-10 | 5.2721e-10 | 4.5008e-10 | 5.2721e-10 | -3.2188e-05 | 0.019241 | -0.014593 | 5.246e-05..1.89 | 5.2454e-05..1.89 | 0.80751 | 0.44771 | 0 | 60.835 | 19.241 |


### dac

| Crossing | ron_refn_ohm | ron_refp_ohm | ron_vcm_ohm | up_p | up_n | dn_p | dn_n | up2_p | up2_n | both_p | both_n | none_p | none_n | return_start | return_settle | power_active | error_up_p_pct | error_up_n_pct | error_dn_p_pct | error_dn_n_pct | error_up_diff_pct | error_dn_diff_pct | error_repeat_pct | residue_none_pct | residue_both_pct | return_ns | settle_ns | power_uw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 75.029 | 97.499 | 387.76 | -9.9171e-14 | 9.8788e-14 | 9.8795e-14 | -9.9172e-14 | -9.9172e-14 | 9.8795e-14 | -5.7955e-22 | 5.1329e-22 | -1.0889e-22 | -1.1196e-22 | 4.9838e-10 | 6.4771e-10 | 2.9124e-05 | 0.18133 | -0.20496 | -0.19841 | 0.18306 | -0.011817 | -0.0076753 | 0.0017678 | 1.131e-07 | 5.8545e-07 | 0.49838 | 0.64771 | 29.124 |
| fast_hot_low_supply | 90.714 | 71.133 | 134.42 | -8.7788e-14 | 8.7637e-14 | 8.7646e-14 | -8.7787e-14 | -8.7787e-14 | 8.7646e-14 | 2.423e-20 | 2.6283e-20 | 1.8335e-20 | 1.8354e-20 | 3.6334e-10 | 4.4237e-10 | 3.8039e-05 | 0.065438 | -0.10696 | -0.096524 | 0.064401 | -0.020763 | -0.016062 | -0.0010487 | 2.0921e-05 | 2.9958e-05 | 0.36334 | 0.44237 | 38.039 |
| slow_cold_passives_low | 75.029 | 97.499 | 387.76 | -1.1625e-13 | 1.1579e-13 | 1.158e-13 | -1.1626e-13 | -1.1626e-13 | 1.158e-13 | -6.8336e-22 | 6.0007e-22 | -1.2535e-22 | -1.2812e-22 | 4.9823e-10 | 6.4709e-10 | 3.2999e-05 | 0.13361 | -0.26449 | -0.25803 | 0.13534 | -0.065441 | -0.061349 | 0.0017227 | 1.1035e-07 | 5.886e-07 | 0.49823 | 0.64709 | 32.999 |
| fast_hot_passives_high | 77.546 | 73.185 | 71.842 | -7.713e-14 | 7.7023e-14 | 7.7029e-14 | -7.713e-14 | -7.713e-14 | 7.7028e-14 | 8.4645e-22 | 1.7437e-21 | 1.1499e-21 | 1.1392e-21 | 3.1059e-10 | 3.7271e-10 | 5.3045e-05 | 0.074185 | -0.065242 | -0.057885 | 0.074003 | 0.0044715 | 0.008059 | -0.0002076 | 1.492e-06 | 2.2624e-06 | 0.31059 | 0.37271 | 53.045 |


### inmux

| Crossing | ron_signal_ohm | ron_test_ohm | ron_spread_ohm | isolation_db | hd3_dbc | hd3_rin_alone_dbc | gain_loss_pct |
|---|---|---|---|---|---|---|---|
| slow_cold | 107.1 | 107.1 | 96.795 | 162 | -78.019 | -184.8 | 0.10973 |
| fast_hot_low_supply | 54.005 | 54.007 | 43.467 | 149.7 | -89.528 | -185.34 | 0.058568 |
| slow_cold_passives_low | 107.1 | 107.1 | 96.795 | 162 | -76.705 | -186.64 | 0.12864 |
| fast_hot_passives_high | 36.203 | 36.205 | 28.077 | 154.79 | -94.59 | -183.83 | 0.026473 |


## Comparator offset

20 mismatch samples of the comparator's characterisation deck at each sign-off corner (least..greatest and sigma).

### comparator_offset

| Corner | up_on | up_off | dn_on | dn_off | vq_up_on | vq_up_off | vq_dn_on | vq_dn_off | offset_up_mv | offset_dn_mv | hysteresis_up_mv | hysteresis_dn_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.8119e-07..1.0967e-06(sigma 1.5e-07) | 2.0662e-06..2.5812e-06(sigma 1.5e-07) | 3.6124e-06..4.1437e-06(sigma 1.37e-07) | 5.2844e-06..5.8313e-06(sigma 1.38e-07) | 0.093246..0.10975(sigma 0.0048) | 0.092754..0.10925(sigma 0.0048) | -0.10693..-0.089926(sigma 0.00438) | -0.10657..-0.089074(sigma 0.00443) | -7.0001..9.5(sigma 4.8) | -6.7501..10.5(sigma 4.4) | -0.0088..-0.0084(sigma 0.000112) | -0.14864..0.3516(sigma 0.245) |
| ss_cold | 6.1259e-07..1.097e-06(sigma 1.51e-07) | 2.0661e-06..2.5659e-06(sigma 1.48e-07) | 3.6127e-06..4.1439e-06(sigma 1.36e-07) | 5.285e-06..5.8163e-06(sigma 1.37e-07) | 0.094246..0.10975(sigma 0.00482) | 0.093254..0.10925(sigma 0.00475) | -0.10693..-0.089926(sigma 0.00435) | -0.10657..-0.089574(sigma 0.00438) | -6.25..9.5(sigma 4.79) | -6.7501..10.25(sigma 4.36) | -0.0088..0.4914(sigma 0.222) | -0.14864..0.3516(sigma 0.235) |
| ff_hot | 5.6531e-07..1.081e-06(sigma 1.5e-07) | 2.081e-06..2.5966e-06(sigma 1.51e-07) | 3.5966e-06..4.159e-06(sigma 1.4e-07) | 5.2687e-06..5.8311e-06(sigma 1.4e-07) | 0.092746..0.10925(sigma 0.00481) | 0.092254..0.10875(sigma 0.00482) | -0.10743..-0.089426(sigma 0.00448) | -0.10707..-0.089074(sigma 0.00447) | -7.5..9(sigma 4.81) | -7.2499..10.75(sigma 4.47) | -0.0088..0.49136(sigma 0.183) | -0.14864..0.3516(sigma 0.222) |

