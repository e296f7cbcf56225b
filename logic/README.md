# Test-mode logic

In test mode the input mux feeds the loop from tstp/tstn, and `testmode.sv` sums the codes that the loop produces over a fixed window. The sum is then shifted out on one pin, so a tester can derive offset and gain from three DC levels (−0.5, 0 and +0.5 of full scale) without capturing the 64 MHz code stream.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | modulator clock, 64 MHz |
| rst_n | in | asynchronous reset, active low, released through two flops |
| test | in | asynchronous, a rising edge starts a measurement, two-flop synchroniser |
| up, dn | in | comparator codes, valid from 0.1 to 2 ns after the rising edge that decides them |
| sdo | out | sum, MSB first, registered, low outside the frame |
| frame | out | high while sdo carries the sum, registered |

## Operation

We number the rising edges of clk from edge 0, the edge after which the second test flop reads high. When test rises between edges, edge 0 is the second rising edge after it.

- up and dn are taken on the falling edge and added on the next rising edge. Up with dn counts 0.
- The codes decided at edges 1 to 64 are skipped while the mux and the loop settle.
- The codes decided at edges 65 to 1088 (1024 clocks) are summed into a 12-bit two's-complement register, which is cleared when the measurement starts.
- frame is high after edges 1090 to 1101 (exactly 12 clocks). sdo carries bit 11 first and should be sampled on the falling edge while frame is high.
- The logic then waits for test to be low before a new rising edge is accepted. Releasing rst_n while test is high also starts a measurement, because the test synchroniser restarts from low.

In the logic bench (`python -m ctdsm.logic bench`, the model with the plan's values) the three levels give sums of −507, 0 and +507. The transistor modulator with the extracted core gives the same sums at tt (`make testmode`, `doc/testmode.md`).

## Verification

All three benches are run from the project's root and write only into `$SIGNOFF_DIR`, or into a folder under `build/scratch/logic/` when it is unset.

| Bench | Command | Prints |
|---|---|---|
| reset | `PYTHONPATH=python python3 -m ctdsm.logic reset` | unknown_outputs |
| logic | `PYTHONPATH=python python3 -m ctdsm.logic bench` | failures, the sums |
| flow | `logic/flow/run.sh` | slacks at the slow and fast corner, violations |

The reset test starts with every input and register unknown, holds rst_n low for four clocks with test low, and counts unknown values on sdo and frame at every clock after the synchronised release. It runs two whole frames and a reset in the middle of a sum.

The logic bench drives `testmode` from `ctdsm_model` with the plan's parameters (written by `python -m ctdsm.model plan-params`). It applies the three levels in turn and compares each decoded sum with its own count of the codes at edges 65 to 1088, and with the nominal ±512 or 0 within 32 counts. The model is clocked a quarter period ahead of the clk pin, so that each code can reach the logic at a new random delay from 0.05 to 3 ns after the pin's edge (fixed seed). The logic sees clk 0.5 ns after the pin, as behind its clock tree. A fourth frame replaces the model by a pattern of +1 up to the middle of the window and −1 after it, so a window that is one clock early or late is off by two. The bench also checks that frame starts within eight clocks of the window's end, lasts exactly 12 clocks, comes once a test pulse, and that sdo is low outside it.

The planted fault `tests/faults/capture_rising.patch` moves the capture of up and dn to the rising edge. Run by hand on a patched copy, the logic bench then reported 4 failures (sums −504, 10, 500 and 1 against −507, 0, 507 and 0), and signoff's fault check catches it in CI.

## Flow

`logic/flow/run.sh` runs the stock OpenROAD-flow-scripts flow for sky130hd with `config.mk` and `constraint.sdc`, then the kit's KLayout DRC. The flow repairs at both corners (ss_100C_1v60 and ff_n40C_1v95) with a 5% derate. up and dn have an input delay of 0.1 to 2 ns from the clk port, because the comparators are clocked at the pin rather than behind the logic's clock tree. test and rst_n keep a one-period bound and no hold check. `sta.tcl` then times the final database one corner a session, with parasitics extracted by OpenRCX (max rules at the slow corner, min at the fast one) and derates of 0.95 and 1.05.

The figures below are those of the flow bench in the clean-clone CI run named in `doc/datasheet.md`.

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 2.6711 |
| hold_slack_slow_ns | 0.3265 |
| setup_slack_fast_ns | 5.6807 |
| hold_slack_fast_ns | 0.1093 |
| violations (detailed route plus DRC) | 0 |

Synthesis gives 221 cells (2106 µm²), and a run takes about 3 minutes on two threads.
