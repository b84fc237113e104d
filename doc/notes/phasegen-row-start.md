# Phase generator: row start

## Seen

With the row controls in the column's order (cds falls 10 ns before the first clk of the row rises),
benches/phasegen.sp gives row_start_glitch_v = 1.20 V for the generator of commit f4657ce at
tt_1v20_27c. In that 10 ns gap rsti and rsto are released and topap, topan, bota and ampb switch fully
on when the last cycle left sela low. In the column, transfer 0 then starts from a CDS sample that the
tracking switches have overwritten. The old bench let clk rise 1 ns before cds fell, so it never saw
the gap.

## Cause

The resets and the tracking and sampling phases were qualified by cds itself, while the set selection
came from a latch that opened only at the next clk rise. Between the fall of cds and that rise the
generator ran an ordinary amplify phase with the old selection.

## Fix

A hold latch is set by cds and cleared by the end of the input reset of the first cycle (clk_late,
about 5 ns after clk rises). rsto, rsti, the DAC selection and the sink enable use the hold in place of
cds, so the resets stay on without a break from cds into the reset of cycle 0, which then runs in its
normal order.

The sela latch is transparent only while both amplifier lines are low. That covers the whole hold, so
the new sela has been latched for at least 15 ns when the hold ends, and a change of sela can never
reach a connected set. Tracking starts when the input reset ends and sampling when the amplifying set
connects, both after the latch has settled.

The bench runs two row starts, one after cycles that leave sela latched high (as a calibration trial
does) and one after a cycle that leaves it low (as cycle 7 does). row_start_glitch_v is the largest
excursion of any tracking, sampling, amplifier or short line from its off level, and of the resets
from their on level, between the fall of cds and the first clk rise. It is 3.6 mV at ss_1v08_0c,
4.5 mV at tt_1v20_27c and 5.0 mV at ff_1v32_70c, all of it coupling.
