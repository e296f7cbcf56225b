Design review
=============

The plan was reviewed before any circuit was drawn. Each fault below was shown
with a failing case worked by hand or with a behavioural model, and the plan
was changed as stated. No limit of the specification was eased. The last column
names the test or run in this repository that covers the fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A finite opamp bandwidth adds damping to the resonator, so Q falls to
       1.1 and SQNR to 62 dB at a 100 MHz loaded UGB.
     - blocks sndr
     - Loaded UGB budget of 300 MHz, nominal C2 sized for the tt opamp, C2 and
       C3 codes a corner from a trim search.
     - loop bench prints ``f0_mhz`` and ``q`` of vq/vin at the table codes;
       the trim bench searches all 16 codes at each corner; the model bench
       solves the network around the measured A(s) and is judged by ``sndr``
       at every corner; ``make sweeps`` records the model's SNDR over a
       loaded UGB of 100 to 400 MHz and over code offsets of -2 to +2 in
       ``doc/sweeps.md``
   * - DR2
     - With the feedback sign left open, +0.5 FS reads a mean code of -0.5 or
       the loop rails.
     - blocks function
     - vq = von - vop, up = (vq > +Vth), up sets dacp to VREFN and dacn to
       VREFP.
     - function bench prints ``mean_code_dc`` (+0.5 expected); the planted
       fault ``swapped_polarity`` (DAC outputs swapped at the top level) must
       fail ``function_tt``
   * - DR3
     - With the DAC held, 2.5 mV of offset clips the loop filter, so most psrr
       samples are read clipped.
     - measures wrong
     - Bench-side DC servo below 1 kHz on the input level; a sample with DC
       vq over 20 mV has no figure and fails.
     - psrr bench prints ``dc_vq_mv`` beside ``psrr_db``
   * - DR4
     - The loop gain crosses 0 dB near 0.4, 0.8 and 140 MHz, so a
       first-crossing measure reads a false UGB and margin.
     - measures wrong
     - UGB from the loaded opamp gain vo/vg, margin at the single crossing
       above 10 MHz, fail unless there is exactly one.
     - ``tests/test_loopgain.py`` (notch at 0.58 MHz, crossing at 150 MHz); loop
       bench
   * - DR5
     - The signal transfer leads the deciding edge by 0.76 Ts, so a perfect
       modulator reads 1.07 % FS with no advance.
     - measures wrong
     - Reference sine evaluated 0.76 Ts after each deciding edge, a fixed
       constant of the loop.
     - ``tests/test_function.py`` (ideal codes at most 0.4 % FS, shifted by
       one clock at least 1.0 % FS)
   * - DR6
     - Pulse area, DAC and mux Ron, source resistance and a short DAC pulse add
       up to 1.8 % FS of the 2 % row.
     - degrades margin
     - Clock low time of exactly Ts/2 between 50 % crossings, DAC and mux Ron
       each at most 0.25 % of Rin, pulse area within 0.3 %.
     - function bench prints ``gain`` and ``gain_error_pct`` from the sine
       segment (changed by DR18); dac and inmux characterisation decks
   * - DR7
     - up and dn captured on the rising edge that launches them are counted
       twice or not at all.
     - test mode wrong
     - Sample on the falling edge, add on the rising edge, input delay of 0.1
       to 2 ns in the constraints.
     - logic bench (``python -m ctdsm.logic bench``): each code reaches the
       logic 0.05 to 3 ns after the clock edge, a new delay every cycle, and
       every sum is checked exactly against the bench's own count; the flow's
       constraints hold the 0.1 to 2 ns input delay and its setup and hold
       rows; the planted fault ``capture_rising`` must fail ``logic``
   * - DR8
     - The test mode had no output or reset pins.
     - blocks test mode
     - Pins sdo, frame and rst_n, reset release synchronised.
     - pins are in ``top/ctdsm.spice``; the reset test in Icarus
       (``unknown_outputs``); the logic bench starts from reset, toggles test
       and decodes sdo while frame is high
   * - DR9
     - Unselected bank units left on a signal node cut the UGB to a quarter
       or move the NTF zero.
     - blocks ugb or sndr
     - Switches at both plates of every unit, an unselected unit tied to VCM,
       switch parasitics in the load.
     - ``cells/bank_c2.sch`` and ``cells/bank_c3.sch``; loop bench at the
       table codes; the trim bench fits the resonance at every code from 0
       to 15
   * - DR10
     - The bank range is short at low RC.
     - degrades margin
     - Banks span 0.70 to 1.40 of nominal in 4.67 % steps (changed by DR15).
     - trim bench at every corner, and at the crossings by ``make crossings``
   * - DR11
     - The noise split left out Rdac, R1 and R3 and used a noise gain of 2.
     - degrades margin
     - Budget restated with the real split.
     - model bench prints ``noise_dbfs`` from a .noise run of the extracted
       core beside ``sndr_db``

