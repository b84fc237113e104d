# OTA open-loop gain and closed-loop time constant

## Seen
The first cut of the OTA (a degenerated NMOS pair with plain PMOS unit loads) gave an OTA gain of 28.1 to 28.5 dB and an MDAC loop gain of 13 to 15.4 dB in the loop bench across the three corners. The settled interstage gain was then only about 2.04, so calibration had to sample near 4 tau, at the end of the DTC range, where a small loss of A0 leaves no code that gives a gain of 2.

## Cause
The sg13_lv devices have an intrinsic gain (gm times ro) of only 20 to 45 at these currents, at any length from 0.5 um to 8 um. A single gain stage without cascodes cannot reach A0 beta of 20 with a feedback factor near 0.24.

## Fix
The OTA is now telescopic. The degenerated input pair (w=2u l=1u, triode degeneration w=0.5u l=11u, eight tail units per side) is cascoded by NMOS devices at vcasn, and the seven PMOS load units per side are cascoded by PMOS devices at vcasp. Both cascode gates come from self-cascode replicas inside the cell, each fed by one unit device (a PMOS unit at vbp for vcasn, an NMOS unit at vbn for vcasp), so the cascode headroom tracks process and temperature. The bias cell is unchanged.

| Corner | A0 (dB) | Loop gain (dB) | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| tt_1v20_27c | 51.8 | 39.0 | 1.52 | 90.6 |
| ss_1v08_0c | 51.9 | 39.3 | 1.48 | 90.8 |
| ff_1v32_70c | 50.8 | 36.1 | 1.48 | 90.7 |

A0 beta is 63 to 92, so the settled interstage gain is 2.36 to 2.37 and the gain reaches 2 at 1.83 to 1.87 tau. The degeneration is sized for a lock point near 190 ns after release at typical, which gives tau near 104 ns rather than 90 ns. The OTA draws 3.52 uA (4.23 uW) at tt_1v20_27c, of which 0.6 uA feeds the three replicas. The SC CMFB draws no static current.

## Output swing
The NMOS cascode sets the low end of the output. At ss_1v08_0c the input drains sit near 0.25 V, so the cascode leaves saturation below about 0.35 V, which is 0.19 V under vcm. The gain therefore holds to about 0.2 V a side at ss_1v08_0c but not to 0.25 V. The chord gain (vod/vid) drops by 10 % at 0.4 V differential residue and by 46 % at 0.5 V at ss_1v08_0c (31 % and 33 % at the other two corners at 0.5 V). Because A0 beta is large, the settled interstage gain moves by only 0.002 at 0.4 V residue and by 0.022 at 0.5 V.
