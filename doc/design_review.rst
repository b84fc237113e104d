Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps each
finding with its failing case, its severity, the fix taken into the design and the test or run that
covers it. A run named here as not yet run is listed in ``signoff/pending``. In the CI run of commit
c1aa7cc the column run reached its end at tt_1v20_27c and ss_1v08_0c (1.13 and 2.17 LSB of largest
code error) and stopped at ff_1v32_70c after calibration had locked.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The OTA is not linear over its 0.13 V virtual-ground step on a 2 uA tail; calibrated at half
       scale, the gain is 2.003 at quarter scale and 1.989 at full scale at gm/Id = 10.
     - blocks the gain rows
     - Input pair degenerated, now by a poly resistor (finding 36); OTA budget 4 uW.
     - ``ota_step`` (gain at 0.1, 0.2 and 0.4 V residue); ``gain`` bench at quarter and full scale,
       not yet run.
   * - 2
     - The gain error budget does not close when the cal comparator, set mismatch and DTC step align
       (sum 0.0178).
     - blocks the gain rows
     - Target of +/-0.008 as an RSS of 3 sigma terms; cal comparator designed to +/-1 mV; DTC step of
       0.003 or less.
     - ``calcomp`` with 20 samples a corner; ``dtc`` step; ``gain`` bench and the model with
       mismatch samples, not yet run.
   * - 3
     - Meeting +/-0.015 does not give DNL within +/-0.5 LSB when sub-ADC thresholds sit at +/-0.14 V.
     - blocks the DNL row
     - Gain target +/-0.008; sub-ADC offset 3 sigma of 30 mV or less.
     - ``strongarm`` trip point; model DNL with mismatch samples, not yet run.
   * - 4
     - The noise budget left out the reference half on the CDS top plate and the gain-1 OTA noise of
       transfer 0.
     - costs the 48 dB stretch
     - All four terms budgeted at 70 C.
     - Model SNDR at ff_1v32_70c with the .noise estimate, not yet run.
   * - 5
     - CPU time was half the estimate; the column and calibration runs would take 31 and 36 minutes.
     - blocks the CI limit
     - Runs end a fixed count of trials after lock; few devices in the phase generator and drivers.
     - CPU time of every bench, recorded in the README from the CI run.
   * - 6
     - d = 0 settled through mid-rail vcm gates, 5 to 30 times weaker than the reference gates at
       ss_1v08_0c, so the gain for d = 0 differs from d = +/-1.
     - blocks the gain rows
     - Every DAC state ends on vrefp or vrefn; for d = 0 one half of each side goes to each reference.
     - ``mdac_switches`` decoder; ``gain`` bench at ss_1v08_0c, not yet run.
   * - 7
     - The cal comparator loaded the OTA only in calibration and moved the gain by 0.007 to 0.012.
     - blocks the gain rows
     - The cal comparator reaches the OTA only through its own series switches, closed in the check
       cycles; the sub-ADC strobes in calibration too.
     - ``calcomp`` switches in the column; ``gain`` bench in conversion mode, not yet run.
   * - 8
     - With only the outputs shorted in reset, the floating inputs keep 5 to 9 mV of the previous
       residue.
     - blocks the conversion and DNL rows
     - The reset disconnects both sets, shorts the inputs to vcmi and the outputs together, then
       connects the amplifying set.
     - ``phasegen`` order (``rsti_to_amp_ns``); ``column`` bench.
   * - 9
     - Comparator noise walks a plain bang-bang loop after lock.
     - blocks on silicon
     - Vote counter of four net decisions at step 1.
     - ``lf_cosim`` bench; logic bench and model calibration with noise, not yet run.
   * - 10
     - A 4.0 us conversion left no blanking for a calibration trial at 250 kS/s.
     - blocks the rate
     - Rows of 3.62 us with one 2.38 us trial after every 8th row.
     - ``column`` bench runs this row timing and measures power over it.
   * - 11
     - In transfer 0 the CDS-half bottom plates went to vcm, moving the OTA input common mode with the
       signal.
     - blocks conversion_typical at the dark end
     - The two CDS-half bottom plates are shorted to each other in transfer 0.
     - ``column`` bench, dark end of the ramp.
   * - 12
     - The sink was switched off by the row signal that ends the signal sample, while the local
       top-plate edge lags.
     - costs margin on every code
     - The sink is switched off by a local phase at least 10 ns after the signal top-plate switch
       opens.
     - ``phasegen`` (``sink_delay_ns``); ``column`` bench with 0.5 pF of column load.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - 13
     - Amplification starts from shorted OTA inputs, so the OTA offset is cancelled in calibration but
       not in conversion. Transfer 0 and the seven residue cycles add about 5.6 times the offset to x;
       10 mV of offset shifts x by 57 mV (18 LSB) and clips one end of the range.
     - blocks the full-scale range under mismatch
     - Still open. The planned fix crosses the OTA outputs into set B in transfer 0 and inverts that
       cycle's decision, so the later cycles cancel the offset. It needs four more switches and a
       decision inversion in the DAC decoder.
     - Not yet run: a column run with OTA mismatch, and the model with OTA offset.
   * - 14
     - The plan gave no sub-ADC thresholds; wiring the StrongARM references to vrefp/vrefn gives
       +/-0.2 V, where a 30 mV offset loses about 9 codes.
     - blocks the DNL row
     - Thresholds of +/-0.1 V differential: refp/refn at vcalp/vcaln, crossed for the lower comparator.
     - ``strongarm`` trip point (``trip_mv``); the model's trip points, not yet built.
   * - 15
     - With OTA offset the cal comparator auto-zeroes at about 85 mV, where a plain preamplifier has lost
       most of its gain, so the latch offset grows to 3 to 9 mV.
     - blocks the gain rows
     - Two auto-zeroed gain stages, the first degenerated and linear at +/-85 mV; the offset row is held
       at stored inputs of 0 and +/-85 mV.
     - ``calcomp`` with 20 samples a corner at three stored inputs; the gain bench with OTA offset, not
       yet built.
   * - 16
     - A full-scale pixel on a 1 pF column does not settle in the CDS window with a 1.5 uA sink.
     - blocks conversion at the largest column load
     - Sink of 13 units (2.6 uA), now 15 units (3.0 uA) on a bias line of its own (findings 30 and 34).
     - ``cds`` bench at 0.5 pF and 1 pF, rows ``cds_settling`` and ``cds_settling_bench_load``.

