# Column bench: 'timestep too small'

## Seen
The column and calibration benches stop with "Timestep too small" at a point that differs from run to
run, most often within a few nanoseconds of a DTC edge, and ngspice names the node vcm. The runs were
all at the schematic level with the full column:

| Options | Run | Stop |
|---|---|---|
| gear, reltol=1e-3 | column, tt_1v20_27c | 53.8 us |
| gear, reltol=1e-3 | calibration probe, tt_1v20_27c | 3.6 us |
| gear, reltol=3e-4 | column, tt_1v20_27c and ss_1v08_0c | 5.0 us and 0.39 us |
| gear, reltol=3e-4, rshunt=1e11 | column to 5.3 us, tt_1v20_27c | 4.6 us |
| gear, reltol=3e-4, abstol=1e-10 | column, tt_1v20_27c | 6.4 us |
| trap, reltol=3e-4, abstol=1e-10 | column, tt_1v20_27c and ss_1v08_0c | 10.8 us and 12.9 us |
| trap, reltol=3e-4, abstol=1e-10 | calibration, tt_1v20_27c | 27.5 us |
| gear, reltol=3e-4, abstol=1e-10, loop filter clocked in reset | column, tt_1v20_27c | 14.87 us |
| the same with itl4=100 | column to 15.1 us, tt_1v20_27c | 14.87 us, the same instant |
| gear, reltol=1e-4, abstol=1e-10, loop filter clocked in reset | column, tt_1v20_27c | 28.5 us |
| the same as the 14.87 us run with gmin=1e-10 and rshunt=1e10 | column, tt_1v20_27c | 24.4 us |

Rerun from the start, the run that stopped at 4.6 us passed that point with gear at reltol=1e-4 and with
abstol=1e-10 (both to 5.3 us), and the run that stopped at 6.4 us passed it with trap (to 6.45 us).

## What is known
- In the last time points before the trapezoidal run stopped, the current of the vcm source changed
  sign at every point (+0.19 uA, -0.19 uA), a ringing mode of the integration. cap_cmim carries a
  55 mOhm series resistor in the kit's model, so every unit adds a time constant near 1e-15 s.
- The tracking set is a floating island after its top and bottom plates open: its only path to a
  driven net is the Cf capacitance to vcm.
- The d_osc tick did not land on analog time points (the time points fell 2.6 ns off the 5 ns grid),
  and ngspice printed "XSPICE time is behind vtime" for the Verilator model a few times a run. An
  analog pulse as the tick lands on time points but nearly doubled the time points a microsecond.

The stop at 14.87 us came about 2 ns after the tracking set's top plates opened and before its bottom
plates opened. With itl4=100 it came at the same instant, so it is deterministic and not a matter of
Newton iterations. The stop at 0.39 us at ss_1v08_0c (gear, reltol=3e-4) also repeats exactly. With the
calibration comparator removed, or with the four Cf-to-vcm switches removed, that run went on to 14 us
without a stop, so a small change anywhere moves or removes the stop and no single block is shown to
cause it yet.

## Circuit attempts
The diagnostic ngspice (restarting a failed Newton attempt from the last accepted solution) counts every
failed attempt, each a possible stop of the installed ngspice. Counts are for the column deck at
tt_1v20_27c, trap, reltol=3e-4.

