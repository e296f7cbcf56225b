# Design failures

Each entry is a failure met while building, with its cause and the fix taken.

## Resonator sized at half of C3
- Failure: a first sizing of the resonator took C3 = 0.41 pF and R1 = 68 kOhm, which doubles the loop gain. The ideal model then gives an NTF of 1 + 0.588 z^-1 - 0.347 z^-2 and 62.3 dB SQNR at -3 dBFS.
- Cause: the loop coefficients a1, a0 and w0 hold for a DAC pulse of height 1 against a full scale of 0.5. The sizing had taken them against a full scale of 1, with the pulse at twice full scale.
- Fix: the sizing of the plan was kept (C3 = 0.82 pF, R1 = 34 kOhm, R2 = 850 kOhm, R3 = 12.5 kOhm, C2 = 3.1 pF). The ideal model in `python/ctdsm/ideal.py` states the normalisation, and its tests check the NTF.

## Netlists with a commented subcircuit
- Failure: a plain ngspice deck that included a cell netlist stopped with "unknown subckt".
- Cause: xschem comments out the .subckt and .ends lines of the top schematic by default.
- Fix: the Makefile netlists with `top_is_subckt` set, so every cell netlist is a real subcircuit for both ngspice and signoff.

## Opamp gain short at ff_hot
- Failure: the first opamp had 50.6 dB of DC gain at ff_hot.
- Cause: output conductance, with the stage-1 loads and stage-2 PMOS at L = 0.5, 200 kOhm of CM sensing and the feedforward pair at L = 0.35.
- Fix: loads and stage-2 PMOS at L = 0.75, stage-1 CM-sense resistors of 300 kOhm, feedforward pair at 64/0.5. DC gain is now 58.5 dB at ff_hot.

## No stage-1 headroom with pfet_01v8
- Failure: a pfet_01v8 load at L = 0.5 passed almost no current at Vsg = 0.9 V.
- Cause: pfet_01v8 at L of 0.3 or more has a threshold near 1 V in this kit.
- Fix: every PMOS of the opamp and cmamp is pfet_01v8_lvt.

## Output common mode off VCM by up to 20 mV
- Failure: the output CM sat at 0.920 V at ss_cold and 0.888 V at ff_hot, which the start-up check (CM within 10 mV of VCM) refuses.
- Cause: the CM loop had 24 dB of DC gain, so the systematic errors of the tail mirror (MT2 at a lower Vds than its diode) and of the cmamp mirror reached the output.
- Fix: a lag network (RL, CL) on the cmamp load gate gives the CM loop 62 dB at DC and leaves it unchanged near its crossing. The CM is within 1 mV of VCM at every corner, and the random CM offset fell from 12.3 mV to 3.2 mV sigma.

## CM phase margin lost to the lag network
- Failure: the CM phase margin fell by up to 9 deg with the lag network and larger cmamp devices.
- Cause: too small a CL against the M3 gate, and the gate capacitance of M3 and M5 loading the sense node.
- Fix: RL = 164 kOhm with CL = 0.8 pF, and M5 kept short and made narrow.

## Comparator wrong at 1 mV
- Failure: decisions at +/-1 mV around the threshold came out wrong.
- Cause: the NAND SR latch loaded the two StrongARM outputs differently in each state.
- Fix: isolation inverters and a NOR SR latch.

## Comparator threshold moved by input kickback
- Failure: the threshold was 1.5 % high with one comparator and 4.5 mV off with both on the same inputs.
- Cause: the input devices' channel charge kicked von and vop but not the stiff threshold inputs, and each comparator kicked the other.
- Fix: clock-driven dummies on all four inputs, sized with both comparators attached.

## Comparator offset
- Failure: offset sigma of about 6 mV with 2 um inputs, one sample beyond 15 mV.
- Cause: small input and latch devices.
- Fix: inputs of 8/0.5 and latch NMOS of 2/0.3. Sigma is 3.6 mV over 20 samples at tt.

## DAC pulse area
- Failure: the pulse area was 3.4 % short on the VREFP side, 2.4 % long at ss_cold, spread by 0.9 % over corners, and 14 ps longer after a dn than after no code.
- Cause: the VCM switch kicked the floating output during a 350 ps break-before-make gap, an NMOS-only VCM switch returned slowly from 1.5 V, the start and end paths had different stage counts, and a floating stack node in a three-input NOR kept history.
- Fix: faster drivers and a shorter gap, an lvt PMOS beside the VCM switch, mirrored phase gates for both edges, and the last-switching input placed next to the NOR output. The differential area is now within 0.21 % at every corner.