.. list-table:: Review of the first complete column
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - 17
     - cds falls 10 ns before the first clk of a row while sela still holds the last cycle, so the
       phase generator released the resets and connected set A's tracking and amplify switches,
       overwriting the CDS sample (codes 116 and 133 for 176 and 191 at ff_1v32_70c).
     - blocks the conversion rows
     - A hold latch set by cds keeps rsti, rsto and the DAC selects on, and every tracking, sampling
       and amplify line off, until cycle 0's input reset ends; sela is latched only while both
       amplifier lines are low (``doc/notes/phasegen-row-start.md``).
     - ``phasegen`` in the column's order with sela left either way (row ``row_start_hold``:
       1.20 V before, 4.5 mV after at tt_1v20_27c); ``frontend``; ``column``.
   * - 18
     - vcmi, on which the CDS top plates sample, drooped between the reset and the signal edge
       (17.5 mV dark, 50.3 mV full scale, 1 pF, tt_1v20_27c).
     - blocks the conversion rows
     - Twelve more replica diodes join vcmi in the CDS window. Two versions were reviewed by
       simulation first: four loads switched on vbp missed by 2 to 80 times; the next, fed through a
       kit resistor from vcm, held within 0.05 mV but its level moved by -60 to +83 mV over the
       corners; the diodes are now fed from a PMOS line of their own (finding 37,
       ``doc/notes/cds-reference-hold.md``).
     - ``frontend`` (row ``frontend_transfer0``, 0.8 mV).
   * - 19
     - The column run stops with "Timestep too small".
     - blocks every column row
     - Phase generator with two-high stacks, spread post-DTC edges and wired internal nets; OTA
       replicas that stay within the rails at a cold start; steps of at most 2 ns in the column decks.
       Then every traced failure was a StrongARM decision and its SR latch flipping inside one step:
       the latch now runs at 0.5 um length with 8 fF on its outputs, its input inverters switch low,
       the strobe rises over about 1 ns, the decoder's nets carry estimated wiring. In the ff deck
       the diagnostic build counted 4 failed attempts in the first 4.8 us before, none in 12 us after. See the column
       rows in ``signoff/pending`` for where it stands.
     - ``column`` at every corner; failed Newton attempts counted with the diagnostic ngspice
       (``doc/notes/column-timestep.md``).
   * - 20
     - reltol 3e-4 moves the residues against 1e-4; the column run is over its CPU budget.
     - blocks the CI limit and the gain rows' precision
     - Parallel units as m banks (OTA tails and loads, DTC code capacitors). The tolerance check and
       the CPU figures are in ``doc/notes/column-simulation-time.md``. Still open.
     - Front-end mode at two tolerances; CPU of every bench from the CI run.
   * - 21
     - The lock code does not follow the OTA's tau across corners.
     - blocks cal_lock at ff
     - Re-centred, not yet tracking: the DTC's coarse ramp capacitor is 5.2 um x 5.2 um and its fine
       ramp 9 units, so t0 is 185 ns and the step 0.79 ns at tt_1v20_27c (range 285, 296 and 247 ns at
       tt, ss and ff). The DTC still spreads 13 % faster at ff_1v32_70c, half from the MIM corner and
       half from the MOS corner (``doc/notes/column-lock-code.md``).
     - ``dtc``; lock code of the column run; listed as ``lock_code_range``.
   * - 22
     - Sets A and B differ in gain by about 0.018.
     - costs the gain margin
     - Set B's half-1 plates carry dummy column switches and a dummy short, held off, matching the
       sampler's gates and the transfer-0 short on set A.
     - Gain of each set in the column run, not built yet (``gain_quarter_scale``, ``gain_full_scale``).
   * - 23
     - The sink's turn-off kicked vbn by 15 mV 13 ns before transfer 0.
     - costs conversion margin
     - The sink's units hang on a bias line of their own (two PMOS units at vbp into two NMOS unit
       diodes, 12 um x 12 um on the line, 16 units), so neither its turn-off nor the column's swing
       reaches vbn. An RC-filtered bias and gates held through a switch were tried first
       (``doc/notes/sink-own-bias.md``); the fourth table keeps what their reviews found.
     - ``frontend`` prints ``vbn_kick_mv``; ``cds`` rows on the real cells.
   * - 24
     - With a 1.5-bit last decision the code transitions sit a quarter LSB off.
     - blocks conversion_typical with little else
     - The upper StrongARM decides at zero in the last cycle (row control ``zero``); the code is
       128 - sum(w d) - last (``doc/notes/strongarm-zero-threshold.md``).
     - ``tests/test_measure.py``: a fine sweep of 4096 CDS values against an ideal converter.
   * - 25
     - The gain cases of the gain rows cannot occur in straight tracking.
     - the gain rows print nothing
     - Not done yet: the forced-decision segment after the ramp.
     - Rows ``gain_quarter_scale`` and ``gain_full_scale`` stay in ``signoff/pending``.
   * - 26
     - The OTA offset adds about 6 Vos to x in conversion.
     - blocks the full range under mismatch
     - Not done yet (crossed transfer 0).
     - Listed as ``ota_offset_conversion`` in ``signoff/pending``.

