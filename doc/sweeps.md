# Model sweeps

Every figure here comes from the real-number model (`model/ctdsm_model.sv`) with parameters characterised at the named corner from the extracted core (`ctdsm_core`, `ctdsm_core_open`, capacitance only), with the input mux, comparators and DAC from their schematics. They were written by `make sweeps` (python -m ctdsm.sweeps) on 2026-12-22 from commit f5a5b79 with uncommitted changes, in 24 minutes, outside CI.

At each corner we run the sign-off model bench once (`signoff sim signoff/ctdsm.toml model`), which characterises the core at the corner's table code and runs the standard model run. Its parameters then drive the sweeps. Each point is a standard run of 16384 clocks after 512 settling clocks, with a coherent tone near 250 kHz, thermal noise on (seed 1) and SNDR from a Hann-windowed FFT over the 1 MHz band.

- Input level: -60 to 0 dBFS in 6 dB steps, plus -3 dBFS.
- Bank code: offsets -2 to +2 around the table code, at -3 dBFS. Each code other than the table's is characterised again (`python -m ctdsm.characterise --code N`) with the corner's own header and extracted netlist, so the network, opamp, noise, comparator and DAC figures are all those of that code. The table code's point is the level sweep's -3 dBFS run.
- Opamp bandwidth (tt only): p1_hz, p2_hz and z_hz of the tt parameters are scaled by one factor so that |A(j2πf)| = 1 falls at the given frequency, at -3 dBFS. The characterised network and every other parameter stay as they are.

A failed point is shown as failed, and its error is listed at the end.

## SNDR against input level

SNDR in dB. The sndr row asks for 60 dB at -3 dBFS.

| Level (dBFS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -60 | failed | failed | failed |
| -54 | 5.6 | 8.8 | 6.8 |
| -48 | 14.2 | 14.7 | 13.8 |
| -42 | 22.1 | 20.1 | 21.7 |
| -36 | 27.7 | 25.0 | 26.6 |
| -30 | 35.4 | 34.1 | 33.2 |
| -24 | 40.1 | 40.2 | 41.0 |
| -18 | 47.2 | 46.1 | 46.5 |
| -12 | 53.4 | 53.7 | 54.9 |
| -6 | 60.3 | 61.5 | 61.6 |
| -3 | 65.1 | 63.7 | 64.1 |
| 0 | 46.4 | 48.7 | 47.0 |

## SNDR against bank code

SNDR in dB at -3 dBFS, with the code in brackets.

| Code offset | tt | ss_cold | ff_hot |
|---|---|---|---|
| -2 | 64.6 (4) | 64.9 (0) | 65.4 (10) |
| -1 | 64.3 (5) | 63.8 (1) | 64.6 (11) |
| +0 | 65.1 (6) | 63.7 (2) | 64.1 (12) |
| +1 | 64.6 (7) | 62.7 (3) | 65.1 (13) |
| +2 | 63.4 (8) | 63.0 (4) | 65.0 (14) |

The transistors' resonance at each code, as the characterisation measured it (vq/vin with the DAC held), is given as f0 in MHz and Q.

| Code offset | tt | ss_cold | ff_hot |
|---|---|---|---|
| -2 | 0.630, Q 14.1 | 0.640, Q 20.4 | 0.627, Q 11.7 |
| -1 | 0.597, Q 16.2 | 0.608, Q 22.1 | 0.603, Q 12.7 |
| +0 | 0.571, Q 19.6 | 0.580, Q 27.3 | 0.582, Q 14.3 |
| +1 | 0.545, Q 23.1 | 0.550, Q 26.4 | 0.559, Q 15.5 |
| +2 | 0.526, Q 30.8 | 0.512, Q 33.2 | 0.542, Q 17.5 |

## SNDR against opamp bandwidth

The characterised tt opamp has |A| = 1 at 282 MHz in the model's A(s), which is the model's reading of the loaded opamp and not the loop bench's ugb figure. SNDR in dB at -3 dBFS.

| UGB (MHz) | Scale | tt |
|---|---|---|
| 100 | 0.355 | 62.4 |
| 150 | 0.532 | 63.1 |
| 200 | 0.709 | 63.4 |
| 300 | 1.064 | 64.6 |
| 400 | 1.419 | 64.8 |

## Figures of the sign-off runs

Read back from each corner's `command.log` (characterisation and the bench's standard run).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Table code | 6 | 2 | 12 |
| sndr_db (bench) | 65.14 | 63.74 | 64.11 |
| noise_dbfs | -74.5 | -74.9 | -74.1 |
| noise_nv_rthz | 79.5 | 75.9 | 83.3 |
| transistor_f0_mhz | 0.571 | 0.580 | 0.582 |
| transistor_q | 19.6 | 27.3 | 14.3 |
| model_f0_mhz | 0.571 | 0.580 | 0.582 |
| model_q | 19.6 | 27.3 | 14.3 |
| comp_trip_mv | 102.0 | 102.8 | 101.2 |

