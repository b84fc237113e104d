# Transfer 0 below half the residue gain at fast process

## Seen
The column run at ff_1v32_70c printed 1.35 LSB (CI run of eca46c8, reltol 3e-4), within the 1.5 LSB
of its row. A held-code run of the same sixteen rows at code 74, reltol 1e-4 and 1 ns steps, was
reported with +2.13 LSB for the darkest row and -1.91 LSB for the brightest, the errors falling
nearly linearly across the range (a gain error of the whole conversion), and with reltol 3e-4
moving the darkest row by about 0.8 LSB; that run was not repeated here.

A new end-row bench (`benches/column_ends.sp`: calibration from code 64, then the darkest and the
brightest row, reltol 1e-4, 1 ns steps) gave 1.44 LSB on the cells of eca46c8 at ff_1v32_70c (lock at
code 74, +1.23 and -1.44 LSB; scratch run with four trials after lock).

A scratch copy of the front-end bench that holds a code and runs transfer 0 and the first residue
cycle of three rows gave the transfer-0 gain g0 (fitted over the dark and the full-scale row) and the
cycle-1 gain g1:

| Corner, held code | g0 | g1 / 2 | g0 / (g1 / 2) |
|---|---|---|---|
| tt_1v20_27c, 56 | 0.9932 | 0.9956 | 0.9977 |
| ss_1v08_0c, 64 | 0.9983 | 0.9995 | 0.9987 |
| ff_1v32_70c, 74 | 0.9848 | 0.9962 | 0.9886 |

A ratio of 0.9886 is a code error of about 1.4 LSB at either end of the range.

## Cause
Transfer 0 amplified at another OTA input common mode than the residue cycles. Set A's CDS top plates
sample on vcmi in the CDS window, where twelve more replica diodes hold it, fed through a poly
resistor from vcm. The resistor's current follows neither the supply (vcm - vcmi is 0.14 V at
1.08 V and 0.33 V at 1.32 V) nor the process, so the hold level sat -60 mV (ss_1v08_0c) to +83 mV
(ff_1v32_70c) from vcmi's level outside the window (DC, OTA and bias cells alone). In the front-end
copy at ff_1v32_70c the hold was 45 mV above vcmi in the cycles, and the input common mode 50 ns
into transfer 0 was 54 mV above that of cycle 1. A higher input common mode leaves the input pair
less drain-source voltage and slows it, so transfer 0 settled less than the residue cycles that
calibration measures.

Two checks in scratch copies at ff_1v32_70c: a hold fed by an ideal current source of twelve times
the replica's current raised the ratio to 0.996 to 0.998 (two rows); a DTC bias held by an ideal
source (no memory) moved the transfer-0 ramp's end onto the later cycles' and changed the ratio by
about 0.2 to 0.3 %, which is the DTC's memory: after the CDS window's 0.9 us rest the filtered bias
sits 0.4 to 0.6 mV above its level in running cycles, and transfer 0's ramp ends 1.3 to 2.1 ns early.

## Fix
The hold diodes take their current from PMOS units on a line of their own in the OTA cell: one bias
unit on vbn, cascoded by a small device on vcasn, feeds the line's PMOS diode, and copies of that
diode feed the twelve hold diodes through the hold switch. The current follows the bias's 200 nA at
every corner, so the hold level follows the replica's. The line's devices are small (0.5 um x 1 um),
so the line recovers from the units' switching in tens of nanoseconds and vcmi does not move between
the two sampling edges. The OTA's vcm port went with the resistor.

