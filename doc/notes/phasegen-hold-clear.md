# Phase generator: clearing the hold

## Seen

A per-device supply breakdown of the reworked generator at tt_1v20_27c, over the three cycles of the
bench's second row, put 0.12 uW in the PMOS of the inverter that drives the hold node.

## Cause

The hold was cleared by an NMOS on the hold node, driven by clk_late. clk_late rises slowly by design
(its PMOS is the long, weak side of the input-reset delay), so the clearing NMOS fought the 0.3 um PMOS
for about 2 ns at every row start.

## Fix

The hold is cleared from the other side: a 0.3 um PMOS pulls hold_b up when the sharp clk_late_b falls,
against the weak keeper only. The fight is gone and the generator's own power in that window fell from
0.67 to 0.54 uW.
