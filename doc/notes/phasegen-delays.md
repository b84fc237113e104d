# Phase generator: delay elements

## Seen

The first sizing of benches/phasegen.sp at tt_1v20_27c gave rsti_to_amp_ns = 0.45, below the 1 ns that the OTA input reset needs, top_to_bot_ns = 0.79 instead of about 3, and a 1.95 ns input reset instead of about 5 ns. The amplifier hold-off element had no capacitor and its weak PMOS was only 1 um long.

## Fix

Every delay is an inverter with one weak long device into a cap_cmim load, followed by an inverter that restores the edge. The weak side sets the delayed edge and the other side is fast. The sizes now are:

| Delay | Weak device (w/l, um) | Capacitor (um square) | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|---|
| input reset after clk rise | NMOS 0.15/4 | 4.2 | 4.8 ns | 7.0 ns | 4.0 ns |
| input reset fall to amplifier connect | PMOS 0.15/3 | 1.15 | 2.0 ns | 3.0 ns | 1.5 ns |
| stop to stop_d | NMOS 0.15/6 | 2.6 | 3.2 ns | 4.5 ns | 2.7 ns |
| shr or shs fall to shr_b or shs_b fall | PMOS 0.15/2 | 2.0 | 2.9 ns | 4.3 ns | 2.2 ns |
| cds fall to sinken fall | PMOS 0.15/4 | 4.8 | 17.2 ns | 27.8 ns | 12.9 ns |

The amplifier hold-off is taken from the input reset itself, so the amplifying set is connected only after the reset has ended at every corner.

## Later
The generator was rebuilt without cap_cmim delays (doc/notes/phasegen-delay-resistor.md). The hazard
of this cut, cds falling before clk rises at the start of cycle 0, is removed in the circuit
(doc/notes/phasegen-row-start.md), so the row timing no longer has to order the two edges.
