# Test mode

The production tester reaches the modulator through its test mode. It drives tstp and tstn with a DC level and raises test. The test-mode logic then sums up - dn over 1024 clocks and shifts the sum out on sdo as a 12-bit two's-complement number, MSB first, while frame is high for 12 clocks. The tester applies -0.5, 0 and +0.5 of full scale (tstp - tstn = -0.3, 0 and +0.3 V around VCM) and derives two figures from the three sums:

- gain = (S+ - S-) / 1024, which is 1 for ideal sums of -512 and +512,
- offset = S0 / 1024 of full scale, untrimmed.

## Runs

Every figure in this note comes from the transistor modulator with the extracted core, joined to the logic (`logic/testmode.sv`) in Icarus through ngspice's d_cosim. The note was written on 2026-12-22 from commit ad33222 with uncommitted changes (documents only), outside CI. `make testmode` made the tt runs and the ss_cold runs at -0.5 FS and 0, and its job ended before the other four, which were then run with the same `simulate` function of `python -m ctdsm.testmode`. The note itself was written by `python -m ctdsm.testmode report` from the nine runs.

- We run `benches/testmode.sp` through `signoff sim testmode/testmode.toml testmode`, once for each sign-off corner and level, nine runs in all.
- Each run holds rst_n low for four clocks and raises test four clocks after the release. It stops at 17.5 us (1,120 clocks), after the frame has ended.
- The test levels are applied through 100 Ohm sources. Supplies, references, clock, bias, bank codes and loads are those of the function deck.
- The decode reads frame, sdo, up and dn at the falling clock edge, where the logic holds them stable. That is the level the tester captures at the next rising edge.
- As a cross-check, the decode counts up - dn from the comparator outputs over the same 1024 clocks. The count must equal the sum.
- One run took 15 to 37 minutes on one thread.

## tt

Corner tt, 1.8 V, 27 C, typical passives.

| | -0.5 FS | 0 | +0.5 FS |
|---|---|---|---|
| Sum read from sdo | -507 | 0 | 507 |
| Count of up - dn | -507 | 0 | 507 |

| Gain | Offset (% FS) |
|---|---|
| 0.9902 | +0.000 |

## ss_cold

Corner ss, 1.71 V, -20 C, high passives.

| | -0.5 FS | 0 | +0.5 FS |
|---|---|---|---|
| Sum read from sdo | -506 | 0 | 505 |
| Count of up - dn | -506 | 0 | 505 |

| Gain | Offset (% FS) |
|---|---|
| 0.9873 | +0.000 |

## ff_hot

Corner ff, 1.89 V, 85 C, low passives.

| | -0.5 FS | 0 | +0.5 FS |
|---|---|---|---|
| Sum read from sdo | -507 | 0 | 507 |
| Count of up - dn | -507 | 0 | 507 |

| Gain | Offset (% FS) |
|---|---|
| 0.9902 | +0.000 |
