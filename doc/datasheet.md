# dumptail-ctdsm datasheet

dumptail-ctdsm is a second-order continuous-time delta-sigma modulator in SKY130 at 1.8 V. It converts the 1 MHz low-IF channel of a 2.4 GHz receiver at a 64 MHz clock (OSR 32) into a 1.5-bit code stream (up, dn) for the baseband beside it, in a medical patch where supply rejection matters most. One opamp makes both loop-filter poles as a resonator, two comparators form the quantizer, and one half-delayed return-to-zero resistor DAC closes the loop. A small test-mode block sums the codes over 1024 clocks and shifts the sum out on one pin, so that a production tester can read gain and offset without capturing the 64 MHz stream.

## Block diagram

```
 inp/inn ─┐                 ┌──────── resonator (lf_res, bank_c2, bank_c3) ───────┐
 tstp/tstn┴─[inmux]─ Rin ─►(vg)─[opamp + cmamp]─ vo ─┬─[comparator +vth]─ up ─┐
             test            ▲                       └─[comparator -vth]─ dn ─┤
                             └──── Rdac ◄── [dac] ◄── clk ─────────────────────┤
                                                                               └──► up, dn ─► [testmode] ─► sdo, frame
```

The resonator realises L(s) = (a1 s + a0)/(s² + ω0²) with a1·Ts = 2.276, a0·Ts² = 1.236 and ω0·Ts = 0.0567, which puts the NTF zeros at ±0.577 MHz. C2 from each vx to the opposite output cancels the first-order term of the denominator. C2 and C3 are built from one 4.6 µm MIM unit. C3 is 11 + code units (5 fixed, 6 that band2 cuts and a 4-bit binary part) and C2 is four times that and one more fixed unit, which takes up the opamp's finite-bandwidth share at the low codes, so the ratio holds at every corner and one code trims both banks. Every switched unit has lvt transmission gates at both plates and lvt ties that hold a cut unit at VCM. The loop-filter core (opamp, cmamp, lf_res and both banks) is drawn in Magic as `ctdsm_core`, and every transistor figure below comes from its capacitance-only extraction.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | signal, 1.2 Vpp differential full scale (mean code ±1) around VCM |
| tstp, tstn | input | tester DC level, selected by test |
| test | input | asynchronous; high selects tstp/tstn in the input mux, and a rising edge, or the release of rst_n while test is high, starts a test-mode sum |
| clk | input | 64 MHz, rising edge decides, low time exactly Ts/2 between 50 % crossings (the DAC pulse width) |
| rst_n | input | asynchronous active-low reset of the test-mode logic, released synchronously |
| vcm, vrefp, vrefn | reference | 0.9, 1.5 and 0.3 V |
| vthp, vthn | reference | VCM + 50 mV and VCM − 50 mV (comparator thresholds ±0.1 V differential) |
| ibias | bias | 10 µA sunk |
| c2[3:0], c3[3:0] | input | bank codes, equal for both banks (table below) |
| band2 | input | low for the 1 MHz band; high cuts 6 of the 11 fixed units of C3 (24 of C2) and ties them to VCM, reserved for a 2 MHz band that is not built |
| up, dn | output | 1.5-bit code (+1 up, −1 dn, 0 neither), valid from 2 ns after the rising edge that decides it until the next rising edge |
| sdo, frame | output | test-mode sum, MSB first, while frame is high |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | −20 to 85 °C |
| Clock | 64 MHz (Ts = 15.625 ns), edges of 100 ps through 50 Ω in the benches |
| Signal source | up to 100 Ω a side |
| Input common mode | VCM (0.9 V) |
| Load on up and dn | 20 fF each (the baseband and the test-mode logic) |
| References | VCM, VREFP, VREFN through at most 5 Ω, VTHP and VTHN through at most 50 Ω |

## Bank codes

The trim search (bench `trim`) fits the resonance of vq/vin with the DAC held at all 16 codes of the extracted core and takes the code whose f0 lies nearest 0.577 MHz. `make trim` writes the table `top/bank_codes.spice`, and the project row `trim_table` fails in CI when the search and the table differ.

