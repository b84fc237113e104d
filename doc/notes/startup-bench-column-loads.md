# Start-up bench on the column's own loads

## Seen
With the MDAC switches driven in the column's order and the two StrongARMs on the outputs, the old
measure of benches/startup.sp (the last exit of the output common mode from a 25 mV window around
vcm) gave 4.86 us at tt_1v20_27c, an exit near the end of the 5 us run. With d forced to 0 and
the sets taking turns, the differential output at the DTC edge also doubled in every cycle at
ss_1v08_0c, from 0.9 mV in the third cycle to 0.97 V in the fourteenth, and the common mode moved
by 10 mV once the outputs clipped.

## Cause
Between DTC edges the output common mode moves by design. The reset lifts it by 0.13 to 0.29 V,
because the StrongARM precharge kicks the light, shorted outputs, and each strobe pulls it down by
about 0.1 V. The CMFB brings it back within each amplify phase. With the sets taking turns every
cycle amplifies the last residue by 2, so a forced d = 0 never settles.

## Fix
The bench reads the common mode just before each DTC edge, where the tracking set samples and the
sub-ADC decides, and reports the first edge after the last one outside the window. The DAC takes
the sub-ADC's own decisions (usedec high), as in a conversion row. Start-up is then 1.28, 1.28
and 1.62 us at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. The common mode at the edge settles near
+12, +0.5 and +20 mV; a 9 us copy at ff_1v32_70c held 20.0 to 20.5 mV from 6 us on, so the margin
to the window there is about 4.5 mV. With tests/faults/cmfb_refresh_swapped.patch it ends 0.58 V
off at tt_1v20_27c and the bench prints no figure.
