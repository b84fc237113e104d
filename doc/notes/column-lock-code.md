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

## Fix, not yet made
Shorten the OTA's degeneration device (l=8u gives tau near 90 ns, about 25 ns earlier lock) and make the
DTC's delay follow the degeneration, for example by starving it through a replica of the degeneration
device, so that the lock code sits near mid-range at every corner.