| Corner | Devices, supply, temperature, passives | Code | f0 (MHz) | Q |
|---|---|---|---|---|
| tt | tt, 1.8 V, 27 °C, typical | 6 | 0.585 | 15.3 |
| ss_cold | ss, 1.71 V, −20 °C, high | 2 | 0.591 | 25.7 |
| ff_hot | ff, 1.89 V, 85 °C, low | 12 | 0.576 | 10.03 |

f0 and Q are the trim bench's fit at the table code on the extracted core, from the CI run named under Performance. Codes 0 to 15 span 0.65 to 1.53 of the tt need in steps of one unit. The trim search at the four corner crossings finds codes 2 to 13 (`doc/crossings.md`).

## Performance

The figures come from `signoff run signoff/ctdsm.toml`, run by CI (`.ci/run`, with HOME unset) on a clean clone of commit b35f727 on 2026-12-22. Transistor figures simulate the capacitance-only extraction of the drawn core, with the input mux, the comparators and the DAC from their schematics (source: extracted). Model figures come from the real-number model with parameters that the model bench characterised from that extraction at the same corner (source: model).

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

The agreement bench runs the model with its noise source off, so that the model and the transistors see the same input. Two crossings must not be confused. The ugb row reads the unity crossing of the opamp's loaded gain vo/vg, which is what sets the resonator's Q. The loop gain of the resonator's differential loop crosses lower, because the feedthrough of C3 lifts vo/vg at high frequency, and pm_diff is taken there. Power is a row at tt only. The logic rows run once, the flow at the standard cells' own slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) corners. The logic is 221 cells (2106 µm²) after synthesis.

The rows ugb, pm_diff, pm_cm, psrr and startup are judged on the drawn core, the level that each bench instantiates. The model bench's sndr is the lowest of three tones near 150, 250 and 350 kHz, each with its own noise seed, and the loop bench runs a second time at code 13, the highest code that the trim search finds at any corner crossing. The headroom row runs the opamp, the cmamp and the resonator resistors from their schematics at DC (source: schematic). `signoff run signoff/core.toml` holds the drawn core to DRC (the kit's KLayout deck and Magic's full rules), LVS at both levels, supply rejection of the core alone (worst 76.4, 75.8 and 75.0 dB in 20 samples at tt, ss_cold and ff_hot) and the largest difference between the halves' extracted capacitance on vg, vx and vo (0.29 fF against at most 1 fF), SIGNOFF PASS in the same run.

The resonator's Q margin is thin: ff_hot reads 10.03 against the project's limit of 10, and the most nearly cancelled ss_cold mismatch sample reads 438. Four 4096-clock transistor records at tt and at ss_cold (`doc/long.md`, run from commit b6129bc) read mean in-band SNDR of 64.74 and 66.61 dB, against 64.73 and 66.80 dB for the model with its noise off on the same inputs.

## Test mode

The tester drives tstp/tstn with a DC level, raises test, waits for frame and reads 12 bits from sdo. The logic (`logic/testmode.sv`) runs on clk. rst_n is asynchronous and its release passes two flops, and test also passes two flops. up and dn are taken on the falling clock edge and added on the next rising edge, because they change up to 2 ns after the rising edge that decides them.

We number the rising edges from edge 0, the first after which the second test flop reads high.

| Edges | Action |
|---|---|
| 1 to 64 | codes skipped while the input mux and the loop settle |
| 65 to 1088 | up − dn of each code added into a 12-bit two's-complement sum (up with dn counts 0) |
| after 1090 to 1101 | frame high for exactly 12 clocks, sdo carries the sum MSB first; sample sdo on the falling edge |
| then | the logic waits for test to be low before a new rising edge is accepted |

Releasing rst_n while test is high also starts a measurement, because the test synchroniser restarts from low.

sdo and frame are registered and low outside the frame. The tester applies −0.5, 0 and +0.5 of full scale (tstp − tstn = −0.3, 0 and +0.3 V) and reads the sums S−, S0 and S+. The offset is S0/1024 of full scale and is not trimmed, and the gain is (S+ − S−)/1024, 1 for an ideal modulator.

