# Long records against the model

This note is written by `python -m ctdsm.long --workers 8 --out doc/long.md` (python -m ctdsm.long), run on 2026-12-22 from commit b6129bc in 66 minutes, outside CI. Do not edit it by hand.

Each record is a transistor run of the whole modulator (`top/ctdsm.spice` around the capacitance-only extraction of `ctdsm_core`, with the input mux, comparators and DAC from their schematics) on a -3 dBFS sine from the start, with its own tone and phase. The first 256 clocks are dropped and the next 4096 analysed. Every record takes the step cap of 1 ns (`benches/long.sp`), because the step changes a record's code stream, so records are compared at one setting. The model runs with its noise off on the same input, with the parameters that the model bench characterised at the same corner. SNDR comes from a Hann-windowed FFT over the 1 MHz band at the record's coherent tone.

## tt

| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | Difference (dB) | Codes that differ (%) | Minutes |
|---|---|---|---|---|---|---|---|
| 0 | 171.9 | 0 | 65.06 | 62.91 | +2.15 | 38.0 | 52 |
| 1 | 265.6 | 0 | 64.15 | 64.49 | -0.34 | 40.0 | 57 |
| 2 | 359.4 | 0 | 65.61 | 65.83 | -0.21 | 44.0 | 52 |
| 3 | 265.6 | 90 | 64.15 | 65.71 | -1.56 | 43.4 | 54 |

| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |
|---|---|---|---|
| Transistors | 64.74 | 1.46 | 0.72 |
| Model, noise off | 64.73 | 2.92 | 1.36 |

The means differ by +0.01 dB (transistors less model).

Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:

| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |
|---|---|---|---|
| 62.5 kHz to 125 kHz | -78.0 | -81.2 | +3.2 |
| 125 kHz to 250 kHz | -79.6 | -80.2 | +0.6 |
| 250 kHz to 500 kHz | -79.4 | -79.3 | -0.1 |
| 500 kHz to 1 MHz | -69.1 | -68.6 | -0.5 |
| 1 MHz to 2 MHz | -51.4 | -50.6 | -0.8 |
| 2 MHz to 4 MHz | -36.5 | -34.9 | -1.6 |
| 4 MHz to 8 MHz | -20.4 | -19.8 | -0.6 |
| 8 MHz to 16 MHz | -8.0 | -7.5 | -0.5 |
| 16 MHz to 32 MHz | -5.2 | -5.6 | +0.4 |

The characterisation's network fit at this corner leaves these KCL errors, the largest in each band relative to the largest current of the run at that frequency:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.12 |
| 1 to 8 MHz | 0.11 |
| 8 to 32 MHz | 0.32 |
| 32 to 64 MHz | 1.59 |
| lumped network fitted to 1 MHz, up to 64 MHz | 23.02 |

The opamp's A(s), four sections fitted up to 1 GHz, leaves these errors |A_model/A - 1|, the largest in each band:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.15 |
| 1 to 8 MHz | 0.43 |
| 8 to 64 MHz | 1.24 |
| 64 to 300 MHz | 1.70 |
| 300 MHz to 1 GHz | 7.56 |

The model's DAC pulse runs from 8.207 ns to 16.022 ns after the deciding edge at 1.1985 V, and the comparator's delay at 10 mV overdrive is 0.772 ns.

The model bench at this corner (16384 clocks a tone, noise on) reads:

| Tone | SNDR (dB) |
|---|---|
| lowest of three tones | 63.34 |
| near 150 kHz | 65.39 |
| near 250 kHz | 64.92 |
| near 350 kHz | 63.34 |

## ss_cold

| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | Difference (dB) | Codes that differ (%) | Minutes |
|---|---|---|---|---|---|---|---|
| 0 | 171.9 | 0 | 65.66 | 66.23 | -0.56 | 32.8 | 58 |
| 1 | 265.6 | 0 | 66.27 | 68.69 | -2.43 | 34.9 | 60 |
| 2 | 359.4 | 0 | 67.23 | 67.60 | -0.37 | 33.3 | 60 |
| 3 | 265.6 | 90 | 67.26 | 64.68 | +2.58 | 40.3 | 59 |

| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |
|---|---|---|---|
| Transistors | 66.61 | 1.59 | 0.78 |
| Model, noise off | 66.80 | 4.02 | 1.74 |

The means differ by -0.19 dB (transistors less model).

Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:

| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |
|---|---|---|---|
| 62.5 kHz to 125 kHz | -82.7 | -80.6 | -2.1 |
| 125 kHz to 250 kHz | -80.3 | -79.1 | -1.1 |
| 250 kHz to 500 kHz | -79.2 | -79.4 | +0.1 |
| 500 kHz to 1 MHz | -71.1 | -71.3 | +0.1 |
| 1 MHz to 2 MHz | -51.3 | -51.0 | -0.3 |
| 2 MHz to 4 MHz | -36.8 | -36.6 | -0.2 |
| 4 MHz to 8 MHz | -21.7 | -21.6 | -0.0 |
| 8 MHz to 16 MHz | -9.2 | -8.5 | -0.7 |
| 16 MHz to 32 MHz | -4.8 | -5.0 | +0.1 |

The characterisation's network fit at this corner leaves these KCL errors, the largest in each band relative to the largest current of the run at that frequency:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.16 |
| 1 to 8 MHz | 0.16 |
| 8 to 32 MHz | 0.46 |
| 32 to 64 MHz | 2.23 |
| lumped network fitted to 1 MHz, up to 64 MHz | 27.46 |

The opamp's A(s), four sections fitted up to 1 GHz, leaves these errors |A_model/A - 1|, the largest in each band:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.07 |
| 1 to 8 MHz | 0.30 |
| 8 to 64 MHz | 0.72 |
| 64 to 300 MHz | 1.61 |
| 300 MHz to 1 GHz | 5.48 |

The model's DAC pulse runs from 8.330 ns to 16.152 ns after the deciding edge at 1.1988 V, and the comparator's delay at 10 mV overdrive is 0.992 ns.

The model bench at this corner (16384 clocks a tone, noise on) reads:

| Tone | SNDR (dB) |
|---|---|
| lowest of three tones | 65.39 |
| near 150 kHz | 65.61 |
| near 250 kHz | 65.39 |
| near 350 kHz | 65.39 |
