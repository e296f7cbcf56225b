# Real-number model

`ctdsm_model.sv` models the modulator with real numbers for Icarus Verilog (`iverilog -g2012`). It solves the half-circuit of the resonator around an opamp with a measured gain A(s) of four sections, with each resistor as an RC line and the switched part of each bank behind its switch resistance, decides up and dn at each rising clock edge from vq with the comparator's offset, and feeds back the DAC pulse with the start, end and level measured at the DAC outputs. Input-referred white noise is added to the source voltage. `model_tb.sv` runs it on a DC level followed by a sine and writes the codes.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | in | logic | clock, the rising edge decides |
| test | in | logic | 1 selects vtst in the input mux |
| vin | in | real | differential source voltage in front of inp/inn (V) |
| vtst | in | real | differential source voltage in front of tstp/tstn (V) |
| up, dn | out | logic | comparator outputs, comp_delay after the deciding edge |

## Settings

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | none | parameter file, read at time 0 |
| `+seed=N` | 1 | seed of the noise |
| `+noise=0` | on | switches the noise off (exactly zero) |
| `+rsource=OHM` | 100 | source resistance a side |
| `+steps=N` | 50 | steps a clock, for checks |

The parameter file holds one `name value` pair a line in SI units, with `#` comment lines. `python/ctdsm/model.py` lists the names, and `python -m ctdsm.model plan-params FILE` writes the plan's values. Any missing, repeated, unknown or garbled entry ends the run with `$fatal`.

## Testbench

`model_tb.sv` takes the clock period from the parameter file and makes both phases exactly ts/2, with the first rising edge at ts/2. The input is `+dc` before `+t0` and `+amplitude` times a sine of `+frequency` with `+phase` (radians) at `+t0` from `+t0` on, updated 50 times a clock. It writes the edge time, up and dn of `+clocks` rising edges to `+codes=FILE`, reading them at the falling edge, so comp_delay must be below ts/2. For checks, `+trace=FILE` writes every model step: its end time, length, noise sample, mean DAC voltage, the DAC area so far and vq.

## Notes

- The network has thirteen states: vg, vx, the opamp's four sections, the midpoints of Rin, Rdac, R1, R2 and R3, and the voltages across the switched parts of C3 and C2. A midpoint with no capacitance is no node, and a bank with c3s or c2s at zero is the lumped capacitor, so a parameter file of the lumped network gives exactly the codes of the lumped model.
- The opamp is vo = -A(s) vg with A(s) = a0 (1 + s/wz1)/(1 + s/wp1) ... (1 + s/wz4)/(1 + s/wp4), run as a chain of first-order sections. A pole at 0 leaves its section out, a zero at 0 is no zero, and a negative zero lies in the right half plane. A section with a zero passes wp/wz of its input at once, so vo can follow vg without delay, and the node equations carry that share.
- Each resistor's capacitance cm_in to cm3 is that of the whole line. It is split 1/6 at each end and 2/3 at the midpoint (Simpson's rule), which gives both the line's end admittance and its delay from end to end, RC/6. The end of Rin at the input pin sits behind the source and is left out.
- The DAC pulse's start and end are the half-height crossings of the voltage at the DAC outputs. The model applies the pulse there, at the far end of its own Rdac line, so the line's delay is counted once.
- The network is discretised exactly for inputs held over a step, so the model is stable for any opamp, and a 2 GHz loaded opamp costs no more time than a slow one. The grid restarts at every rising edge, and vq is decided exactly on the edge.
- The DAC voltage of a step is its mean over the step, so the pulse area is exact whatever the step and wherever the pulse starts.
- The noise is one Gaussian sample a step with variance noise_v2_hz/(2 step), which gives the one-sided density noise_v2_hz.
- The model waits for its first rising edge and stays at rest until then. A rising edge that comes sooner than ts after the previous one ends the run, and a late edge is reached with one step of its own length.
- A testbench reads `dut.ready` before it uses `dut.ts`, as `model_tb.sv` does for its clock.
- The step update is written out row by row, because Icarus runs the same sum as a loop several times slower. A 16384-clock run takes about 30 s on one core.

`python -m ctdsm.model run --params FILE` compiles both files and runs three tones, each as 512 settling clocks and 16384 clocks of a -3 dBFS coherent sine with a noise seed of its own. It prints the Hann-windowed SNDR in the 1 MHz band of each tone and their mean, and `sndr_db` is the lowest of the three.

| Tone | Cycles in 16384 clocks | Frequency | Seed | Figure |
|---|---|---|---|---|
| near 150 kHz | 37 | 144.5 kHz | 1 | `sndr_150_db` |
| near 250 kHz | 67 | 261.7 kHz | 2 | `sndr_250_db` |
| near 350 kHz | 89 | 347.7 kHz | 3 | `sndr_350_db` |

`--workers N` runs up to N tones at once, each on one thread.
