# Long records against the model

This note is written by `python -m ctdsm.long --corners tt --clocks 1024 --tones 450 700 --phases 0 0 --workers 2 --scratch build/long-short --json build/long-short/long.json --out build/long-short/long.md` (python -m ctdsm.long), run on 2026-12-22 from commit aeaa92b with uncommitted changes in 7 minutes, outside CI. Do not edit it by hand.

Each record is a transistor run of the whole modulator (`top/ctdsm.spice` around the capacitance-only extraction of `ctdsm_core`, with the input mux, comparators and DAC from their schematics) on a -3 dBFS sine from the start, with its own tone and phase. The first 256 clocks are dropped and the next 1024 analysed. Every record takes the step cap of 1 ns (`benches/long.sp`), because the step changes a record's code stream, so records are compared at one setting. The model runs with its noise off on the same input, with the parameters that the model bench characterised at the same corner. SNDR comes from a Hann-windowed FFT over the 1 MHz band at the record's coherent tone.

## tt

| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | Difference (dB) | Codes that differ (%) | Minutes |
|---|---|---|---|---|---|---|---|
| 0 | 437.5 | 0 | 63.92 | 63.82 | +0.10 | 45.0 | 5 |
| 1 | 687.5 | 0 | 65.32 | 62.69 | +2.63 | 39.7 | 5 |

| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |
|---|---|---|---|
| Transistors | 64.62 | 1.40 | 0.99 |
| Model, noise off | 63.25 | 1.13 | 0.80 |

The means differ by +1.36 dB (transistors less model).

Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:

| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |
|---|---|---|---|
| 250 kHz to 500 kHz | -84.4 | -84.7 | +0.3 |
| 500 kHz to 1 MHz | -67.9 | -67.0 | -0.9 |
| 1 MHz to 2 MHz | -49.9 | -48.6 | -1.3 |
| 2 MHz to 4 MHz | -36.1 | -32.1 | -4.0 |
| 4 MHz to 8 MHz | -22.0 | -16.5 | -5.5 |
| 8 MHz to 16 MHz | -8.7 | -5.9 | -2.8 |
| 16 MHz to 32 MHz | -5.5 | -7.2 | +1.7 |

The characterisation's network fit at this corner leaves these KCL errors, the largest in each band relative to the largest current of the run at that frequency:

| Band | Largest error (%) |
|---|---|
| up to 1 MHz | 0.10 |
| 1 to 8 MHz | 0.12 |
| 8 to 32 MHz | 0.27 |
| 32 to 64 MHz | 1.33 |
| lumped network fitted to 1 MHz, up to 64 MHz | 21.39 |