Second review
-------------

These cases were found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The five core cells are drawn and extracted apart and joined by ideal
       nets, so vg, vx, the crossed vo lines and the supply are never
       extracted. 32 fF more from vdd to vgp than to vgn uses the whole 40 dB
       psrr limit.
     - blocks psrr and extraction claims
     - A core cell that places and routes the five cells, with DRC, LVS and
       extraction, used in every core bench.
     - ``layout/ctdsm_core_open.tcl`` and ``layout/ctdsm_core.tcl``;
       ``signoff/core.toml`` runs DRC, LVS and extraction, and every bench of
       ``signoff/ctdsm.toml`` simulates the extracted core
   * - DR13
     - A start-up bench that waits for each node to stop moving passes a core
       latched with its outputs at a rail.
     - measures wrong
     - Output CM must settle to VCM and cmfb to the value of a separately
       checked operating point, and the run fails if either is never reached.
     - startup bench, the project row ``startup_op_cm`` in
       ``signoff/ctdsm.toml``, and ``tests/test_settle.py`` (a latched core
       and an operating point off VCM must both fail)

Review of the first circuit
---------------------------

The first transistor circuit was read from its netlists and its sign-off runs,
and the changed plan (matched banks, the core in two levels, two start-up
ramps) was reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - C2 and C3 were built from unlike MIM squares, so their ratio moved by
       -1.5 % and +2.3 % over the cap corners and the loop bench read Q = 2.6,
       5.6 and 118 at ss_cold, tt and ff_hot.
     - degrades sndr
     - Both banks from one unit, four units of C2 for each unit of C3 in the
       fixed part and in every bit, cancellation set by R3, one code for both
       banks.
     - project rows ``resonator_q`` (Q at least 10) and
       ``resonator_q_mismatch`` (at least 5 in 10 samples a corner);
       ``benches/char/bank_ratio.sp`` prints the extracted C2/C3 at every code
   * - DR15
     - tt sat at code 8 and ff_hot needed code 15, the top of the range, and
       a search that clips there agrees with the table.
     - degrades margin
     - Unit sized for the measured tt need, 14 fixed units, range 0.70 to
       1.45 of tt; the search fails where its best code is 0 or 15.
     - trim bench and its project row ``trim_table``; ``make crossings`` runs
       the search at every crossing; ``tests/test_trim.py``
   * - DR16
     - A 5 us supply ramp walks every node up with the supply and reads 0 us
       at every corner, which says nothing of recovery.
     - measures wrong
     - Start-up from a 5 us and a 100 ns ramp, the worse time printed, the
       DR13 checks on both.
     - startup bench prints ``settle_5000ns_us``, ``settle_100ns_us`` and
       ``settle_us``; ``tests/test_settle.py``
   * - DR17
     - A drawn core whose opamp inputs and tail gate are only joined in the
       SPICE top level passes DRC and LVS with no loop on a chip.
     - measures wrong
     - ``ctdsm_core_open`` holds the cells with both joints open and
       ``ctdsm_core`` closes them with drawn straps; only the loop and cmloop
       benches use the open level.
     - LVS of ``ctdsm_core`` against ``top/ctdsm_core.spice`` (one net at
       each joint); the planted layout fault ``missing_vg_via`` must fail LVS
   * - DR18
     - DR6's gain error was the mean code of 48 clocks at +0.5 FS, which
       resolves about 2 % and read exactly 0 at every corner.
     - measures wrong
     - Gain from the sine segment, the least-squares amplitude of the sinc2/32
       outputs against the ideal ones, and from the 1024-clock test-mode sums.
     - function bench prints ``gain`` and ``gain_error_pct`` (an ideal loop
       reads 0.995, its signal transfer at 250 kHz); ``tests/test_function.py``
       (codes of an ideal loop at 0.97 and 1.04 of the amplitude, and
       inverted codes); ``make testmode`` records gain and offset from the
       three sums at each corner in ``doc/testmode.md``

Review of the drawn core
------------------------

