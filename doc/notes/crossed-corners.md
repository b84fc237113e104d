# Block benches at crossed corners

The locked corners pair slow process with low supply and cold, and fast process with high supply and
heat. The specification allows any supply from 1.08 to 1.32 V and any temperature from 0 to 70 C at
slow, typical and fast process, so the short block benches were run once at the crossings of those
ranges, outside CI. Every figure below is a schematic figure.

## Runs

Each figure comes from one `signoff sim` run of one bench at one corner (`-j 1`, ngspice single-threaded).
The runs used a copy of the working tree taken at 20:01 UTC on 20 December 2026, which is commit 7bbebfa
with the uncommitted changes of that moment. In that copy the sink has 13 units on a bias diode of its
own, the DTC has the 5.2 um coarse ramp capacitor and nine fine-ramp units, set B carries the dummy
column switches and the dummy transfer-0 short, the short takes amp_on, and the cds, loop, startup and
ota_step benches carry the column's loads. The sink has changed in the working tree since, so the cds
and front-end figures are those of the 13-unit sink.

The configuration was a scratch one that is not part of the project. It held the corners below and
copies of the rows that these benches feed, from signoff/allset.limits.toml and signoff/allset.toml.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| tt_1v20_27c | tt | 1.20 V | 27 C | typical |
| ss_1v08_0c | ss | 1.08 V | 0 C | wcs |
| ff_1v32_70c | ff | 1.32 V | 70 C | bcs |
| ss_1v32_0c | ss | 1.32 V | 0 C | wcs |
| ss_1v08_70c | ss | 1.08 V | 70 C | wcs |
| ss_1v32_70c | ss | 1.32 V | 70 C | wcs |
| ff_1v08_70c | ff | 1.08 V | 70 C | bcs |
| ff_1v32_0c | ff | 1.32 V | 0 C | bcs |
| ff_1v08_0c | ff | 1.08 V | 0 C | bcs |
| sf_1v20_27c | sf | 1.20 V | 27 C | typical |
| fs_1v20_27c | fs | 1.20 V | 27 C | typical |
| ss_1v08_0c_bcs | ss | 1.08 V | 0 C | bcs |
| ff_1v32_70c_wcs | ff | 1.32 V | 70 C | wcs |

The first three are the locked corners, run on the same copy for reference. The passives follow the
process as in the locked corners, except in the last two rows, which swap them. The strongarm, dtc,
loop, cmfb, startup, cds, phasegen and frontend benches ran at every corner. The calcomp bench was not
run, because cells/calcomp.spice and benches/calcomp.sp were being changed when the copy was taken.
The column and cal benches were not run.

## Results

| Corner | DTC at code 127 | MDAC loop PM | CMFB PM | Start-up | CDS settling, 1 pF | CDS settling, 0.5 pF | Input reset gap | Row-start excursion | Sink-off delay | Transfer-0 error |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 300 ns | 55 deg | 45 deg | 2 us | 0.8 mV | 0.8 mV | 1 ns | 0.1 V | 10 ns | 0.8 mV |
| tt_1v20_27c | 285.4 | 90.8 | 89.1 | 1.28 | 0.174 | 0.008 | 1.80 | 0.0044 | 24.3 | 0.43 |
| ss_1v08_0c | 296.4 | 91.9 | 83.5 | 1.28 | 0.218 | 0.005 | 2.57 | 0.0036 | 25.8 | 0.91 missed |
| ff_1v32_70c | 247.0 | 90.8 | 89.3 | 1.62 | 0.173 | 0.015 | 1.54 | 0.0049 | 24.1 | 0.53 |
| ss_1v32_0c | not measured (329.3) | 90.7 | 88.6 | 1.28 | 0.280 | 0.007 | 1.69 | 0.0050 | 24.0 | 0.53 |
| ss_1v08_70c | 302.7 missed | 91.3 | 86.4 | 0.94 | 0.407 | 0.051 | 2.92 | 0.0036 | 27.0 | 0.66 |
| ss_1v32_70c | not measured (339.1) | 90.9 | 88.7 | 1.28 | 0.491 | 0.015 | 1.99 | 0.0051 | 25.0 | 0.11 |
| ff_1v08_70c | 239.0 | 90.9 | 89.1 | 1.28 | 0.175 | 0.036 | 1.99 | 0.0038 | 25.0 | 2.49 missed |
| ff_1v32_0c | 256.8 | 90.5 | 89.3 | not measured, see below | 0.066 | 0.007 | 1.28 | 0.0050 | 23.2 | 0.52 |
| ff_1v08_0c | 236.5 | 90.7 | 89.0 | run stopped | 0.018 | 0.014 | 1.70 | 0.0037 | 23.9 | 0.010 |
| sf_1v20_27c | 275.0 | 90.8 | 88.7 | 1.62 | 0.182 | 0.024 | 1.79 | 0.0042 | 24.4 | 0.23 |
| fs_1v20_27c | 293.6 | 90.7 | 88.8 | 1.28 | 0.136 | 0.007 | 1.83 | 0.0046 | 24.2 | 0.53 |
| ss_1v08_0c_bcs | 250.5 | 91.7 | 85.4 | 1.28 | 0.253 | 0.008 | 2.57 | 0.0036 | 25.8 | 3.62 missed |
| ff_1v32_70c_wcs | 292.6 | 90.7 | 89.3 | 1.62 | 0.189 | 0.017 | 1.54 | 0.0049 | 24.1 | 0.24 |