| Deck | Failed attempts | Installed ngspice |
|---|---|---|
| first landing, 0 to 20 us | 18 (0.9 a us; 9 in the first 12 us) | stops at 10.8 us |
| attempt 1: rebuilt phase generator (two-high stacks, wired internal nets, post-DTC edges spread over 4.7 ns), OTA replicas within the rails at a cold start, m banks, sink on its own bias, 0 to 12 us | 2 | stops at 17.6 us |
| attempt 2: as attempt 1, with wired StrongARM internal nets and steps of at most 2 ns, whole run (about 96 us) | 30 (0.31 a us) | stops at 94.55 us, in the last row |
| attempt 3: as attempt 2, with steps of at most 1 ns | not counted | stops at 94.89 us, in the last row |
| ff_1v32_70c, with the CMFB refresh moved to the amplify phase (doc/notes/cmfb-refresh-phase.md), 0 to 12 us | 4 in the first 4.8 us (0.38, 2.90, 3.25, 4.76 us) | stops at 30.2 us (tt at 42.3 us and ss at 41.3 us with the first cut of that CMFB) |
| attempt 4a: wiring capacitance on the decoder's internal nets (mdac_switches), ff, 0 to 12 us | 3 (1.82, 7.37, 7.71 us) | not run |
| attempt 4b: as 4a, StrongARM SR latch at double length, low-threshold output inverters, strobe rising over about 1 ns, ff, 0 to 12 us | 3 (1.45, 1.82, 4.62 us) | stops at 12.2 us |
| attempt 4c: as 4b, SR latch at l = 0.5 um with 8 fF on both outputs, ff, 0 to 12 us | 0 | see below |
| attempt 4c at tt_1v20_27c (with the four-unit CMFB version of doc/notes/cmfb-refresh-phase.md), 0 to 28 us | 3 (6.0, 23.1, 27.5 us; 0.11 a us) | final circuits in the CI run of 17dd305: tt and ss ran to their end, ff stopped at 77.8 us |
| the repairs of the next round (sink on its own line, DTC re-centred, set B dummies, seven trials after lock), tt, 0 to 28 us | 2 (2.60, 15.92 us; 0.07 a us) | stopped at 27.8 and 21.0 us in two tt runs and at 65.0 us at ff |
| attempt 5: as above, StrongARM tail 1u x 0.5u in place of 2u x 0.13u, tt, 0 to 30 us | 1 (17.62 us; 0.03 a us) | ran to its end at tt in two runs (42 CPU-minutes each) |

The same deck ran to its end at ss_1v08_0c with the attempt-1 circuit (5 ns steps), so a stop is not
certain at every corner. Attempt 3 took 62 CPU-minutes against 48 for attempt 2.

The attempt-1 stop was traced with NG_DIAG_T0 and NG_DIAG_T1. A 5 ns step crossed the DTC's own
output edge: doneb fell from 1.08 to 0.21 V in the first iteration, and in the second the linearized
output inverter drove the stop line to 7.1 V, which pushed the phase generator's lines (topb to -3.9 V)
before the attempt converged in 17 iterations under the diagnostic build. The same step across the
strobe was seen in the phase generator's own trace (doc/notes/phasegen-newton.md).

Each failure of the CMFB deck and of attempts 4a and 4b was traced with NG_DIAG_T0 and NG_DIAG_T1:
in all of them a StrongARM decision and its SR latch flipped inside one step of 0.2 to 0.33 ns. The
first iteration drove the comparator's tail to -1.3 V and its inverter outputs to -0.9 to -14 V, and the
last 60 to 90 iterations cycled the SR latch output (dech, dechb or decl) between about 0.2 and 1.9 V:
with 1 to 2 fF on a latch node, C/h (4 to 7 uS) was far below the latch's gm, so the step's implicit
equation had several roots and Newton jumped between them. A few traces went on into the decoder
(dlg_x to 12 V). In attempt 4c the latch's gm is a quarter and its nodes carry 8 fF, so C/h is about
30 uS; the decision takes 2.0, 2.75 and 1.7 ns at tt, ss and ff in benches/strongarm.sp (was 0.9 to
1.4 ns), within the 15 ns that the code read-out and the next cycle leave.

## Attempt 5
Both failures of the next round were again StrongARM decisions inside one step (0.83 ns at 2.60 us,
0.52 ns at 15.92 us): the latch nodes outl and outr cycled for 100 iterations. With the tail at
1u x 0.5u the latch current, and with it the rate of the decision, is limited, so a decision spans
more steps. The trip moves from 94.5 to 101.7 mV at tt_1v20_27c and from 92.1 to 103.2 mV at
ss_1v08_0c, and the decision from 2.0 to 2.4 ns and from 2.75 to 3.2 ns (benches/strongarm.sp). The
failure left at 17.62 us is the integration's first iteration driving outl to 1.2e5 V, the PSP model
without voltage limiting.

## Open
Attempt 4 cut the failed attempts to about a third again (0.11 a simulated microsecond at tt, against
0.31 after attempt 2 and 0.9 at the first landing). In the CI run of 17dd305 the installed ngspice ran
the tt and ss column runs to their end and stopped the ff run at 77.8 us, in the conversion rows. The
rows that the ff run leaves without a value stay in `signoff/pending` (cal_lock with a 'tool:' reason,
conversion_corners as missed). The failures left at tt were not traced: a window around the one at
23.07 us showed only converging iterations, so the failing attempt sits just outside it.
