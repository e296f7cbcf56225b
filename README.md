# dumptail-ctdsm

dumptail-ctdsm is a second-order continuous-time delta-sigma modulator in SKY130 at 1.8 V. It converts the 1 MHz low-IF channel of a 2.4 GHz radio receiver at a 64 MHz clock (OSR 32) into a 1.5-bit code stream, for a medical patch whose digital baseband sits next to it. One opamp makes both loop-filter poles as a resonator. Its cross-coupled C2 cancels the first-order term of the resonator's denominator, and a half-delayed return-to-zero (HRZ) switched-resistor DAC closes the loop and returns to VCM. The technique follows "5.2 mW 61 dB SNDR 15 MHz Bandwidth CT ΔΣ Modulator Using Single Operational Amplifier and Single Feedback DAC" (Cho, Park, Kim), Sections II and III.

```
 inp/inn ─┐                 ┌──────── resonator (lf_res, bank_c2, bank_c3) ───────┐
 tstp/tstn┴─[inmux]─ Rin ─►(vg)─[opamp + cmamp]─ vo ─┬─[comparator +vth]─ up ─┐
             test            ▲                       └─[comparator -vth]─ dn ─┤
                             └──── Rdac ◄── [dac] ◄── clk ─────────────────────┘──► up, dn
```

## Results

The loop-filter core (opamp, cmamp, lf_res, bank_c3 and bank_c2) is drawn in Magic and every bench below simulates its capacitance-only extraction. The input mux, the comparators and the DAC are simulated from their schematics, with junction areas and estimated wire loads. The figures come from `signoff run signoff/ctdsm.toml`, run by CI (`.ci/run`, with HOME unset) on a clean clone of commit 54ca1ef on 2026-12-22 (the run of 8bb20d3 gave the same figures). None comes from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function (sinc2/32 error, 250 kHz at -6 dBFS) | at most 2 %FS | 0.45 | 0.72 | 0.53 | function |
| power (supply and references) | at most 7 mW at tt | 1.16 | 1.04 | 1.28 | function |
| loaded UGB of vo/vg | at least 100 MHz | 259 | 343 | 211 | loop |
| differential loop phase margin | at least 55 deg | 70.9 | 74.4 | 70.2 | loop |
| common-mode loop phase margin | at least 50 deg | 80.2 | 81.4 | 74.4 | cmloop |
| supply rejection at 1 MHz, input-referred, worst of 20 mismatch samples | at least 40 dB | 74.7 | 60.5 | 72.9 | psrr |
| start-up settling, worse of a 5 us and a 100 ns ramp | at most 1 us | 0.44 | 0.67 | 0.36 | startup |
| output CM at the start-up operating point | 0.89 to 0.91 V | 0.9007 | 0.9008 | 0.9007 | startup |
| resonator Q at the table code (project row) | at least 10 | 19.6 | 27.3 | 14.2 | loop |
| resonator Q, worst of 10 mismatch samples (project row) | at least 5 | 16.3 | 15.0 | 12.5 | loop |
| bank code found by the trim search / table code | equal | 6 / 6 | 2 / 2 | 12 / 12 | trim |
| resonance at the table code | 0.577 MHz nearest | 0.571 | 0.580 | 0.582 | trim |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). Power is a row at tt only. The loop gain crosses 0 dB at 147, 206 and 132 MHz, lower than the UGB of vo/vg, because the feedthrough of C3 lifts vo/vg at high frequency. The 100 ns ramp sets the start-up time at every corner, and the 5 us ramp reads 0 us.

The loaded UGB is below the plan's 300 MHz budget at tt and ff_hot, because the drawn banks load the opamp's outputs (`doc/failures.md`). signoff judges a row on the cells that a bench instantiates itself, and the benches instantiate the drawn core, so the locked ugb, pm_diff, pm_cm, psrr and startup rows name cells it cannot see. Project rows with the same figures and limits judge them on the core, and `signoff/pending` lists the locked rows with the reason.

`signoff run signoff/core.toml` (SIGNOFF PASS in that run) holds the drawn core to DRC (the kit's KLayout deck and Magic's full rules) and LVS at both levels, and to one row of its own: supply rejection of `ctdsm_core` alone, with the DAC ends held at VCM through 300 Ohm, at least 40 dB in 20 mismatch samples at each corner (worst 71.1, 59.2 and 67.9 dB at tt, ss_cold and ff_hot in the same CI run). The corner crossings and the comparator offset are recorded in `doc/crossings.md`. At one crossing (slow, cold devices with low passives) the resonance lies past code 15, and at fast, hot devices with a 1.89 V supply the comparator made one wrong decision at 1 mV overdrive. `signoff/pending` lists both.

![Drawn loop-filter core](doc/plots/core_layout.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | signal, 1.2 Vpp differential full scale around VCM |
| tstp, tstn | input | tester DC level, selected when test is high |
| test | input | selects the tester level |
| clk | input | 64 MHz, low time of exactly Ts/2 between 50 % crossings |
| rst_n | input | test-mode reset (the test-mode logic is not built yet) |
| vcm, vrefp, vrefn | reference | 0.9, 1.5 and 0.3 V from the bench |
| vthp, vthn | reference | VCM + 50 mV and VCM - 50 mV |
| ibias | bias | 10 uA sunk |
| c2[3:0], c3[3:0] | input | bank codes, equal for both banks, from `top/bank_codes.spice` (6 at tt, 2 at ss_cold, 12 at ff_hot) |
| up, dn | output | 1.5-bit code, valid from 2 ns after the rising clock edge |
| sdo, frame | output | test-mode serial result (not built yet) |

## Using it

`signoff` is a tool this project needs. It is the project's sign-off command, installed on the machine, and only its last line SIGNOFF PASS means signed off. The other tools are ngspice, xschem, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT`, with Python 3, numpy, matplotlib and pytest from `requirements.txt`.

- `make layout` draws the five core cells and both levels of the core into `build/layout/` from the Magic scripts in `layout/`.
- `make test` netlists every cell from its schematic and runs the measurement-code tests. CI (`.ci/run`) installs what it uses, calls `make layout` and `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
- `make trim` runs the trim search at tt, ss_cold and ff_hot and writes the code table `top/bank_codes.spice`. The trim bench fails in CI when the table and the search disagree.
- `make crossings` runs each block's shortest bench at the corner crossings, outside CI, and writes `doc/crossings.md`.
- `make plot` writes `doc/plots/core_layout.png` from the extracted core's GDS.
- `make run` simulates the modulator at tt and writes `build/run/spectrum.png`, the output spectrum of the 512-clock sine segment with its results table. `doc/plots/spectrum_tt.png` is that plot from the schematic run of 2026-12-21, before the core was drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a leaf cell, with the reason for each size beside the device |
| `top/` | the hand-written top level, the two levels of the core as netlists, and the bank-code table that `make trim` writes |
| `layout/` | one Magic script a drawn cell, and one for each level of the core |
| `benches/` | the ngspice decks of the sign-off rows and the benches both configurations share; `benches/char/` holds block characterisation decks |
| `crossings/` | the configuration of the corner crossings, run by `make crossings` |
| `python/ctdsm/` | measurement code: sinc2 comparison, power, Tian loop gain and phase margin, resonance fit, start-up settling, trim search, an ideal model |
| `tests/` | pytest tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`ctdsm.toml` for the modulator, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | design review table and design-failure log |
