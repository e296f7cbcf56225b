# Long records against the model

This note is written by `python -m ctdsm.long --corners tt ss_cold --clocks 2048 --tones 450 250 350 250 --phases 0 0 0 90 --workers 3 --reuse-records --scratch build/long-2048 --json build/long-2048/long.json --out doc/long.md` (python -m ctdsm.long), run on 2026-12-22 from commit ce0c721 in 14 minutes, outside CI. Do not edit it by hand.

Each record is a transistor run of the whole modulator (`top/ctdsm.spice` around the capacitance-only extraction of `ctdsm_core`, with the input mux, comparators and DAC from their schematics) on a -3 dBFS sine from the start, with its own tone and phase. The first 256 clocks are dropped and the next 2048 analysed. Every record takes the step cap of 1 ns (`benches/long.sp`), because the step changes a record's code stream, so records are compared at one setting. The model runs with its noise off on the same input, with the parameters that the model bench characterised at the same corner. SNDR comes from a Hann-windowed FFT over the 1 MHz band at the record's coherent tone.

A record marked reused was read again from an earlier run of exactly the same deck (stimulus, corner header and netlists), and only its model side ran again.

## tt

| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | Difference (dB) | Codes that differ (%) | Minutes |
|---|---|---|---|---|---|---|---|
| 0 | 406.2 | 0 | 66.46 | 65.13 | +1.33 | 36.7 | 10 |
| 1 | 218.8 | 0 | 68.90 | 67.38 | +1.52 | 31.1 | reused |
| 2 | 343.8 | 0 | 65.08 | 66.64 | -1.56 | 35.8 | reused |
| 3 | 218.8 | 90 | 66.18 | 71.85 | -5.66 | 37.8 | reused |

| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |
|---|---|---|---|
| Transistors | 66.65 | 3.82 | 1.61 |
| Model, noise off | 67.75 | 6.72 | 2.89 |

The means differ by -1.09 dB (transistors less model).

Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:

| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |
|---|---|---|---|
| 125 kHz to 250 kHz | -81.9 | -82.5 | +0.6 |
| 250 kHz to 500 kHz | -83.1 | -80.5 | -2.6 |
| 500 kHz to 1 MHz | -70.2 | -71.4 | +1.2 |
| 1 MHz to 2 MHz | -51.6 | -49.8 | -1.8 |
| 2 MHz to 4 MHz | -35.6 | -35.5 | -0.1 |
| 4 MHz to 8 MHz | -21.0 | -20.4 | -0.6 |
| 8 MHz to 16 MHz | -8.9 | -8.7 | -0.1 |
| 16 MHz to 32 MHz | -5.2 | -5.3 | +0.1 |

The characterisation's network fit at this corner leaves these KCL errors, the largest in each band relative to the largest current of the run at that frequency:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.12 |
| 1 to 8 MHz | 0.12 |
| 8 to 32 MHz | 0.35 |
| 32 to 64 MHz | 1.71 |
| lumped network fitted to 1 MHz, up to 64 MHz | 24.26 |

The opamp's A(s), four sections fitted up to 1 GHz, leaves these errors |A_model/A - 1|, the largest in each band:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.06 |
| 1 to 8 MHz | 0.21 |
| 8 to 64 MHz | 0.72 |
| 64 to 300 MHz | 1.25 |
| 300 MHz to 1 GHz | 6.26 |

The model's DAC pulse runs from 8.189 ns to 15.997 ns after the deciding edge at 1.2000 V, and the comparator's delay at 10 mV overdrive is 0.689 ns.

The model bench at this corner (16384 clocks a tone, noise on) reads:

| Tone | SNDR (dB) |
|---|---|
| lowest of three tones | 64.37 |
| near 150 kHz | 64.37 |
| near 250 kHz | 65.16 |
| near 350 kHz | 65.24 |

## ss_cold

| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | Difference (dB) | Codes that differ (%) | Minutes |
|---|---|---|---|---|---|---|---|
| 0 | 406.2 | 0 | 63.06 | 63.55 | -0.48 | 36.1 | 10 |
| 1 | 218.8 | 0 | 62.62 | 63.43 | -0.80 | 41.4 | reused |
| 2 | 343.8 | 0 | 65.41 | 65.31 | +0.09 | 43.0 | reused |
| 3 | 218.8 | 90 | 62.90 | 66.26 | -3.36 | 47.8 | reused |

| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |
|---|---|---|---|
| Transistors | 63.50 | 2.78 | 1.29 |
| Model, noise off | 64.64 | 2.83 | 1.38 |

The means differ by -1.14 dB (transistors less model).

Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:

| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |
|---|---|---|---|
| 125 kHz to 250 kHz | -80.7 | -80.8 | +0.0 |
| 250 kHz to 500 kHz | -79.8 | -80.3 | +0.5 |
| 500 kHz to 1 MHz | -67.1 | -68.6 | +1.5 |
| 1 MHz to 2 MHz | -49.8 | -49.1 | -0.8 |
| 2 MHz to 4 MHz | -34.0 | -34.0 | +0.1 |
| 4 MHz to 8 MHz | -19.6 | -20.1 | +0.5 |
| 8 MHz to 16 MHz | -7.7 | -6.9 | -0.7 |
| 16 MHz to 32 MHz | -5.6 | -5.7 | +0.1 |

The characterisation's network fit at this corner leaves these KCL errors, the largest in each band relative to the largest current of the run at that frequency:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.19 |
| 1 to 8 MHz | 0.27 |
| 8 to 32 MHz | 0.52 |
| 32 to 64 MHz | 2.44 |
| lumped network fitted to 1 MHz, up to 64 MHz | 29.05 |

The opamp's A(s), four sections fitted up to 1 GHz, leaves these errors |A_model/A - 1|, the largest in each band:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.15 |
| 1 to 8 MHz | 0.48 |
| 8 to 64 MHz | 0.94 |
| 64 to 300 MHz | 1.73 |
| 300 MHz to 1 GHz | 5.68 |

The model's DAC pulse runs from 8.304 ns to 16.120 ns after the deciding edge at 1.2022 V, and the comparator's delay at 10 mV overdrive is 0.866 ns.

The model bench at this corner (16384 clocks a tone, noise on) reads:

| Tone | SNDR (dB) |
|---|---|
| lowest of three tones | 62.69 |
| near 150 kHz | 62.69 |
| near 250 kHz | 63.10 |
| near 350 kHz | 63.86 |