## Input mux Ron at ss_cold
- Failure: 172 Ohm at ss_cold with 80/72 um transmission gates.
- Cause: low gate drive at mid-rail with a 1.71 V supply.
- Fix: 128/116 um lvt gates, 107 Ohm at ss_cold.

## Function run too slow
- Failure: the 576-clock function transient took 18 minutes at tt.
- Cause: a print step of 20 ps also capped the time step at 20 ps.
- Fix: a 100 ps print step, which leaves the step to the error control and breakpoints. The run takes under 6 minutes and the figures moved by less than 0.1 % FS.

## Resonator Q spread over the capacitor corners
- Failure: with equal codes the loop bench read Q = 2.6 at ss_cold, 5.6 at tt and 118 at ff_hot, and one C2 code more made the resonator unstable at ss_cold.
- Cause: C3 was built from 4.22 um and C2 from 8.36 um MIM squares. The kit's perimeter term moves from 0.03 to 0.35 fF/um over the cap corners while the area term moves by 11 %, so the unit ratio, and with it the cancellation of the first-order term, moved by -1.5 % and +2.3 %.
- Fix: both banks are built from one 4.5 um unit, with four units of C2 for every unit of C3 in the fixed part and in every bit, so C2/C3 is exactly 4 at every corner and code. The cancellation is set by the resistor ratio (R1 = 34.4k, R2 = 804k, R3 = 12.0k).

## Bank range centred too high
- Failure: tt sat at code 8 with 15 fixed units, so ff_hot already needed code 15, the top of the range.
- Cause: the unit had been sized for the ideal C3 of 0.82 pF, while the real opamp's finite gain raises the resonance and needs about 0.86 pF at tt.
- Fix: 14 fixed units and a 43 fF unit put tt at code 6, ss_cold at code 2 and ff_hot at code 12, each at least two codes inside the range.

## Trim search stopped at an unstable code
- Failure: the first trim search failed at tt because the fit of code 15 found no stable pole pair.
- Cause: the damping that the finite opamp bandwidth adds falls as C3 grows, so at code 15 the first-order term changes sign and the resonator's poles cross into the right half-plane. The search only needs each code's resonance frequency.
- Fix: the fit returns such a pole pair with a negative Q when the caller asks for it (the trim search does); the loop bench still fails on one.

## Trim deck wrote one file for every code
- Failure: the trim deck's loop over codes left a single file named `trim_`.
- Cause: ngspice read `$code_now.txt` as a variable named `code_now.txt`.
- Fix: the file name is written `trim_{$code_now}.txt`.

## lf_res layout spacing
- Failure: Magic's DRC of the first lf_res layout found met3.2 and capm.11 errors.
- Cause: the via2 and via3 landing pads on the vx line left a 0.2 um met3 gap, and C1's capm sat 1.12 um from the vx met3 line, where 1.34 um is needed.
- Fix: one 0.6 um met3 pad covers both vias, and C1 moved out by 0.4 um.

## Resonator Q lost in the extracted core
- Failure: with the drawn core the loop bench read Q = 7.6 at tt and the trim search found Q of 4 to 14, changing from code to code.
- Cause: in the extracted banks C2/C3 fell from 4 to between 3.93 and 3.98 and moved with the code (`benches/char/bank_ratio.sp`). Each bit's top-plate wiring ran beside bottom-plate wiring and buses, which added 13 % to the bits of bank_c3 and 8 % to those of bank_c2.
- Fix: the switch row and the bus stack of both banks are split by plate, with vss between them and under the crossings. The extracted ratio is now 4.0003 to 4.0010 over all 16 codes.

## Bank range moved by the drawn wiring
- Failure: with the extracted core tt needed code 3 and ss_cold code 0.
- Cause: the plate wiring adds about 2.3 fF to every 43 fF unit, and the extra load lowers the opamp's bandwidth, which lowers the resonance further.
- Fix: the unit is now 4.2 um (about 38 fF of MIM plus 2 fF of wiring), which puts tt, ss_cold and ff_hot at codes 6, 2 and 12 again. R3 went from 12.0k to 12.04k (segments of 24.92 um) to centre the cancellation on the extracted core.