The test-mode runs of `doc/testmode.md` (2026-12-22, commit ad33222, outside CI, on the first drawn core before the second-pass banks) applied the three levels at each corner to the transistor modulator with the extracted core, with the logic in Icarus joined through ngspice's d_cosim. The sum read from sdo equalled the count of up − dn over the same 1024 clocks in every run.

| Corner | S− | S0 | S+ | Gain | Offset (% FS) |
|---|---|---|---|---|---|
| tt | −507 | 0 | +507 | 0.990 | 0.0 |
| ss_cold | −506 | 0 | +505 | 0.987 | 0.0 |
| ff_hot | −507 | 0 | +507 | 0.990 | 0.0 |

An offset of 0 means less than one count, about 0.1 % of full scale. The gain from the sums is a DC gain, so it carries no signal-transfer roll-off. The function bench's gain (0.992, 0.989 and 0.991) is read at 250 kHz, where an ideal loop reads 0.995.

## Curves

![Model spectrum at -3 dBFS](plots/model_spectrum.png)

![SNDR against input level](plots/sndr_level.png)

![Loop gain and loaded opamp gain at tt](plots/loop_gain.png)

![Drawn loop-filter core](plots/core_layout.png)

- The model spectrum is the tt model bench's standard run: 512 settling clocks, then 16384 clocks of a −3 dBFS coherent sine near 262 kHz, Hann window, with the thermal-noise source on (`make plots` on commit c54a1d4, model characterised from the extracted core, 64.9 dB).
- SNDR against input level comes from `make sweeps` (`doc/sweeps.md`, model). The quantizer has a dead zone of ±0.1 V at vq, so below about −54 dBFS the input and the noise no longer reach a threshold and the codes stay 0 (at −60 dBFS every code is 0 at every corner). At 0 dBFS the loop overloads and SNDR falls to 46 to 49 dB.
- The loop-gain plot is the tt loop bench on the extracted `ctdsm_core_open` with its two-injection probe at the open joint. Two crossings are shown and must not be confused. The loop gain T crosses 0 dB at 153 MHz with 66.8° of phase margin, the figure of the pm_diff row. The opamp's loaded gain vo/vg crosses unity at 261 MHz, the figure of the ugb row (`make plots` on commit c54a1d4). T also crosses 0 dB near 0.5 and 0.6 MHz on either side of the resonance, where the feedback factor is zero, and no margin is taken there.

## Limits and known issues

- The stretch row for SNDR (66 dB) is not met. The model reads 63.3, 65.4 and 63.1 dB at −3 dBFS at tt, ss_cold and ff_hot, the lowest of three tones (clean-clone CI run of b35f727). Four 4096-clock transistor records agree with the model within 0.2 dB in the mean (`doc/long.md`), so the loop, not the model, sets the figure.
- The resonator's Q margin is thin. ff_hot reads Q 10.03 against the project's limit of 10, and the most nearly cancelled of the ss_cold mismatch samples reads 438, because the finite-bandwidth share of the cancellation follows the loaded UGB over the corners.
- The loaded UGB of vo/vg (221 to 382 MHz) is below the plan's 300 MHz budget at tt and ff_hot, because the lvt bank switches and their wiring load the outputs. The ugb row (at least 100 MHz) is met.
- The bank switches are sized for an RC corner of about 210 MHz (C3) and 34 MHz (C2) at ss_cold, against the plan's 500 MHz for C3, because the lvt switch at mid-rail reads ten times the plan's resistance and wider switches cost the loop its phase margin at the highest code. bank_c2 reads up to 6.1 % less at 10 MHz than at 10 kHz at ss_cold.
- The DAC's VCM switch (388 Ω at ss_cold) misses its plan budget. The side areas are within 0.27 % at every corner and crossing with the estimated wire loads.
- The comparators, the DAC, the input mux and the nets between blocks carry estimated wire loads until they are drawn. The comparator's threshold filter is sized against the characterisation deck's model of the opamp output.
- Thermal noise is an estimate. It is the input-referred density of a .noise run of the extracted core with the DAC held (−74.8 dBFS in the band at tt), applied in the model as white noise. The sampled noise of the comparators and the DAC's switch noise are not in it.
- `ctdsm_core` is 0.133 mm², against the plan's 0.10 mm² target.
- `signoff/pending` lists every open item with its figures.
