# Bias mirror drain voltage

## Seen
In the first bias cell the unit NMOS mirror fed the PMOS diode directly. An operating point at tt_1v20_27c showed a PMOS unit at vbp sourcing 280 nA instead of 200 nA.

## Cause
The unit NMOS (w=1u l=2u) runs at gm/Id near 23 at 200 nA and has an output resistance of only about 6.5 MOhm. The mirror drain sat at vbp (0.8 V) while the diode drain sat at vbn (0.24 V), so DIBL added about 40 % to the copied current.

## Fix
The diode and the mirror are now each stacked under a unit NMOS cascode whose gate is the diode stack top (ibias). The mirror drain then sits within 10 mV of vbn. A PMOS unit at vbp sources 200 to 206 nA at all three corners.

Note that every other block that hangs unit NMOS devices on vbn sees the same DIBL. A unit at 0.1 V drain carries about 175 nA, and one at 0.5 V about 235 nA.
