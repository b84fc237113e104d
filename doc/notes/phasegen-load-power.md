# Phase generator: power with the switch loads

## Seen

benches/phasegen.sp gives power_uw = 1.45 and power_core_uw = 0.55 at tt_1v20_27c for the current
generator, against a budget of 1 uW for the generator and its drivers. The generator of commit f4657ce
gives 1.99 and 0.92 in the same bench.

## Cause

The bench loads each line with the gate charge of the switches it drives in the column plus 4 fF of
wiring, instead of a flat 40 fF or 10 fF. The loads alone take 0.90 uW, about 210 fF charged to 1.2 V
in every 340 ns cycle, most of it in the amplifier lines (42 fF on ampab and ampbb, 29 fF on ampa and ampb), the
output resets and the bottom-plate lines. These sizes belong to mdac_switches, cmfb and sampler.

The generator's own 0.55 uW is about 130 fF a cycle: the two sela latch outputs with their fanout, the
four delay nodes, the intermediate gates and 1 fF of estimated wiring on every internal net.

## Open

The budget is not met. It can be met only if the switch gates shrink, for example the 8 um PMOS
amplifier switches, which are 32 of the 42 fF on ampab and ampbb.
