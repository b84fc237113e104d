# CDS window: vcmi droop between the two sampling edges

## Seen
Set A's CDS top plates sample on vcmi, the OTA's input common-mode replica (200 nA, 220 fF). In
benches/frontend.sp at tt_1v20_27c with a 1 pF column, vcmi fell by 17.5 mV between the reset and the
signal sampling edges for a dark pixel and by 50.3 mV for a full-scale one. A top-plate reference error
reaches x about 2.8 times over, so this is tens of LSB.

## Cause
The replica has about 2 uS of conductance on 0.5 pF, a time constant near 250 ns. Every kick in the
window (the top plates joining vcmi, the signal bottom plate stepping onto the column, the column's
slew through the signal half) is still decaying at the signal edge.

## Fix
Twelve more replica diodes join vcmi for the CDS window (hold = cds) and take their current through a
kit resistor from vcm, so no bias line is kicked. vcmi then has 27 to 51 uS of restoring conductance.
In the frontend bench at tt_1v20_27c the change of vcmi between the edges fell to -0.58 mV (dark row,
the first after the idle start) and -0.11 mV (full-scale row). The window costs about 0.34 uW at tt,
counted at vcm.

## Open, then mended
Two versions were reviewed by simulation before this one. Four replica loads switched on vbp kicked vbp
and missed the hold by 2 to 80 times. This version held within 0.05 mV at every corner in the second
review's bench, but the resistor current did not follow the twelve diodes across corners: vcmi sat
-60 mV (ss_1v08_0c) and +83 mV (ff_1v32_70c) from its level outside the window, which moved the
transfer-0 gain. The hold diodes now take their current from PMOS units on a line of their own whose
diode carries a copy of the bias current (doc/notes/transfer0-gain.md).

## Floating nodes with the hold off
With the switches at vcmi and at the foot of the twelve diodes, the nodes between them floated while
the hold was off, and the cmfb bench's operating point failed at ss_1v08_0c (gmin and source stepping
both failed), so the bench printed no phase margin. The second switch now sits between vcmi and the
diodes' drain, and the open diodes pull that node to vss. The cmfb bench then gives 92.6, 92.7 and
93.1 degrees at ss_1v08_0c, tt_1v20_27c and ff_1v32_70c.