Units are those of the limit row. The limits are minima for the two phase margins, the input reset gap
and the sink-off delay, and maxima for the rest. A figure in parentheses was not printed by the bench
and comes from the copies described below. At ff_1v08_0c signoff refused the 0.018 mV settling and the
0.010 mV transfer-0 error as too small for their unit, although both are within their rows. The
start-up run at ff_1v08_0c stopped with "doAnalyses: TRAN: Timestep too small; time = 3.32487e-06,
timestep = 2.5e-21: trouble with node "ibias"".

The StrongARM bench has no row. Its trip point at the upper threshold is 90.0 mV (ss_1v08_70c) to
97.0 mV (ss_1v32_0c) against the 100 mV reference difference, and its decision at 10 mV overdrive
takes 1.46 to 3.05 ns.

## DTC range at slow process and high supply

### Seen
At ss_1v08_70c code 127 ends 302.7 ns after start. At ss_1v32_0c and ss_1v32_70c the bench printed no
figure, because at codes 125 to 127 stop came after start had fallen at 340 ns. A copy of the bench with
a 420 ns cycle gave 329.3 and 339.1 ns there (t0 210.8 and 218.7 ns, 0.933 and 0.948 ns a code).

### Cause
Both ramps start at vdd and trip at a level that follows vdd, so the delay grows with the supply. At
slow process t0 is 190.5 ns at 1.08 V and 210.8 ns at 1.32 V, and 70 C adds 5 to 8 ns. The step from
1.08 to 1.32 V adds 33 ns at code 127, more than twice the 14.6 ns that the re-centred ramp leaves to the
row at tt_1v20_27c.

### Fix, proposed
A ramp that ends at a level that does not scale with vdd would take out the supply term. Shrinking the
coarse ramp instead would move the lock codes up, which the next section shows to be the wrong way.

## Calibration range at 70 C

### Seen
The OTA step bench (benches/ota_step.sp, not in the list above) was run as a check at the corners below.
It gives the time at which the gain of a 0.4 V residue reaches 2 after release. The lock code is read off
the DTC bench's line through code 0 and code 127.

| Corner | DTC t0 | DTC step | Gain 2 reached | OTA tau | Lock code |
|---|---|---|---|---|---|
| tt_1v20_27c | 185.1 ns | 0.790 ns | 247.9 ns | 133.5 ns | 80 |
| ss_1v08_0c | 190.5 ns | 0.833 ns | 262.6 ns | 143.5 ns | 87 |
| ff_1v32_70c | 165.6 ns | 0.642 ns | 254.5 ns | 136.8 ns | beyond 127 |
| ss_1v32_0c | 210.8 ns | 0.933 ns | 236.4 ns | 127.8 ns | 27 |
| ss_1v08_70c | 196.0 ns | 0.840 ns | 343.0 ns | 181.7 ns | beyond 127 |
| ff_1v08_70c | 159.2 ns | 0.629 ns | 271.5 ns | 144.5 ns | beyond 127 |
| ff_1v32_0c | 169.1 ns | 0.690 ns | 199.8 ns | 107.4 ns | 44 |
| sf_1v20_27c | 178.8 ns | 0.758 ns | 256.3 ns | 138.1 ns | 102 |
| fs_1v20_27c | 190.3 ns | 0.814 ns | 240.6 ns | 129.6 ns | 62 |
| ss_1v08_0c_bcs | 163.5 ns | 0.685 ns | 242.9 ns | 132.0 ns | 116 |
| ff_1v32_70c_wcs | 192.9 ns | 0.785 ns | 274.3 ns | 148.1 ns | 104 |

