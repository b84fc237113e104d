# OTA step on the column's own loads

## Seen
benches/ota_step.sp now runs the column's blocks: set A samples x through the sampler's
calibration switches, set B tracks through its own switches, and the two StrongARMs and the
column's wire loads sit on the outputs. A gain of 2 at a 0.4 V residue is reached 242.6, 257.2 and
248.9 ns after release at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c (tau 130.5, 140.4 and
133.7 ns), against 201.6, 218.4 and 204.2 ns with generic switches and 20 fF a side. The tt figure
is within 2 ns of the DTC delay at the column's lock code (about 241 ns at code 115).

At ss_1v08_0c the two 0.4 V residues no longer agree. With d = +1 the gain 190 ns after release
is 1.784, with d = 0 it is 1.769 (t_gain2 253.7 and 257.2 ns). The generic bench gave 1.8995 and
1.8994. At tt_1v20_27c and ff_1v32_70c the two cases agree within 0.0005.

## Cause
The slower step is the load that the column puts on the outputs: the StrongARM input pairs, the
wiring and the switch junctions.

At ss_1v08_0c the output reset (4u/8u at mid-rail) does not clear the outputs before release. At
1719 ns they still differ by 6.3 mV with d = 0 and by 10.7 mV with d = +1. The OTA drives its
input step into the short, and the tracking set's bottom plates come from the DAC levels of the
same decision. For d = +1 both halves of a side sit on the same reference, so they dump a
differential charge into the shorted outputs, which d = 0 does not.

## Fix
Open. The cells are unchanged. The column run's gain at quarter and full scale (d = 0 and
d = +1 or -1) at ss_1v08_0c must show whether this costs the gain rows.