## Opamp bandwidth loaded down by the banks
- Failure: the loaded UGB of vo/vg fell from about 870 MHz on the schematic to 211 to 343 MHz in the drawn core, below the plan's 300 MHz budget at tt and ff_hot.
- Cause: the banks' plate and bus capacitance to vss loads vo directly and through C2 at vx. A trial that doubled the opamp's output stage (the schematic opamp among the first drawn banks, tt, code 6) raised the UGB to 549 MHz but lowered Q from 7.9 to 4.3, so it was not taken further.
- Fix: none yet. The ugb row (at least 100 MHz) is met at every corner, and the budget item is listed in `signoff/pending`.

## Function runs slower on the extracted core
- Failure: the function bench at each corner took about 24 minutes, close to its 25-minute time-out.
- Cause: the extraction has every finger, MIM unit and resistor segment as its own device (about 290 MOSFETs and 410 MIMs in the core against about 100 and 60 in the schematic), so each Newton iteration costs about 2.5 times as much. The number of time points did not change.
- Fix: the bench's time-out is 60 minutes.

## Drawn opamp and cmamp
- Failure: instances sat off-centre, gate contacts on one side shifted the diffusion, multi-finger L = 0.25 devices alternated their gate contacts, and the first LVS found two tail2 halves never joined and a missing tail1 via.
- Cause: the generator places an instance by its abutment box, which for a MIM lies 0.73 um off the cell origin, and its multi-finger devices alternate gate contacts.
- Fix: the script reads the abutment box and compensates, puts gate contacts on both sides with source and drain on metal2, closes MT2's gate in a metal1 loop, and joins the tail halves with a crossing line. End dummies have their gates on tail1 so that LVS drops them.

## Drawn banks
- Failure: multi-finger switches blocked their drain and source lines, vgp and vgn differed by 24 fF, and after the plate split DRC found nwell.2a and hvi.5 at the centre block.
- Cause: the generator alternates gate contacts on multi-finger L = 0.15 devices, the p buses were grouped above the n buses, and the bottom-plate PMOS island sat 0.65 um from the centre block's n-well.
- Fix: wide switches are parallel single-finger devices of at most 4 um, p and n buses alternate by bit, and the row-to-centre gap is 1.3 um.

## Bank range short at one crossing
- Failure: `make crossings` found the resonance at 0.581 MHz at code 15 for slow, cold devices with low passives, so the trim search refuses that crossing.
- Cause: 14 fixed units give a range of 14 to 29 units, and the crossings need about 15 (fast, hot, high passives, code 1) to 29.2 units. The plan's estimate for this crossing was code 14.
- Fix: none yet; it is listed in `signoff/pending`. Twelve fixed units with a unit about 14 % larger would cover every crossing at codes 1 to 14 and keep the sign-off corners two codes inside the ends.

## Characterisation decks held at 27 C
- Failure: the comparator, DAC and input-mux decks failed at every crossing with "the deck ran at 27 C, not -20 C".
- Cause: each deck set its own `.temp 27`, which came after the corner's temperature.
- Fix: the decks no longer set a temperature; run alone they still simulate at ngspice's default of 27 C.

## Function step held at the print step
- Failure: each function run on the extracted core took about 20 minutes, so the clean-clone CI run took about 45 minutes on 8 cores.
- Cause: `tran 100p 9.001u` lets ngspice take no step longer than the 100 ps print step, and 82,779 of the run's 104,078 time points sat at that cap between clock edges, where the loop filter is smooth.
- Fix: the step is capped at 1 ns instead (`tran 100p 9.001u 0 1n`), which gives 34,301 points and about 8 minutes at tt. At tt the run read 0.527 % FS against 0.45 % FS with the 100 ps cap, 0.430 % FS with a 400 ps cap and 0.527 % FS with a 2 ns cap (`signoff sim ... function --corner tt`, extracted core). The code streams part at clock 31 to 113 and the spread between them is that of two equally good streams, so the 1 ns cap was taken.