The drawn core, its extraction and the model were run against cases that the
project's own checks did not hold (a 4096-clock transistor record of the whole
modulator, the model on the same stimulus, an operating point of the banks at
ss_cold, the extraction summed net by net), and the second-pass plan was
reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - The fit of the tt core gave cvx = 3.97 pF against C2 = 3.20 pF, so
       a0·Ts² was 1.01 against 1.25, and the stretch row was missed by
       quantization, not noise.
     - degrades sndr margin
     - Resistor set swept against the characterised network and A(s), with
       C3 held so that the codes keep their meaning; each design point judged
       on three tones.
     - model bench prints ``sndr_db`` as the lowest of three tones near 150,
       250 and 350 kHz with their own seeds; ``make sweeps`` records the
       coefficient sweep in ``doc/sweeps.md``
   * - DR20
     - Nothing compared the model's SNDR with the transistors, and the network
       was fitted only up to 1 MHz, where the poly resistors' distributed
       capacitance and the switched units do not show.
     - measures wrong
     - Network fitted up to 64 MHz with resistor midpoints and the switched
       bank parts; long transistor records against the model on the same
       inputs.
     - ``make long`` writes ``doc/long.md`` (each record's in-band SNDR, mean
       and spread of both sides, octave-band code spectra);
       ``tests/test_characterise.py``, ``tests/test_long.py``
   * - DR21
     - Standard-Vt bank switches at mid-rail read about 172 kOhm at ss_cold,
       so a switched bit fell away near 6 MHz and the slow, cold, low-passive
       crossing ran past code 15.
     - breaks trim at a crossing
     - lvt transmission gates at both plates, lvt ties to VCM, a 4.6 um unit,
       11 fixed units of which band2 cuts 6.
     - trim at every crossing inside codes 1 to 14 (``make crossings``);
       loop bench at ss_cold
   * - DR22
     - The bank bus pairs coupled 27, 54 and 90 fF across the halves, the bit
       buses differed by up to 16 fF between halves, and C2 and C3 were
       stacked with centroids 141 um apart.
     - degrades margin
     - C3 at the centre of C2's array, vss shields between the buses of each
       pair, bus rows that cross on the axis, fixed-coordinate bank scripts
       with a centroid print, a closed-up floorplan.
     - project row ``pair_imbalance`` of ``signoff/core.toml`` (at most 1 fF
       on vg, vx and vo); the planted layout fault ``one_sided_vcm_lane`` must
       fail it; ``tests/test_imbalance.py``
   * - DR23
     - The comparator, the DAC, the input mux and the nets between blocks were
       simulated with no wire capacitance.
     - degrades margin
     - Estimated wire loads on the inter-block nets and on the comparator's
       and DAC's internal nets, each with its basis, until those blocks are
       drawn. The DAC's side areas had opposite signs (+0.73 % and -0.32 % at
       ss_cold), which a skew of its switch-gate drive removes.
     - function bench and the comparator and DAC characterisation decks with
       the loads (``doc/crossings.md``); ``signoff/pending`` keeps the
       estimate open
   * - DR24
     - At ff, 1.89 V, 85 C the dn comparator fired one edge early at 1 mV
       overdrive, recorded as a slow decision.
     - measures wrong (record)
     - The fault was a threshold error of about 1 mV common to both
       comparators, from kickback onto the signal source. Each input pair has
       a tail of its own, each threshold input a 1.9 kOhm and 0.25 pF filter,
       and cross-coupled overlap devices cancel the other comparator's kick.
     - comparator characterisation at every crossing (``decisions_wrong`` 0,
       ``doc/crossings.md``)
   * - DR25
     - The opamp's headroom budget at ss_cold had no bench at any corner.
     - measures wrong
     - A deck prints the smallest Vds - Vdsat of the opamp's signal-path
       devices at vq = 0 and at 0.25 V a side.
     - headroom bench and its project row ``headroom`` (at least 50 mV at
       every corner)
   * - DR26
     - Retuning only the banks for a 2 MHz band at 64 MHz breaks the loop.
     - blocks the 2 MHz mode
     - band2 doubles the clock and halves every resonator capacitor.
     - not built yet; ``signoff/pending`` lists the 2 MHz band
   * - DR27
     - Switches sized for a 500 MHz corner on both banks load vo, and the lvt
       switch at mid-rail measured ten times the Ron the plan assumed.
     - blocks the UGB budget
     - Switches sized for the loop's margin (C3 about 210 MHz, C2 about
       34 MHz at ss_cold), their capacitance counted in the vo load, the loop
       bench run at the highest crossing code as well.
     - loop bench prints ``ugb_hi_mhz`` and ``pm_hi_deg`` at the highest code
       of any crossing (``top/loop_code.spice``, written by
       ``make crossings``)
   * - DR28
     - The cancellation does not carry over to band 2.
     - degrades band-2 sndr
     - band2 switches the cancellation or the band-2 bias doubles the UGB.
     - not built yet; ``signoff/pending`` lists the 2 MHz band
   * - DR29
     - An even split of the fixed part leaves the band-2 trim at code 0.
     - blocks band-2 trim
     - 11 fixed units, band2 cuts 6 and keeps 5.
     - bank schematics; band-2 trim not built yet
   * - DR30
     - A drawn top cell hides the DAC from the locked function, power and
       agreement rows.
     - blocks function rows
     - ``ctdsm_front`` with the DAC beside it.
     - not built yet; ``signoff/pending`` lists the drawn front
   * - DR31
     - A single record's SNDR scatters by about 1.5 dB, so a design choice
       judged on one record can follow the scatter.
     - measures wrong
     - Transistor SNDR as the mean of at least four records with their
       spread, model SNDR as the lowest of three tones.
     - ``doc/long.md``; model bench