.. list-table:: Findings of the repairs, their reviews and their benches
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - 27
     - Sink gates held through a switch: the gates stay on vbn in the CDS window, so the column's
       fall still kicks vbn (0.91, 0.97 and 1.14 mV of settling error at 1 pF, real-cell cds bench).
     - blocks cds_settling
     - Not taken; the sink has its own bias line.
     - ``cds`` on the real cells.
   * - 28
     - Sink gates held through a switch: a bright row's slew still draws about 4 fC from vbn, a sixth
       of which reaches the DTC's filtered bias, so the transfer-0 DTC delay moves by 2.6 ns between a
       dark and a bright row, about 0.5 % of gain.
     - costs conversion margin
     - Not taken; with its own line the sink draws nothing from vbn.
     - Review deck, both row orders, three corners.
   * - 29
     - The OTA output common mode floats in the CDS window's long reset (0.49 V in one run, 1.05 V
       in another at the same instant), so transfer 0 starts from a history-dependent state and the
       front-end figure scatters by more than 1 mV between perturbed runs.
     - costs conversion margin; blocks judging ``frontend_transfer0`` from one run
     - Open: give the outputs a defined common mode in the hold (the CMFB refreshing in the hold,
       or the shorted outputs on vcm).
     - ``frontend`` repeated with small perturbations; listed as ``hold_common_mode``.
   * - 30
     - Sink on a one-unit diode of its own: the 13 units copy the diode's noise unfiltered (0.44 mV
       rms of column noise kept by the CDS at tt_1v20_27c, against 0.20 mV on vbn), and three mirrors
       in series spread the current by 12 % over 40 samples at ss_1v08_0c, where 1 pF tolerates 12 %.
     - costs SNDR and settling margin
     - Two diode units, 12 um x 12 um on the line and 16 sink units (15 since finding 34): 0.37 and
       0.41 mV rms at tt and ff, 28 % of current margin at ss; 0.053, 0.010 and 0.065 mV of settling error at 1 pF.
     - Review's noise and mismatch decks; ``cds``. The column noise term goes into the model's SNDR.
   * - 31
     - At ss_1v08_0c the transfer-0 short closed two gates after the amplifying set connected, so the
       floating CDS half kicked the OTA inputs (5.6 mV of transfer-0 error).
     - costs conversion margin at ss
     - The short takes the phase generator's amp_on rather than ampa (2.9 mV). The remaining error
       is a gain difference between large positive and negative x at ss and is open.
     - ``frontend`` at ss_1v08_0c; ``phasegen`` rows at every corner.
   * - 32
     - The loop, cds, startup and ota_step benches measured generic switches, ideal plate sources
       and 20 fF comparator loads, so the extracted core would never reach them.
     - hides failures of the cells
     - The four benches instantiate the column's cells with its wire loads and resistive drivers.
       The real-cell cds bench found finding 27's kick; the real loads slow the OTA step by about
       40 ns (``doc/notes/ota-step-column-loads.md``); the start-up figure is read at the DTC edges
       (``doc/notes/startup-bench-column-loads.md``).
     - ``loop``, ``cds``, ``startup``, ``ota_step`` at every corner.

