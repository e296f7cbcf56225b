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

The loop-filter core (opamp, cmamp, lf_res, bank_c3 and bank_c2) is drawn in Magic, and every transistor figure below simulates its capacitance-only extraction, with the input mux, the comparators and the DAC from their schematics (source: extracted). Model figures come from the real-number model (`model/`) with parameters that the model bench characterised from that extraction at the same corner (source: model). The figures come from `signoff run signoff/ctdsm.toml`, run by CI (`.ci/run`, with HOME unset) on a clean clone of commit b35f727 on 2026-12-22. The headroom row runs the opamp, the cmamp and the resonator resistors from their schematics at DC (source: schematic).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr, −3 dBFS in the 1 MHz band, thermal noise included, lowest of three tones | at least 60 dB | 63.3 | 65.4 | 63.1 | model |
| sndr, mean of the three tones | none | 64.5 | 65.5 | 63.9 | model |
| sndr_stretch | at least 66 dB (stretch) | missed | missed | missed | model |
| input-referred thermal noise in the band (estimate from .noise) | none | −74.8 dBFS | −75.2 dBFS | −74.4 dBFS | extracted, .noise |
| model's network fit, RMS KCL error up to 64 MHz (project row) | at most 1 % | 0.15 | 0.22 | 0.10 | model and extracted |
| agreement, sinc2/32 outputs of model and transistors, RMS difference | at most 2 %FS | 0.16 | 0.12 | 0.14 | model and extracted |
| function, sinc2/32 error at 250 kHz and −6 dBFS | at most 2 %FS | 0.43 | 0.53 | 0.55 | extracted |
| gain, least-squares fit of the sinc2/32 outputs (0.995 for an ideal loop) | none | 0.992 | 0.990 | 0.991 | extracted |
| power, supply and references | at most 7 mW at tt | 1.44 | 1.30 | 1.58 | extracted |
| ugb, unity crossing of the loaded opamp gain vo/vg | at least 100 MHz | 261 | 382 | 221 | extracted |
| loop-gain crossing above 10 MHz | none | 153 MHz | 175 MHz | 139 MHz | extracted |
| pm_diff, phase margin at that loop-gain crossing | at least 55° | 66.8 | 61.6 | 68.1 | extracted |
| ugb and pm_diff at code 13, the highest crossing code | none | 220 MHz, 63.4° | 289 MHz, 57.7° | 205 MHz, 66.8° | extracted |
| pm_cm, common-mode loop | at least 50° | 80.8 | 89.4 | 76.3 | extracted |
| psrr at 1 MHz, input-referred, worst of 20 mismatch samples | at least 40 dB | 75.9 | 68.2 | 76.8 | extracted |
| startup, worse of a 5 µs and a 100 ns supply ramp | at most 1 µs | 0.45 | 0.66 | 0.37 | extracted |
| output CM at the start-up operating point (project row) | 0.89 to 0.91 V | 0.9010 | 0.9011 | 0.9011 | extracted |
| bank code of the trim search against the table (project row) | 0 codes apart | 6 / 6 | 2 / 2 | 12 / 12 | extracted |
| resonator Q at the table code (project row) | at least 10 | 15.3 | 25.7 | 10.03 | extracted |
| resonator Q, worst of 10 mismatch samples (project row) | at least 5 | 11.7 | 17.1 | 8.4 | extracted |
| opamp headroom, smallest Vds − Vdsat of the signal path at vq = 0 and 0.25 V a side (project row) | at least 50 mV | 150 | 98 | 169 | schematic |
| logic, failed checks of the self-checking bench | 0 | 0 | | | model and RTL |
| reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| setup slack, slow corner, 5 % derate | at least 0 ns | 2.67 | | | routed logic |
| hold slack, slow corner | at least 0 ns | 0.33 | | | routed logic |
| setup slack, fast corner | at least 0 ns | 5.68 | | | routed logic |
| hold slack, fast corner | at least 0 ns | 0.11 | | | routed logic |
| route, detailed-route and DRC violations | 0 | 0 | | | routed logic |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The model bench runs three tones near 150, 250 and 350 kHz with their own noise seeds and the sndr row takes the lowest. The agreement bench runs the model with its noise source off, so that the model and the transistors see the same input. The ugb row reads the unity crossing of the opamp's loaded gain vo/vg, and pm_diff is taken at the loop gain's own crossing, which lies lower. The loop bench runs a second time at code 13, the highest code that the trim search finds at any corner crossing (`top/loop_code.spice`). The 100 ns ramp sets the start-up time at every corner, and the 5 us ramp reads 0 us. The bank codes are 6, 2 and 12 at tt, ss_cold and ff_hot, and the trim search finds the same codes. The test mode, run on the transistors with the logic joined through d_cosim, is recorded in `doc/testmode.md` (a run on the first drawn core), and the model's sweeps in `doc/sweeps.md`.

The banks are built from one 4.6 um MIM unit with lvt transmission gates at both plates and lvt ties that hold a cut unit at VCM. C3 is 11 + code units, of which band2 can cut 6, and C2 is four times that and one more fixed unit. The switches are sized for an RC corner of about 210 MHz (C3) and 34 MHz (C2) at ss_cold, which is what the loop's phase margin at the highest code allows, and the opamp's mirrors run 1.25 times the 10 uA reference, so that the resonator's Q stays at 10 or more over the corners (`doc/failures.md`). The Q margin is thin: ff_hot reads Q 10.03 and the most nearly cancelled ss_cold sample Q 438. The stretch row for SNDR (66 dB) is missed at every corner, and the loaded UGB is below the plan's 300 MHz budget at tt and ff_hot.

`signoff run signoff/core.toml` (SIGNOFF PASS in the same CI run) holds the drawn core to DRC (the kit's KLayout deck and Magic's full rules) and LVS at both levels and to two rows of its own: supply rejection of `ctdsm_core` alone with the DAC ends held at VCM through 300 Ohm, at least 40 dB in 20 mismatch samples at each corner (worst 76.4, 75.8 and 75.0 dB at tt, ss_cold and ff_hot), and the largest difference between the two halves' extracted capacitance on vg, vx and vo, at most 1 fF (0.29 fF). The planted layout slip `one_sided_vcm_lane` fails the second row. C3's array sits at the centre of C2's, vss shields separate the buses of each pair, and `ctdsm_core` measures 0.133 mm2 against the plan's 0.10 mm2 target. The corner crossings and the comparator offset are recorded in `doc/crossings.md`, where every trim code lies between 2 and 13 and the comparators make no wrong decision. Four 4096-clock transistor records at tt and at ss_cold (`doc/long.md`, run from commit b6129bc, outside CI) read mean in-band SNDR of 64.74 and 66.61 dB, against 64.73 and 66.80 dB for the model with its noise off on the same inputs.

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
