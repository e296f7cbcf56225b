# dumptail-ctdsm

dumptail-ctdsm is a second-order continuous-time delta-sigma modulator in SKY130 at 1.8 V. It converts the 1 MHz low-IF channel of a 2.4 GHz radio receiver at a 64 MHz clock (OSR 32) into a 1.5-bit code stream, for a medical patch whose digital baseband sits next to it. One opamp makes both loop-filter poles as a resonator. Its cross-coupled C2 cancels the first-order term of the resonator's denominator, and a half-delayed return-to-zero (HRZ) switched-resistor DAC closes the loop and returns to VCM. The technique follows "5.2 mW 61 dB SNDR 15 MHz Bandwidth CT ΔΣ Modulator Using Single Operational Amplifier and Single Feedback DAC" (Cho, Park, Kim), Sections II and III.

```
 inp/inn ─┐                 ┌──────── resonator (lf_res, bank_c2, bank_c3) ───────┐
 tstp/tstn┴─[inmux]─ Rin ─►(vg)─[opamp + cmamp]─ vo ─┬─[comparator +vth]─ up ─┐
             test            ▲                       └─[comparator -vth]─ dn ─┤
                             └──── Rdac ◄── [dac] ◄── clk ─────────────────────┤
                                                                               └──► up, dn ─► [testmode] ─► sdo, frame
```

A test mode lets a production tester read gain and offset. It selects the input mux's tester inputs, and `logic/testmode.sv` sums the codes over 1024 clocks and shifts the 12-bit sum out on sdo. The datasheet is `doc/datasheet.md`.

## Results

The loop-filter core (opamp, cmamp, lf_res, bank_c3 and bank_c2) is drawn in Magic, and every transistor figure below simulates its capacitance-only extraction, with the input mux, the comparators and the DAC from their schematics (source: extracted). Model figures come from the real-number model (`model/`) with parameters that the model bench characterised from that extraction at the same corner (source: model). The figures come from `signoff run signoff/ctdsm.toml`, run by CI (`.ci/run`, with HOME unset) on a clean clone of commit ad33222 on 2026-12-22.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr, −3 dBFS in the 1 MHz band, thermal noise included | at least 60 dB | 65.1 | 63.7 | 64.1 | model |
| sndr_stretch | at least 66 dB (stretch) | missed | missed | missed | model |
| input-referred thermal noise in the band (estimate from .noise) | none | −74.5 dBFS | −74.9 dBFS | −74.1 dBFS | extracted, .noise |
| agreement, sinc2/32 outputs of model and transistors, RMS difference | at most 2 %FS | 0.10 | 0.19 | 0.10 | model and extracted |
| function, sinc2/32 error at 250 kHz and −6 dBFS | at most 2 %FS | 0.53 | 0.62 | 0.55 | extracted |
| gain, least-squares fit of the sinc2/32 outputs (0.995 for an ideal loop) | none | 0.992 | 0.989 | 0.991 | extracted |
| power, supply and references | at most 7 mW at tt | 1.16 | 1.04 | 1.28 | extracted |
| ugb, unity crossing of the loaded opamp gain vo/vg | at least 100 MHz | 259 | 343 | 211 | extracted |
| loop-gain crossing above 10 MHz | none | 147 MHz | 206 MHz | 132 MHz | extracted |
| pm_diff, phase margin at that loop-gain crossing | at least 55° | 70.9 | 74.4 | 70.2 | extracted |
| pm_cm, common-mode loop | at least 50° | 80.2 | 81.4 | 74.4 | extracted |
| psrr at 1 MHz, input-referred, worst of 20 mismatch samples | at least 40 dB | 74.7 | 60.5 | 72.9 | extracted |
| startup, worse of a 5 µs and a 100 ns supply ramp | at most 1 µs | 0.44 | 0.67 | 0.36 | extracted |
| output CM at the start-up operating point (project row) | 0.89 to 0.91 V | 0.9007 | 0.9008 | 0.9007 | extracted |
| bank code of the trim search against the table (project row) | 0 codes apart | 6 / 6 | 2 / 2 | 12 / 12 | extracted |
| resonator Q at the table code (project row) | at least 10 | 19.6 | 27.3 | 14.2 | extracted |
| resonator Q, worst of 10 mismatch samples (project row) | at least 5 | 16.3 | 15.0 | 12.5 | extracted |
| logic, failed checks of the self-checking bench | 0 | 0 | | | model and RTL |
| reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| setup slack, slow corner, 5 % derate | at least 0 ns | 2.67 | | | routed logic |
| hold slack, slow corner | at least 0 ns | 0.33 | | | routed logic |
| setup slack, fast corner | at least 0 ns | 5.68 | | | routed logic |
| hold slack, fast corner | at least 0 ns | 0.11 | | | routed logic |
| route, detailed-route and DRC violations | 0 | 0 | | | routed logic |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The agreement bench runs the model with its noise source off, so that the model and the transistors see the same input. The ugb row reads the unity crossing of the opamp's loaded gain vo/vg, and pm_diff is taken at the loop gain's own crossing, which lies lower. The 100 ns ramp sets the start-up time at every corner, and the 5 us ramp reads 0 us. The bank codes are 6, 2 and 12 at tt, ss_cold and ff_hot, and the trim search finds the same codes. The test mode, run on the transistors with the logic joined through d_cosim, is recorded in `doc/testmode.md`, and the model's sweeps over input level, bank code and opamp bandwidth in `doc/sweeps.md`.

