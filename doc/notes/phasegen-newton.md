# Phase generator: failed Newton attempts in the column

## Seen

The whole-column deck of the first landing (trap, reltol=3e-4, abstol=1e-10, 5 ns step cap) was run
from 0 to 12 us at tt_1v20_27c with the diagnostic ngspice and NG_RESTORE=1, once with each generator:

| Generator | Failed attempts in 12 us | CPU time |
|---|---|---|
| commit f4657ce (176 MOS) | 9 | 448 s |
| current (166 MOS) | 8 | 329 s |

Both runs accepted about 7300 time points, so the current generator takes about 27% less CPU a point.
The count moves by a few from one small change to the next: an intermediate version of the current
generator gave 4, and one with a 0.5 ns strobe edge gave 8.

Three failed attempts were traced with NG_DIAG_T0 and NG_DIAG_T1, the last one with the intermediate
version:

| Time | Where | What the iterations show |
|---|---|---|
| 3.267 us | sub-ADC strobe | both StrongARMs regenerate inside one 0.43 ns step; their output latches oscillate (decl to -40 V, sdecb to 17 V) |
| 6.362 us | DTC edge | a 5 ns step across the DTC's own output edge fails; the 0.36 ns retry converges in 14 iterations, with track, sample and sample_conv_mid of this cell at 3.4, 17 and 10.7 V on the way |
| 11.489 us (intermediate version) | DTC edge and strobe | a 5 ns step across the DTC edge converges in 17 iterations with topb at -4.5 V on the way |

Nodes of this cell still leave the rails on the way to convergence, a stack middle node among them,
but none led a failed attempt that was traced.

## Cause

Every stack in the generator now has at most two devices, junction areas and 1 fF of estimated wiring
on every internal net, and the edges after the DTC edge are spread out (top plates at the edge, bottom
plates 3 ns later, the strobe 1.7 ns after that at tt_1v20_27c), with 0.18 to 0.38 ns on the switch
lines. The traces point at the step control instead: steps of 0.4 to 5 ns cross the DTC's own output edge and
the regeneration of the StrongARMs, and PSP103 without voltage limiting lets the iterates of any fast
gate leave the rails on such a step. A wiring capacitance of 1 fF adds only C/h = 3 uS at a 0.36 ns step,
far below the conductance of the gates.

## Open

The stop depends on where the steps fall, not on one cell. A bound on the step across the DTC edge and
the strobe, or a model with voltage limiting, would address the remaining attempts.