## Model resonance off at ss_cold
- Failure: the first characterisation put the model's resonance at 0.549 MHz with Q 105 at ss_cold, against 0.580 MHz and Q 27 for the extracted core, and stopped.
- Cause: near the resonance the current that vo drives into vg through C3 and the one through R1, R2 and C2 nearly cancel, so a lumped fit good to 0.1 % of the node currents can still move the resonance by several percent. The fit had no capacitance from vg to vx (it reads 10 fF at tt and 54 to 86 fF at ss_cold), and at ss_cold the switched bank units fall away behind their switches from about 3 MHz (C3 reads 752 fF at 10 kHz and 670 fF above 10 MHz at code 2). The network and the loaded gain read as measured matrices at each frequency (no lumped fit) give exactly the transistors' 0.5797 MHz and Q 27.2, so the lumped model was at fault, not the decks.
- Fix: a vg-to-vx capacitance (cgx) in the network, a fit that stops at the band edge, and a last step that scales C3 and C2 until the model resonates at the transistors' f0 and Q. The scales are printed (-0.3 % at tt, -3.7 % at ss_cold), and the run stops if either is more than 5 %.

## Bank switches weak at ss_cold
- Failure: at ss_cold the switched units of each bank reach their signal node through about 0.5 MOhm (a time constant of about 40 ns for the 2-unit bit of C3, from the characterisation's network run), against about 3 ns at tt.
- Cause: the transmission gates pass VCM (0.9 V) from a 1.71 V supply, so at -20 C both devices have little overdrive once the body effect is counted.
- Fix: none in this round. In the band (0.58 MHz) the switched units still carry 98 % of their current, the transistor resonator meets its Q rows at ss_cold, and the model's calibration takes up the rest. It is listed in `signoff/pending`, because it is the likely cause of the bank-range miss at the slow, cold crossing, where every bit is switched in.

## Opamp gain in two poles and a zero
- Failure: the loaded gain A(s) fits the form a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) only to 29 % rms from 10 kHz to 2 GHz (35 % at worst below 300 MHz).
- Cause: the feedforward pair lifts the phase from -135 degrees near 40 MHz to -125 degrees near 250 MHz, and a pole pair near 2 GHz follows; two poles and a zero cannot follow both.
- Fix: none; the resonance calibration covers the band, and the agreement bench compares the model with the transistors on the function stimulus (0.10 % FS rms at tt).

## Characterisation without internal net names
- Failure: the first try of the circuit-model fault (C2 tied to its own half in the drawing only) stopped the characterisation with "no such vector xcore.vxp".
- Cause: signoff names the nets of an extraction after the schematic only where LVS matches, and a drawing slip alone fails LVS, so the vx and vg nets lost their names.
- Fix: the planted fault makes the slip in the core's netlist and in its drawing alike, as a designer who drew what the schematic said would, so LVS matches and the characterisation reads C2 with the wrong sign.

## Test-mode runs stopped by time reversal
- Failure: the first set of `make testmode` runs failed at ss_cold and -0.5 FS, where ngspice logged "time reversal" from Icarus's shim near edge 1111.
- Cause: d_cosim cuts the analog step whenever the logic's output comes more than its delay after the logic's time, and with a 10 ps delay that happened at nearly every output edge. Once an XSPICE device is in the circuit, ngspice also lowers trtol from 7 to 1, which makes every run slower (15 to 37 minutes a run).
- Fix: a d_cosim delay of 300 ps, about a flop's clock-to-Q. tt gave the same sums with both delays. Setting xtrtol back to 7 gave the same time reversals in a short run, so it was left at ngspice's value.

## Early stop of a railed loop
- Failure: to shorten the fault stage of CI, the function deck was made to stop once |vq| passed 0.9 V after the 16 settling clocks, which with the DAC outputs swapped (`swapped_polarity`) ended the run at about 250 ns. The clean-clone CI run of 8ff19e0 then failed its fault check with "no item of spec:function_tt went from pass to fail".
- Cause: signoff counts a run that gives no figure as not measured, not as a failed row, so a planted fault must be caught by a figure over the limit.
- Fix: the monitor was taken out again, and the fault reruns the whole function deck, as in the clean-clone CI run of df08d6f, where the fault check passed.

## Model step update as a loop
- Failure: the first real-number model updated its states with a loop over the rows and columns of the discrete system, and a 16384-clock tone took several times longer than the same update written out.
- Cause: Icarus interprets the loop body on every pass, while a written-out sum is compiled into one expression.
- Fix: the update is spelled out row by row through macros (`STEP_ROW`), and the loops stay only where the network is built and discretised, which happens once a run and at a late clock edge.

