# vcmi drift between the CDS edges, and the stepped-row bench

## Seen
A new bench, `benches/column_steps.sp`, holds the DTC at the lock code of its corner and converts, at
reltol 1e-4 with steps of at most 1 ns and a 1 pF column, the brightest row (CDS 775 mV at the pixel)
and then eleven dark rows that follow rows, their pixel CDS stepped from 22.0 to 26.0 mV by 0.4 mV.
On the cells of 8f2f224 (scratch runs of that bench) it gave:

| Corner, held code | largest error | dark-end transition | vcmi step at the edges |
|---|---|---|---|
| tt_1v20_27c, 58 | 1.50 LSB | 8 to 9 at 7.95 LSB, 1.05 LSB early | 0.15 to 0.71 mV |
| ff_1v32_70c, 74 | 2.09 LSB | 9 to 10 at 8.55 LSB, 1.45 LSB early | 0.39 to 0.72 mV |

The vcmi step is vcmi at the signal sampling edge minus vcmi at the reset sampling edge of the same
row. Both sides' whole top plates sample vcmi, so a step adds about twice its size to the CDS that
transfer 0 sees.

## Cause
The hold diodes took their current from PMOS units whose line diode was fed by a bias unit on vbn,
and the replica load hung on vbp. Across the window vbn rose by 0.1 to 0.2 mV and vbp fell by 0.3 to
0.5 mV (scratch copies of the front-end bench), and the line settled from the units' turn-on; the hold
current followed, and so did vcmi. With an ideal 1.6 uA source in place of the units, the front-end
copy at tt_1v20_27c gave no step (-0.03 mV) and an offset of x of -0.04 mV, against -1.09 mV with the
units; twelve units instead of eight (hold level near the replica's) gave -1.20 mV, so the level
alone did not make that offset.

## Fix, tried and not taken
In the window the line's bias unit and the replica load took their gates from vbn and vbp as they
were when the window opened: a minimum NMOS switch on holdb sampled vbn onto 100 fF of MIM, and a
minimum PMOS switch on hold sampled vbp onto another 100 fF, so the hold current no longer drifted in
the window; the eight units and twelve diodes stayed, and so did the power. In the scratch runs below
it held. The clean-clone CI run of 54a522e, whose netlist lists the same devices in another order,
stopped with 'timestep too small' at the end of the CDS window, where the sample switches close, in
two benches: column_steps at tt_1v20_27c (33.9 us, the ninth row) and frontend at ss_1v08_0c (6.2 us);
ngspice named node vcm. That run's column_steps at ff_1v32_70c read 1.60 LSB (1.73 in the scratch run)
and its frontend 0.024 mV at tt_1v20_27c and 0.023 mV at ff_1v32_70c. The OTA went back to the cells of
8f2f224, so the hold still follows vbn and vbp, and the rows stay as measured above.

## Attempts, stepped-row bench (scratch runs)
| Cells | tt_1v20_27c | ff_1v32_70c | vcmi step, tt / ff |
|---|---|---|---|
| 8f2f224 | 1.50 LSB | 2.09 LSB | up to 0.71 / 0.72 mV |
| 1. vbn sampled for the line | 1.22 LSB | 1.76 LSB | up to 0.37 / 0.37 mV |
| 2. and vbp sampled for the replica load | 1.20 LSB | 1.73 LSB | up to 0.26 / 0.24 mV |
| 3. and twelve units on twelve diodes (2.4 uA) | 1.21 LSB | 1.31 LSB | up to 0.17 / 0.09 mV |
| 4. eight units on eight diodes, hold at the replica's level | 1.23 LSB | 1.33 LSB | up to 0.17 / 0.07 mV |

The second was the one put to CI. The third draws 0.8 uA more in the window. The fourth draws the same
as the second and met the ff row, but at ss_1v08_0c it lowered transfer 0's gain: the stepped-row bench at
code 64 read 1.94 LSB (1.52 on the cells of 8f2f224) and the column run (reltol 3e-4) 2.00 LSB, its
brightest row 237.50 LSB reading 235, where that row had held at 1.38 LSB; the front-end copy gave
an offset of x of +3.0 mV there. Calibration at reltol 1e-4 with the fourth settled at 58, then 57,
at tt_1v20_27c and visited 76 to 74 at ff_1v32_70c, ending at 74.
Two more were tried against the DTC's memory and not taken: the DTC's filter resistor opened in the
window, so its bias would keep the level of running cycles. With the DTC's PMOS gate capacitor the
floating bias rose by 22 mV in the window at ff_1v32_70c (gate leakage of 10 um x 10 um of thin
oxide, about 30 nA at 70 C); with a thick-oxide capacitor the DTC's delay at the held code moved
so far that the conversion at ff_1v32_70c saturated, and the lock code of that DTC was not found.

## What is still open
The vcmi step and the offset of x it makes stay in the cells as they are. Even with the sampled hold
bias the dark-end transitions came early (8 to 9 at 8.30 LSB at tt_1v20_27c, at 7.70 LSB at
ff_1v32_70c) and the bright end read at or below its code, so the conversion's gain is about 0.3 to
0.4 % low besides: transfer 0 settles less than the residue cycles that calibration measures. Two parts were seen in scratch runs with the fourth cells:
transfer 0's DTC ramp ends 1.7 ns (tt_1v20_27c) and 1.4 to 1.8 ns (ff_1v32_70c) before those of the
next cycles, since the DTC's filtered bias sits 0.3 to 0.45 mV higher after the window's rest (about
0.25 % of gain), and vbn is 2.6 to 2.8 mV lower at the start of transfer 0 than at the start of
cycle 1, so the OTA's tails run weaker there. The hold level trades the corners: at the replica's
level the vcmi step falls and ff meets its row, but ss loses transfer-0 gain.
