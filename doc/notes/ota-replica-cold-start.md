# OTA bias replicas: nodes above the supply at a cold start

## Seen
The column benches start from zero with the supply already up (`uic`). In the startup deck run that
way at ss_1v08_0c, the middle node of the vcasn replica (xota.cx) reached 3.83 V at 0.59 us and the
middle node of the vcmi replica (xota.rs) 3.62 V at 2.4 ns, on a 1.08 V supply. In the whole column
the same node reached 4.2 V in the first 400 ns. No physical circuit does this, and such an iterate
is where Newton leaves the rails and a run can stop.

## Cause
Both bottom devices were 0.5 um wide and very long (xcasn_bot 75 um, xrep_tail 18 um), about 0.3 pF
and 0.07 pF of gate over a middle node that has only junction capacitance. While the gate charges
from zero, the channel charge of these devices drives the middle node far beyond the rails.

## Fix
The same W/L with a fifth to a third of the gate area: xcasn_bot 0.15/18 um and xrep_tail 0.15/4 um,
with the lengths trimmed so the settled levels stay where they were (cx 0.263 V against 0.264 V,
vcasn 0.633 V against 0.634 V, vcmi 0.475 V against 0.470 V at ss_1v08_0c). In the same cold-start
run cx now peaks at 0.48 V and rs at 0.31 V. The startup row moved from 1.72 us to 1.44 us in that
run and stays at 1.77 us at tt_1v20_27c with the bench's supply ramp.