## SNDR against the resistor set

Written by `python -m ctdsm.sweeps --coefficients` on 2026-12-22 from commit 2505ef2. R1, R2, R3 and Rin = Rdac are resized against the tt characterisation, whose C3 (the bank at its table code), cvx and C2 stay as drawn, so that a1, a0 and w0 take the given values with an ideal opamp and the first-order term cancels to the given share (1 is exact cancellation with an ideal opamp). The model keeps the characterised A(s), the network above the band and the noise, and each resistor's midpoint capacitance scales with its length. Each point is the model bench's three tones (near 150, 250 and 350 kHz at -3 dBFS, 16384 clocks, noise seeds 1, 2 and 3), given as the lowest and the mean in dB. At ss_cold and ff_hot the drawn set and the best tt set run with each resistor scaled by the same ratio as at tt.

| Point | Rin = Rdac (kOhm) | R1 (kOhm) | R2 (kOhm) | R3 (kOhm) | a0 Ts^2 | w0 Ts | Q (ideal opamp) | tt lowest | tt mean | ss_cold lowest | ff_hot lowest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 49.97 | 34.41 | 803.7 | 12.03 | 1.048 | 0.0533 | 55 | 61.6 | 62.4 | 61.5 | 62.5 |
| a0 1.100, cancellation 0.97 (best) | 49.52 | 34.12 | 716.2 | 11.49 | 1.100 | 0.0567 | 4 | 61.9 | 62.2 | 61.4 | 62.7 |
| a0 1.100, cancellation 1.00 | 49.52 | 33.09 | 738.4 | 11.61 | 1.100 | 0.0567 | inf | 61.7 | 62.2 |  |  |
| a0 1.100, cancellation 1.03 | 49.52 | 32.13 | 760.5 | 11.73 | 1.100 | 0.0567 | -4 | 61.2 | 61.7 |  |  |
| a0 1.236, cancellation 0.97 | 49.52 | 30.36 | 804.8 | 10.20 | 1.236 | 0.0567 | 3 | 61.8 | 62.6 |  |  |
| a0 1.236, cancellation 1.00 | 49.52 | 29.45 | 829.6 | 10.30 | 1.236 | 0.0567 | inf | 61.5 | 61.9 |  |  |
| a0 1.236, cancellation 1.03 | 49.52 | 28.59 | 854.5 | 10.40 | 1.236 | 0.0567 | -3 | 60.6 | 60.6 |  |  |
| a0 1.360, cancellation 0.97 | 49.52 | 27.59 | 885.5 | 9.25 | 1.360 | 0.0567 | 3 | 60.5 | 61.0 |  |  |
| a0 1.360, cancellation 1.00 | 49.52 | 26.77 | 912.9 | 9.34 | 1.360 | 0.0567 | inf | 59.6 | 60.2 |  |  |
| a0 1.360, cancellation 1.03 | 49.52 | 25.99 | 940.3 | 9.44 | 1.360 | 0.0567 | -3 | 56.1 | 58.8 |  |  |

## Failed points

- tt, levels -60: ValueError: every code is 0, so there is no SNDR: the input and the noise stay inside the quantizer's thresholds
- ss_cold, levels -60: ValueError: every code is 0, so there is no SNDR: the input and the noise stay inside the quantizer's thresholds
- ff_hot, levels -60: ValueError: every code is 0, so there is no SNDR: the input and the noise stay inside the quantizer's thresholds
