# Calibration: lock code at the top of the DTC range

## Seen
In the CI run of the calibration bench, ss_1v08_0c locked in 9 trials at code 109 with a dither of one
code. At tt_1v20_27c the codes went 96, 127, 111, 95, 103, 111, 107, 109, 111 before the run stopped
(doc/notes/column-timestep.md). At ff_1v32_70c the code went to 127 on the second trial and stayed there
for all 32 trials that ran, so the loop never reversed and never locked. The plan wants the lock code
between 16 and 111 at every corner.

## Cause
In the column the interstage gain reaches 2 about 235 ns after release at tt_1v20_27c, later than the
194 ns of the OTA's own step bench, because the tracking set, the comparators and the wiring load the
output and the top-plate parasitics lower the feedback factor. At ff_1v32_70c the DTC is 13 % faster
(t0 114 ns, 0.83 ns a code, 220 ns at code 127) while the OTA's tau stays near 106 ns, so code 127 ends
the amplify phase before the gain reaches 2. The DTC is starved from vbn, but the OTA's tau is set by
its triode degeneration, which does not follow the bias current.

## Fix, in part
The DTC is re-centred on the measured lock, not yet made to follow the OTA. Its coarse ramp capacitor
is 5.2 um x 5.2 um (was 3.9 um) and its fine ramp takes 9 bias units (was 7), so that at
tt_1v20_27c t0 is 185 ns and a code 0.79 ns, about 0.003 of gain. benches/dtc.sp then gives:

| Corner | t0 | Step | Delay at code 127 |
|---|---|---|---|
| tt_1v20_27c | 185.1 ns | 0.790 ns | 285.4 ns |
| ss_1v08_0c | 190.5 ns | 0.833 ns | 296.4 ns |
| ff_1v32_70c | 165.6 ns | 0.642 ns | 247.0 ns |

The OTA reaches a gain of 2 at a 0.4 V residue 242.6, 257.2 and 248.9 ns after release with the
column's loads (benches/ota_step.sp, doc/notes/ota-step-column-loads.md), so the lock lands near
code 73 at tt and 80 at ss, and near code 105 to 127 at ff. Scratch column runs of the committed cells
locked at code 74 in 9 trials at tt and at 76 in 10 trials at ss; an earlier cut (StrongARM tail 2u x
0.13u) locked at 115 in 9 trials at ff before its run stopped. Runs of the same DTC at crossed
conditions split the 13 % by which it is faster at ff_1v32_70c: 8.6 % comes from the bcs MIM corner
(mostly the fine ramp's smallest units) and 5.5 % from the ff MOS corner at 1.32 V and 70 C, mostly
in the fine ramp's step. The 300 ns range at ss and the ff lock leave no room for more than this
re-centring; a DTC that follows the OTA's closed-loop tau (a replica of the degenerated half pair, a
ramp that ends at a level that does not scale with vdd, code capacitors of the OTA's unit size) is
still to be built.