The stretch row for SNDR (66 dB) is missed at every corner, and the loaded UGB is below the plan's 300 MHz budget at tt and ff_hot, because the drawn banks load the opamp's outputs (`doc/failures.md`). signoff judges a row on the cells that a bench instantiates itself, so the locked ugb, pm_diff and pm_cm rows name `ctdsm_core_open` and the psrr and startup rows name `ctdsm_core`, the levels that the benches instantiate.

`signoff run signoff/core.toml` (SIGNOFF PASS in the same CI run) holds the drawn core to DRC (the kit's KLayout deck and Magic's full rules) and LVS at both levels, and to one row of its own: supply rejection of `ctdsm_core` alone, with the DAC ends held at VCM through 300 Ohm, at least 40 dB in 20 mismatch samples at each corner (worst 71.1, 59.2 and 67.9 dB at tt, ss_cold and ff_hot in the same CI run). The corner crossings and the comparator offset are recorded in `doc/crossings.md`. At one crossing (slow, cold devices with low passives) the resonance lies past code 15, and at fast, hot devices with a 1.89 V supply the comparator made one wrong decision at 1 mV overdrive. `signoff/pending` lists both.

![Drawn loop-filter core](doc/plots/core_layout.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | signal, 1.2 Vpp differential full scale around VCM |
| tstp, tstn | input | tester DC level, selected when test is high |
| test | input | selects the tester level |
| clk | input | 64 MHz, low time of exactly Ts/2 between 50 % crossings |
| rst_n | input | asynchronous active-low reset of the test-mode logic, released synchronously |
| vcm, vrefp, vrefn | reference | 0.9, 1.5 and 0.3 V from the bench |
| vthp, vthn | reference | VCM + 50 mV and VCM - 50 mV |
| ibias | bias | 10 uA sunk |
| c2[3:0], c3[3:0] | input | bank codes, equal for both banks, from `top/bank_codes.spice` (6 at tt, 2 at ss_cold, 12 at ff_hot) |
| band2 | input | held low (1 MHz band); high cuts 6 of the 11 fixed C3 units and 24 of C2's, for a 2 MHz band that is not built |
| up, dn | output | 1.5-bit code, valid from 2 ns after the rising clock edge |
| sdo, frame | output | test-mode sum, MSB first, while frame is high |

## Using it

`signoff` is a tool this project needs. It is the project's sign-off command, installed on the machine, and only its last line SIGNOFF PASS means signed off. The other tools are ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`) and the sky130A kit under `PDK_ROOT`, with Python 3, numpy, matplotlib and pytest from `requirements.txt`.

- `make layout` draws the five core cells and both levels of the core into `build/layout/` from the Magic scripts in `layout/`.
- `make test` netlists every cell from its schematic and runs the measurement-code tests. CI (`.ci/run`) installs what it uses, calls `make layout` and `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
- `make trim` runs the trim search at tt, ss_cold and ff_hot and writes the code table `top/bank_codes.spice`. The trim bench fails in CI when the table and the search disagree.
- `make crossings` runs each block's shortest bench at the corner crossings, outside CI, and writes `doc/crossings.md` and the loop bench's second code, the highest that any crossing's trim search finds, into `top/loop_code.spice`.
- `make long` runs four 4096-clock transistor records of the whole modulator at tt and at ss_cold (`WORKERS` at once, one thread each) and the model with its noise off on the same inputs, outside CI, and writes `doc/long.md`.
- `make plot` writes `doc/plots/core_layout.png` from the extracted core's GDS.
- `make run` simulates the modulator at tt and runs the model bench there. It writes `build/run/spectrum.png`, the output spectrum of the transistors' 512-clock sine segment, and `build/run/model_spectrum.png`, the model's 16384-clock spectrum, and prints the figures of both. `doc/plots/spectrum_tt.png` is the transistor plot from the schematic run of 2026-12-21, before the core was drawn.
- `make sweeps` runs the model over input level, bank code, opamp bandwidth and the resistor set at each corner, outside CI, and writes `doc/sweeps.md` and `doc/plots/sndr_level.png`.
- `make plots` writes the datasheet's model spectrum and loop-gain plots into `doc/plots/`.
- `make testmode` runs the transistor modulator with the test-mode logic joined through ngspice's d_cosim at each corner and level, outside CI, and writes `doc/testmode.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a leaf cell, with the reason for each size beside the device |
| `top/` | the hand-written top level, the two levels of the core as netlists, and the bank-code table that `make trim` writes |
| `layout/` | one Magic script a drawn cell, and one for each level of the core |
| `benches/` | the ngspice decks of the sign-off rows and the benches both configurations share; `benches/char/` holds block characterisation decks and `benches/model/` the model's characterisation decks |
| `crossings/` | the configuration of the corner crossings, run by `make crossings` |
| `model/` | the real-number SystemVerilog model and its testbench |
| `logic/` | the test-mode logic, its reset test and self-checking bench, and the OpenROAD flow script in `logic/flow/` |
| `testmode/` | the configuration of the test-mode runs, run by `make testmode` |
| `python/ctdsm/` | measurement code: sinc2 comparison, power, Tian loop gain and phase margin, resonance fit, start-up settling, trim search, the model's characterisation and runner, the agreement bench, the logic benches' runners, an ideal discrete-time model |
| `tests/` | pytest tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`ctdsm.toml` for the modulator, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review table, design-failure log, and the records of the crossings, sweeps and test-mode runs |