At ss_1v08_70c and ff_1v08_70c calibration would stop at code 127, where a single-pole fit through the
measured crossing puts the interstage gain near 1.92, against 1.985 to 2.015 for the gain rows. At
ff_1v32_70c it would stop near 1.98. At ss_1v08_0c_bcs the lock code is above the 16 to 111 window of
doc/notes/column-lock-code.md. These are block estimates. No column run was made at these corners.

The OTA step bench also showed the settled gain falling with the residue at 1.08 V. A0 at a 0.5 V
residue is 41 % below A0 at 0.1 V at ss_1v08_0c, 55 % at ff_1v08_70c and 67 % at ss_1v08_70c (14 % at
tt_1v20_27c), against the 4 % of the OTA budget. At sf_1v20_27c the bench stopped with "Timestep too
small" in its last case (0.5 V residue), after the figures above.

### Cause
The OTA's tau is set by the triode degeneration device, whose gate is at vdd. At 1.08 V and 70 C its
resistance rises, and tau is 181.7 ns at ss_1v08_70c against 133.5 ns at tt_1v20_27c. The DTC is
starved from vbn and gets faster at low supply, so the two move apart. At ss_1v08_70c a gain of 2 needs
343 ns, later than the end of the 320 ns amplify phase, so no DTC code can reach it.

### Fix, proposed
Bias the degeneration gate from a constant-gm loop through a replica of the degeneration device
instead of vdd, so that its resistance holds over supply and temperature. Then starve the DTC from the
same replica. Check the change with benches/ota_step.sp at ss_1v08_70c and ff_1v08_70c first, where a
gain of 2 must come well inside the DTC's range.

## Transfer-0 error at 1.08 V

### Seen
The front-end row is missed at ff_1v08_70c (2.49 mV) and ss_1v08_0c_bcs (3.62 mV), and by 0.11 mV at the
locked ss_1v08_0c. At ss_1v08_0c with the cap corner alone set to bcs it is 1.57 mV, so the capacitor
corner adds about 0.7 mV and the resistor corner about 2 mV. The full-scale row's transfer gain is the
lower one in all three misses, and the higher one at tt_1v20_27c.

### Cause
Not found. The only resistor in this bench is the vcmi hold's. A copy of the bench that probes vcmi
showed it 16.1 mV below its transfer-0 level in the CDS window at ss_1v08_0c and 2.8 mV above it at
ss_1v08_0c_bcs, so the error does not follow that step. At ff_1v08_70c the transfer-0 gain at the bench's
code 64 is 0.890, so the outputs are far from settled at the edge. Two candidates remain. The transfer-0
short is a transmission gate near mid-rail at 1.08 V, and only in the full-scale row do its plates start
0.75 V apart. The OTA's A0 also falls steeply with the residue at 1.08 V (previous section).

### Fix, proposed
Run the front-end bench at ss_1v08_0c_bcs in a copy with the transfer-0 short doubled in width, and
in another with the hold current taken from a bias mirror instead of the high-resistance resistor. The
one that removes the 2 mV points at the fix.

## Start-up at ff_1v32_0c

### Seen
The output common mode at the DTC edge enters the 25 mV window at 1.62 us and leaves it again at
3.32 us, so the bench printed no figure. A 10 us copy of the bench settled at 28.4 to 29.1 mV above
vcm from 6 us on, with v(cmfb) 11.5 to 11.9 mV above vbp. At ff_1v32_70c
doc/notes/startup-bench-column-loads.md gives +20 mV.

### Cause
The bench sees a static offset of the switched-capacitor CMFB, not a start-up fault. The three load
units on cmfb must sit about 11.8 mV above vbp to balance the eight tails at this corner. The other
17 mV, between the level at the edge and the refresh reference, was not split further.

### Fix, proposed
Charge the refresh capacitors' bottom plates to the gate voltage of a replica half circuit (a tail unit
at the tails' drain voltage into the load mix) instead of vbp, so that the reference follows the tails
at every corner.