## Arrays as task arguments in Icarus
- Failure: a task that takes the state and returns the slope of the network as unpacked real arrays does not compile in Icarus Verilog ("Subroutine ports with unpacked dimensions are not yet supported").
- Fix: the task reads the module array `probe` and writes the module array `rate`, and the columns of the network are built by probing one unit state at a time.

## Wide network fit stuck at zero capacitance
- Failure: the fit of the network up to 64 MHz, started from the lumped fit with every midpoint capacitance at zero, left them at zero and stopped with a large error above 8 MHz.
- Cause: the capacitances are bounded at zero, and the Levenberg-Marquardt step that starts on the bound is clipped back to it for every element that the first step wants to move the wrong way.
- Fix: every midpoint starts at 10 fF and each switched bank part at a tenth of its bank, from three switch resistances each, and the start with the least squared error wins. A capacitance can still end at zero (cm1 did at tt in one fit), which is then a result of the fit, not of its start.

## DAC line delay counted twice
- Failure: with the network fitted up to 64 MHz the model bench read 61.6 dB at tt against a transistor mean of 64.6 dB, and the model's code spectrum lay 4.0 and 5.5 dB above the transistors' in 2 to 4 and 4 to 8 MHz. A closed-loop transistor run with vq saved showed the model's vq falling about 0.5 ns later under each DAC pulse and reading 49 mV higher at the next edge, while the runs agreed to 1 mV before the first pulse.
- Cause: the DAC pulse was timed from the current at the far end of Rdac in the DAC deck, which holds the line's delay, and the model then drove that pulse through its own Rdac line. The line had all of its capacitance at the midpoint, and the fit chose that capacitance from the admittance seen at vg, the only one that the network runs measured. A single midpoint capacitance that matches the end admittance delays the current from end to end by RC/4, where the distributed line gives RC/6, so the fit could not make both right. The extra delay in the feedback path made the model's loop more aggressive above the band.
- Fix: a fourth network run drives the DAC outputs with vg held, so the fit sees Rdac's transfer, each resistor line is split 1/6, 2/3, 1/6 (Simpson's rule), and the DAC pulse is timed at the DAC outputs. At tt the pulse in a 200-clock closed-loop transistor run then starts 8.188 ns and ends 15.996 ns after its edge, against the model's 8.189 and 15.997 ns, and the codes of model and transistors on that run agree for 37 clocks instead of 11.

## DAC level through the DAC's own switches
- Failure: after the line fix the model's vq still fell about 1 mV a pulse below the transistors' on the closed-loop check.
- Cause: the DAC level was the current into the held virtual grounds times the resistance of the whole held path, which holds the DAC's switches, and the model drove that level into the fitted Rdac alone, so its pulse carried 0.35 % too much charge at tt.
- Fix: the level is the area of the pulse at the DAC outputs over its length (1.2000 V at tt, against a plateau of 1.1979 V in the closed loop). The codes of the closed-loop check then agree for 68 clocks at tt and 46 at ss_cold.

## Short records near DC
- Failure: the first set of 2048-clock records took the default tones, and the one near 150 kHz fell on 5 cycles, too near DC for the SNDR (6 bins are needed), after its transistor run.
- Fix: the record plan refuses such a tone before anything runs, and the records were run with a tone near 450 kHz in its place.

## Linearised opamp fit with unstable poles
- Failure: a linearised rational fit (Sanathanan-Koerner) of the loaded gain up to 1 GHz gave 3 to 5 % error with three poles, but one of its poles lay in the right half plane, and higher orders gave more.
- Cause: the linearised fit has no constraint on the sign of a pole.
- Fix: the gain is fitted as a0 times four sections (1 + s/wz)/(1 + s/wp) by Levenberg-Marquardt on the logarithms of the pole time constants, so every pole stays in the left half plane, with zeros free in sign and nine starts. At tt it leaves 0.06 % below 1 MHz, 0.21 % to 8 MHz, 0.72 % to 64 MHz, 1.25 % to 300 MHz and 6.3 % to 1 GHz.

## Long records over the simulation count
- Failure: `make long` characterised each corner while the records of the corner before were already running, so the characterisation's two decks ran on top of the workers' records.
- Fix: every corner is characterised before the first record starts.