The number of units sets the hold level against the replica's quiet level. vcmi runs below that
level in the cycles (the output common mode, high after each reset, settles through Cf and drags the
tracking set's top plates), and the DTC's first ramp after the window still ends early. The front-end
copy gave, for each number of units (hold level from DC runs of the OTA and bias cells at the four
crossings of 1.08 and 1.32 V with 0 and 70 C at each process):

| Units | hold against quiet level | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|
| 12 | -6 to +11 mV | 0.9984 | 0.9939 | 0.9981 |
| 10 | -21 to -9 mV | 0.9996 | 0.9961 | 0.9998 |
| 9 | | 1.0001 | 0.9967 | 0.9998 |
| 8 | -39 to -31 mV | 1.0001 | 0.9978 | 1.0002 |
| 7 | -52 to -42 mV | 0.9995 | 0.9980 | 1.0007 |

Eight units are taken: the worst ratio is 0.9978 at ss_1v08_0c, about 0.3 LSB at either end. The
units draw about 1.6 uA from vdd in the CDS window, where the resistor drew 2.4 uA from vcm, and
the line 200 nA from vdd at all times.

## Result
CI run of 9a2f99f (eight units): the end-row bench gives 0.95 LSB at ff_1v32_70c (lock at code 76;
the darkest row, 7.55 LSB, reads 8, the brightest -0.19 LSB), where the cells with the resistor-fed
hold gave 1.44 LSB. The column runs at reltol 3e-4 give 1.25, 1.38 and 0.96 LSB at tt, ss and ff
(1.004, 0.97 and 1.35 before). Their rows no longer fall across the range; they carry a mean error
near +0.4 LSB and scatter by up to 0.8 LSB of numerical error at that tolerance. The front-end bench,
which holds code 64 and divides the full-scale row by the dark row's gain, gives 2.05, 3.65 and
1.56 mV (1.12, 3.08 and 0.074 mV before): with the hold under vcmi's quiet level x carries an offset
(-0.7 mV at ff in the front-end copy), which that figure counts in full. vbn at the start of
transfer 0 is 0.70, 0.20 and 0.76 mV from its quiet level (0.56, 0.06 and 0.50 mV before).
With nine units the front-end bench gave 1.81, 2.32 and 0.88 mV (scratch runs), with ten 0.97, 4.13
and 0.67 mV, so none of eight, nine and ten units both keeps that row at ff and the ss column within
its 1.5 LSB (ten units: 1.56 LSB at ss).

## Tolerance of the end-row bench
`benches/column_ends.sp` runs at reltol 1e-4 with steps of at most 1 ns. On the cells with ten hold
units at ff_1v32_70c (scratch runs, four variants of the deck):

| reltol, largest step | lock code | darkest row | brightest row |
|---|---|---|---|
| 1e-4, 1 ns (the bench) | 76 | +0.04 LSB | -0.32 LSB |
| 1e-4, 0.5 ns | 76 | +0.04 LSB | -0.31 LSB |
| 3e-5, 1 ns | 74 | +1.04 LSB | -0.67 LSB |
| 1e-4, 2 ns | 74 | +1.04 LSB | -0.67 LSB |

At one lock code the rows agree within 0.002 LSB whatever the tolerance, so the conversion has
converged; the calibration's lock code moved between 74 and 76, where r(+) - r(-) lies within the
simulator's error of zero, and the darkest row (7.46 LSB) changes code with
it. A bench that calibrates carries that uncertainty of one lock code either way.

## Steps on the way
1. The resistor from vdd instead of vcm (0.5 um x 100 um of rhigh): the hold still sat -42 to +67 mV
   off (DC at the twelve crossings), because the replica's level moves by 150 mV over process and the
   hold diodes' level rises steeply with their current.
2. The line's bias unit without its cascode: the unit's drain sat 0.4 V above the bias diode's, and
   DIBL gave 39 % more current, +30 mV of hold level at tt_1v20_27c.
3. Line devices of the replica load's size (2 um x 2 um): the twelve gates gave the line a time
   constant near 150 ns, so the units' switching kick was still decaying at the sampling edges and
   vcmi moved between them: an offset of x of 4.5 mV at tt_1v20_27c and 18 mV at ss_1v08_0c in the
   front-end copy.
4. Ten units: the column run (reltol 3e-4) gave 1.17, 1.56 and 1.00 LSB at tt, ss and ff, the ss
   rows falling from +1.6 LSB at the dark end to -0.9 LSB at the bright end; the end-row bench gave
   0.32 LSB at ff_1v32_70c.
5. A DTC filter capacitor four times larger with a quarter of the resistance, against the DTC's
   memory: the supply's start coupled into vbn through it, and the DTC's delay was still drifting by
   13 ns over the front-end copy's first 9 us at ff_1v32_70c.
6. The DTC's starving devices on a diode line of their own (two units of the bias PMOS into two NMOS
   diode units, 400 nA, 0.48 uW), against the DTC's memory: with ten hold units the front-end copy
   gave ratios of 1.0007, 0.9993 and 1.0020 (tt, ss, ff), but the DTC then followed vbp, and in the
   calibration-range bench at ss 1.08 V 0 C the first trial's DTC edges moved by up to 21 ns, one
   was lost, and code 111 read -616 mV; the DTC bench gave 294 ns at code 127 at ff_1v32_70c. Not
   taken.

## What is still open
The DTC's memory is not mended: transfer 0's ramp still ends 1.3 to 2.1 ns before those of the later
cycles, worth about 0.2 to 0.3 % of transfer-0 gain; the hold level takes up part of it.

## Later
The end-row bench is gone: `benches/column_steps.sp` holds the lock code and converts rows that follow
rows, and on the cells above it read 1.50 LSB at tt_1v20_27c and 2.09 LSB at ff_1v32_70c (scratch
runs), because the hold current followed vbn and vbp across the window and gave x an offset
(doc/notes/vcmi-hold-drift.md).