.. list-table:: Findings of the calibration-range and power repairs
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - 34
     - Counted at the supplies that deliver it, the column drew 12.38 uW at tt_1v20_27c, not 10.24.
     - blocks the power row
     - Figure corrected; sink of 15 units; still over 11 uW after three recorded attempts
       (``doc/notes/column-power.md``).
     - ``column`` (``power_uw``).
   * - 36
     - At 1.08 V and 70 C no DTC code gave a gain of 2 (-51 mV at code 111, ss).
     - blocks cal_lock at the crossings
     - Poly degeneration in the OTA; three DTC designs that follow it were turned down on review
       (``doc/notes/calibration-range.md``).
     - ``calrange`` at twelve crossings.
   * - 37
     - Resistor-fed vcmi hold sat -60 to +83 mV off; at ff transfer 0 gave 0.989 of half the residue
       gain (1.4 LSB at the ends).
     - costs margin at ff
     - Hold fed from its own PMOS line (``doc/notes/transfer0-gain.md``).
     - ``column_steps``, tt_1v20_27c and ff_1v32_70c.
   * - 38
     - vcmi rose up to 0.7 mV between the CDS edges, following vbn and vbp; rows after rows read
       1.50 (tt) and 2.09 LSB (ff).
     - blocks conversion rows
     - Open: sampling vbn and vbp for the window cut it to 0.24 mV, but two benches of a CI run
       stopped on timestep too small (``doc/notes/vcmi-hold-drift.md``).
     - ``column_steps``.
