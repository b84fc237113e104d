# Column power at the supplies that deliver it

## Seen
The power row read 10.24 uW at tt_1v20_27c in the CI run of c1aa7cc, within the 11 uW limit. With
every current counted at the supply that delivers it, the same cells draw 12.38 uW (scratch run of
the column on the cells of ef6a646, window of the trial before the ramp, 16 rows and the ramp's
trial): 9.21 uW from the 1.2 V supply and the references and 3.17 uW from the 3.3 V pixel supply.

## Cause
The column post-processor counted the pixel supply's current, which is the sink's, at vdd, and its
window held one trial for sixteen rows where operation has two. The sink's 3.2 uA flows for the
CDS window of every row, from the 3.3 V supply through the pixel's source follower.

## Fix of the figure
`scripts/column_post.py` counts the pixel supply at 3.3 V and opens the power window one trial before
the first row, so that it holds 16 rows and two trials. It prints the total as power_uw, the share of
the 1.2 V supply and the references as power_1v2_uw and the pixel supply's share as
sink_power_3v3_uw.

## Where the power goes
A copy of the column with a 0 V source in each block's supply gave, at tt_1v20_27c over the same
window (cells of ef6a646, 8.53 uW in the blocks):

| Block | Power |
|---|---|
| OTA with its replicas | 4.05 uW |
| Phase generator with its switch loads | 1.24 uW |
| DTC | 1.00 uW |
| Sub-ADC StrongARMs | 0.77 uW |
| Sink bias line | 0.50 uW |
| MDAC switches and decoder | 0.35 uW |
| Cal comparator | 0.32 uW |
| Bias cell | 0.25 uW |
| CMFB and sampler | 0.05 uW |

The bench's 200 nA bias current adds 0.24 uW at vdd, the references 0.44 uW (the vcmi hold's 2.4 uA
from vcm in the CDS window) and the pixel supply 3.17 uW.

## Attempts
1. Sink of 13 units (2.6 uA) and the vcasn and vcasp replicas at 100 nA, worth about 0.83 uW by
   hand. On review the 13-unit sink settled a 1 pF column within 0.8 mV only down to 14 % less
   current at ss_1v08_0c, against a one-sigma spread of about 11 % from the sink's line and the bias
   mirror, and the halved vcasn replica drove its internal node to 3.69 V at a cold start at
   ss_1v08_0c (1.14 V with 200 nA). Not taken.
2. Seven tail units a side in the OTA instead of eight, worth 0.45 uW. The OTA step bench gave a
   gain difference of 0.74 % between a 0.1 V and a 0.4 V residue 190 ns after release at tt and
   1.2 % at ss_1v08_0c (0.54 % and 1.0 % with eight), and a gain of 2 about 13 ns later, which the
   calibration range cannot take. Not taken.
3. Sink of 15 units (3.0 uA, about 25 % of current to spare at ss) and the vcasp replica at 100 nA,
   worth about 0.32 uW. With the vcasp replica halved the cmfb bench's operating point no longer
   converged at tt_1v20_27c and ss_1v08_0c, so only the sink change was taken, worth about 0.2 uW.
   The column then draws 12.08 uW at tt_1v20_27c (9.10 uW from the 1.2 V supply and the references,
   2.98 uW from the pixel supply; scratch run of the committed cells).

No single block can give the 1.4 uW that the row needs without costing a row that holds now. The
candidates left are the phase generator's switch loads, the sink bias line and the DTC's fine ramp,
whose code capacitors are charged to vdd and discharged to vss in every cycle.

## Later
The vcmi hold now takes its current from PMOS units on a line of its own (doc/notes/transfer0-gain.md):
about 1.6 uA from vdd in the CDS window where the resistor drew 2.4 uA from vcm, and 200 nA from vdd
at all times for the line. The CI run of 9a2f99f gave 12.33 uW at tt_1v20_27c (9.36 uW from the 1.2 V
supply and the references, 2.97 uW from the pixel supply).