## Bank switches with nf fingers off their model bin
- Failure: the first lvt bank netlist gave each switch of an N-unit bit nf=N and N times the unit width. At tt, the C2 bit-0 NMOS (W=4.8, nf=4) stopped the AC run with "Pclm = -0.22 is not positive", and a W=6, nf=4 device read 24.8 kOhm where four 1.5 um devices read about 1 kOhm.
- Cause: ngspice picks the kit's model bin from the total width but evaluates the size terms with the width of one finger, so the finger width falls outside the bin and the parameters are extrapolated.
- Fix: every switch is one device of the unit width with `mult` set to the number of units (W=5.5, mult=8 for bit 3 of bank_c3). One device of the unit width and its `mult` copies read 3267 Ohm and 817 Ohm (a ratio of exactly 4) in a one-device ngspice deck at tt.

## lvt switch resistance at mid-rail
- Failure: the plan put an lvt NMOS at 2.5 to 3.4 kOhm um at mid-rail, but the schematic reads 31.7 kOhm um for nfet_01v8_lvt (L 0.15 um) and 25.2 kOhm um for pfet_01v8_lvt (L 0.35 um) at ss_cold with both terminals at 0.9 V, so a 500 MHz corner takes about ten times the width that the plan expected.
- Cause: with the body at vss, the NMOS at 0.9 V source has about 0.1 V of overdrive from a 1.71 V gate at -20 C, and the PMOS sees the same from the other side.
- Fix: 5.5 um NMOS and 2.5 um PMOS a unit in bank_c3 (corners 638 to 685 MHz at ss_cold, schematic AC run of each bank) and 1.2 um and 0.75 um in bank_c2 (103 MHz). In the same run the switches and plates add 0.20 to 0.46 pF to each vo for each bank at tt (codes 0 to 15). This is a load that the UGB budget has to carry, and it is not fixed here.

