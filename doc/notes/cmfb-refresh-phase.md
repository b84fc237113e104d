# CMFB refresh in the wrong phase

## Seen
A front-end run at tt_1v20_27c with whole rows (a local copy of the row timing, never committed)
showed the OTA output common mode 110 to 125 mV below vcm at the sub-ADC strobes of every residue
cycle, and 95 mV below in the idle cycles of the first row, although the isolated OTA and CMFB
(benches/ota_step.sp) settled within 3 mV. The sub-ADC then tripped near +/-0.25 to 0.3 V instead
of +/-0.094 V (doc/notes/subadc-common-mode.md), and the column's codes missed by 14 LSB.

## Cause
The refresh capacitors were connected between the outputs and cmfb only in the 20 ns output reset.
There both capacitor sets are disconnected, so the outputs are light, and the StrongARMs' precharge
kicks them up by about 200 mV; the refresh learned that level. In the amplify phase the cmfb node,
whose ten load gates were about ten times the sense capacitance, moved only a tenth of the output, so
the output common mode drifted with a 170 ns time constant towards a level 200 mV low. A moved
midpoint of the degeneration (a common-mode sink on the tails) was also simulated in a copy: it made
the loop stronger but the level stayed 80 to 100 mV low, because the refresh phase was still wrong.

## Fix
- The refresh capacitors now sit between the outputs and cmfb from the end of the output reset to
  the DTC edge, the instant the tracking set samples, and are charged to vcm - vbp in the rest of the
  cycle. A local NOR of rst and stop in the CMFB cell times it.
- The switches on cmfb are the smallest TG of equal widths and the others equal-width TGs: with the
  original sizes their charge held the common mode 40 to 80 mV high in the isolated bench.
- Three small load units (1u/1u) on cmfb and four 2u/2u units at vbp: the cmfb node carries a
  quarter of the old gate area.
- No separate sense capacitor; two refresh units a side sense in the amplify phase.

## Steps on the way
A version with the sense capacitors kept and four refresh units a side was run first. Its static
level was -2.6, +20 and -1.3 mV (tt, ss, ff, scratch copy of benches/ota_step.sp, 20 cycles) and in the
whole-row front-end copy the common mode at the strobes was +10 to +19 mV at tt_1v20_27c and +9 to
+29 mV at ss_1v08_0c, with the tt decisions back at -0.094 V and +0.094 V; at ss they fell between
+/-0.10 and +/-0.165 V, which the redundancy still takes (residues stay within +/-0.4 V). But the
70 fF it put on each output in the amplify phase slowed the OTA: the front-end bench's transfer-0 gain
at the reset code fell from 0.942 to 0.883 at tt_1v20_27c, and in whole column runs (installed
ngspice, ran to their end) the calibration went from code 96 to 127 and stayed there at tt and ss.
Two units and large loads had given a start-up of 1.17 to 2.75 us; three units 2.07 us at ff.

## Final figures
Schematic, signoff sim on each bench at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c: start-up 1.72,
1.04 and 1.72 us (benches/startup.sp); CM loop phase margin 83.5 deg or more (benches/cmfb.sp); MDAC
loop 90.7 deg or more; gain 2 at a 0.4 V residue reached 202, 218 and 204 ns after release
(benches/ota_step.sp; 217, 236 and 219 ns with the first cut of this change); static level +3.8,
+11.7 and +6.2 mV in the scratch copy of benches/ota_step.sp. The whole-row front-end copy was not
run on this last version; the column run of CI is its first whole-column run.