## Resonator Q following the bank code
- Failure: on the extraction of the second-pass banks, Q fell from 22.3 at tt to 9.7 at ss_cold, and at ff_hot the resonance fit found no stable pole pair. At tt alone, codes 2, 6 and 12 read Q 10.2, 22.3 and no stable pair (`signoff sim signoff/ctdsm.toml loop --corner tt --at code=2,6,12`, run folder `build/rescue/codes_tt`), so the corners only followed their codes.
- Cause: two parts of the cancellation did not scale with the code. The opamp's finite bandwidth adds about Gg/wu to C3 at every code (R3 takes it out at one code only), which left the low codes under-cancelled. And where C2's and C3's columns meet, C2's bit-3 top-plate track (the other half's vo) ran 0.4 um from C3's bit-2 top-plate track (vg), 7.4 fF that took from C3 once both bits were in, which over-cancelled codes 12 to 15.
- Fix: the channel where the two banks' top-plate tracks meet is 1.2 um wider (taken from the centre channel, so the array keeps its outline) and carries a vss track between them. C2's fixed part has 21 units instead of 20 (a ring unit of row -7 joined to the nearest fixed track). R3 was then set for Q. At tt the same codes read Q 12.2, 16.3 and 26.6 with R3 at 11.77 kOhm (`build/rescue/fix2_tt`). The extraction was summed net by net at every code to find the coupling (capacitance between the signal nets that each code switches in).

## Bank switches sized past what the loop needs
- Failure: the first lvt banks cost the loop its margin on the extraction: pm 60.9, 60.2 and 61.7 degrees and 55.6, 52.9 and 59.7 degrees at code 14 (tt, ss_cold, ff_hot), against 70.9 to 74.4 degrees for the first drawn core.
- Cause: switches sized for a 500 MHz corner on C3 and 100 MHz on C2 put their junction and overlap capacitance on vo, vg and vx, and C2's vo side held as much switch width as C3's.
- Fix: C3's switches are 1.8 um NMOS and 0.8 um PMOS (L 0.35) a unit, for a corner of about 210 MHz at ss_cold, and C2's are 1.6 um and 1.0 um for four units, about 34 MHz. The resistors were then scaled by 0.945 together (Rin = Rdac = 47.2 kOhm, R1 32.4 kOhm, R2 760 kOhm, R3 11.18 kOhm) to put the codes back at 6, 2 and 12. The trade, all on the extracted core at the table code (`signoff sim signoff/ctdsm.toml loop --corner tt,ss_cold,ff_hot --samples 10`, run folder `build/rescue/loop_final`):

| Corner | ugb (MHz) | pm (deg) | ugb at code 14 (MHz) | pm at code 14 (deg) | Q | Q, lowest of 10 samples |
|---|---|---|---|---|---|---|
| tt | 229.7 | 68.2 | 189.2 | 64.1 | 27.3 | 15.1 |
| ss_cold | 326.8 | 61.9 | 237.0 | 58.2 | 21.4 | 13.9 |
| ff_hot | 193.3 | 70.0 | 177.9 | 68.0 | 13.3 | 9.5 |

- With C2's switches at 2.0 um and 1.25 um (about 40 MHz) ss_cold read 56.8 degrees at code 14, so C2 was cut further. The trim search still finds codes 6, 2 and 12 at the three corners, and 2 and 13 at the crossings of fast, hot devices with high passives and of slow, cold devices with low passives.
- Cost not fixed: the extracted bank_c3 alone at ss (1.71 V, -20 C) reads 1.3 fF more per cut unit at 10 MHz than at 10 kHz (3.7 % at code 0, 2.2 % at code 6, 0.1 % at code 14, with every unit in 0.2 % less). The minimum ties stop holding a cut plate at VCM near 10 MHz, so the cut units pass some current from vo to vg. It was read with a one-off ngspice deck on `build/extracted/bank_c3.spice` and not acted on.

## Cut bank units floating at ss_cold
- Failure: on the extraction at ss_cold, a cut unit passed current from vo to its bank's far side near 10 MHz. bank_c3 read 3.1 % more at 10 MHz than at 10 kHz at code 0 and 9.2 % with band2 high, and bank_c2 read 1.9 % more with band2 high at code 0.
- Cause: the VCM ties were minimum standard-Vt NMOS (0.42/0.15). With the source at VCM and the body at vss they are barely on at ss, 1.71 V and -20 C, so a cut group's plates floated above a few MHz.
- Fix: every tie is a 1.0/0.15 nfet_01v8_lvt, one for each plate of each group and half as before, drawn beside the lvt switches. Tried on the same extraction at ss_cold, a 0.42 um lvt tie still left bank_c3 1.9 % high with band2 high.

The extracted banks with the new ties (AC deck on `build/extracted/bank_c3.spice` and `bank_c2.spice`, vo driven through 50 Ohm and the far side held at 0.9 V, run folder `build/ties/lvt10x`). The figure is the change of Im(Y)/w from 10 kHz to 10 MHz, and the worst of codes 0, 2, 6, 13 and 15 with band2 low and codes 0 and 15 with band2 high:

| Bank | tt | ss_cold | ff_hot | ss_cold, band2 high, code 0 |
|---|---|---|---|---|
| bank_c3 | -0.03 % | -0.50 % | -0.01 % | -0.40 % |
| bank_c2 | -0.22 % | -6.13 % | -0.06 % | +0.04 % |

- Not fixed: bank_c2 at ss_cold still reads up to 6.1 % low at 10 MHz with every unit in. This is the 34 MHz corner of its own switches, not the ties, and larger C2 switches cost the loop its margin (see the entry above).
- Not fixed: the loss of the floating plates had been damping the resonator at ss_cold. With the ties holding, the loop bench on the extracted core (`signoff sim signoff/ctdsm.toml loop --corner tt,ss_cold,ff_hot`, run folder `build/ties/loop`) reads Q 27.3, 116 and 13.3 at tt, ss_cold and ff_hot, against 27.3, 21.4 and 13.3 before, and 3 of the 10 ss_cold mismatch samples have no stable pole pair. The phase margins are unchanged within 0.7 degrees. The spread of Q over the corners has to be taken up in the loop filter (R3), which the ties cannot do.

## Resonator cancellation spread over the corners
- Failure: with the ties holding, the extracted core read Q 27.3, 116 and 13.3 at tt, ss_cold and ff_hot, and 3 of the 10 ss_cold mismatch samples had no stable pole pair (run folder `build/ties/loop`).
- Cause: Q is about 0.104 over the relative error of the cancellation (eps), so these are eps of 0.0038, 0.0009 and 0.0078. The finite-bandwidth share of eps goes as 1/UGB, and the loaded UGB was 230, 327 and 193 MHz, so ff_hot sits 0.0069 above ss_cold. R3 moves eps by the same amount at every corner (about 0.023 per um of R3 segment length), and the mismatch samples lie from 0.0039 below to 0.0021 above the nominal eps. With R3 alone, ff_hot under Q 10 and the lowest ss_cold sample over-cancelled overlap. At 22.94 um ff_hot read Q 9.8 and ss_cold sample 7 had no stable pair (`build/fullq/r3_2294`).
- Fix: MB1, the opamp's reference diode, is 8 um wide instead of 10, so every mirror on vbn (both tails, the cascode bias and the cmamp tail) runs 1.25 times the 10 uA reference. The UGB rose about 17 % at every corner, which narrowed the ff_hot to ss_cold spread of eps to 0.0063, at a cost of 0.9 degrees of pm at code 14 at ss_cold. R3 was then shortened to 22.875 um (11.10 kOhm). On the extracted core at the table codes (`signoff sim signoff/ctdsm.toml loop --corner tt,ss_cold,ff_hot --samples 10`, run folder `build/fullq/op125_r22875`):

| Corner | ugb (MHz) | pm (deg) | pm at code 14 (deg) | Q | Q over 10 samples |
|---|---|---|---|---|---|
| tt | 263.2 | 67.0 | 63.1 | 15.3 | 11.7 to 34.3 |
| ss_cold | 387.2 | 61.9 | 57.4 | 25.8 | 17.1 to 452 |
| ff_hot | 222.5 | 68.3 | 66.5 | 10.04 | 8.4 to 15.6 |

- Not fixed: the window is nearly closed. ff_hot is 0.04 above its Q limit and ss_cold sample 7 reads Q 452 (eps 0.0002), so 0.01 um of R3 either way fails one of them. pm at code 14 at ss_cold is 57.4 degrees (57.0 in the worst sample), so a larger bias costs the margin. The trim search still finds codes 6, 2 and 12. The opamp's supply current rises by about a quarter, and the power row (function bench) was not rerun.

## Comparator threshold moved by corner
- Failure: `make crossings` recorded a wrong dn decision at 1 mV overdrive for fast, hot devices with high passives (ff, 1.89 V, 85 C). The dn output was already high one edge early, at vq = -0.099 V. The ramp deck read both trip points 1.06 mV toward zero at ff_hot and 0.94 to 1.0 mV away from zero at slow_cold (0.125 mV ramp steps, schematic), so the fault was a threshold error common to both comparators, not a slow decision or a dn offset.
- Cause: each side of the latch summed one 0.95 V gate and one 0.85 V gate on a shared tail, so at the threshold the signal device carried most of the current on one side and the threshold device on the other. The common kick of the input channel charge then turned into a differential error in proportion to the difference between the 1 kOhm and 0.5 pF signal source and the 100 Ohm threshold source, weighted by the gm imbalance, which depends on the inversion level. The dummies could centre this at one corner only. The other comparator's decision also reached von and vop through the input devices' overlap capacitance.
- Fix: a tail of its own for each input pair (inp with refp, refn with inn), so each pair is balanced at its threshold; a 1.9 kOhm and 0.25 pF filter on each threshold input, so the threshold inputs see the kick that the signal inputs see with two comparators on them; cross-coupled 5 um overlap devices from each input to the opposite latch node. The dummies grew from 2.7 to 4 um, which halves the error left by the poly and MIM corners. The trip points now lie within 0.375 mV of the threshold at every sign-off corner and crossing (a copy of the ramp deck with 0.125 mV steps, schematic with the estimated wire loads), at 55 uW for both comparators at tt instead of 38 uW.

## DAC side areas of opposite sign
- Failure: at ss_cold the pulse area of the side switched to vrefn was 0.73 % long and the side switched to vrefp 0.32 % short (schematic), so each code put about 0.9 fC of common-mode charge into the resonator's inputs. An earlier note called this error common to both sides.
- Cause: the vrefn side's 10 um lvt NMOS pulls its output down within about 25 ps of its gate edge, while the 48 um PMOS on the vrefp side takes about 80 ps. The return to vcm is the same on both sides.
- Fix: a weak pull-up (1.5 um) in the inverter that drives each NMOS switch gate and a NAND pull-down of 6 um instead of 4 um on each PMOS switch gate. Each side is now within 0.27 % and the differential area within 0.07 % at every sign-off corner and crossing (`signoff sim crossings/crossings.toml dac`, schematic with the estimated wire loads). Power at tt is 37.6 uW.
