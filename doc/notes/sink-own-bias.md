# Sink: a bias line of its own

## Seen
The sink's 13 units hung on the shared vbn, which also biases the OTA tails, the CMFB, the calcomp
and the DTC's filtered copy. Two edges of the column reached vbn through the units' drains:

- The turn-off at the end of the hold, about 5 ns after the first clk of the row, when the units'
  drains fall from the column level to 0 V. In benches/frontend.sp at tt_1v20_27c vbn was 4.9 mV
  low at the start of transfer 0, the OTA's weak-inversion tails were low in the one amplify phase
  that calibration never sees, and the transfer-0 error was 3.03 mV. In the column run of 17dd305
  the darkest row (CDS 25 mV) read one code low, 1.47 LSB off.
- The column's 0.8 V fall after the transfer gate. With the cds bench on the real cells, vbn fell
  3.4 mV and was still 0.38 mV low at the signal sampling edge, so the column missed the settling row
  at 1 pF (doc/notes/cds-settling-shared-vbn.md).

## Tried
1. The units behind an RC filter from vbn (a 0.15/10 um triode NMOS and a PMOS gate capacitor), as
   the DTC has. The kick at transfer 0 fell to -0.14 mV, but the units then recovered slowly from the
   column's own swing, and benches/cds.sp gave 0.78 to 1.03 mV at 1 pF against the 0.8 mV row.
2. The unit gates on vbn through a minimum NMOS switch that opens when en falls, with the column
   switch's turn-off delayed by 1 to 3 ns. vbn moved by +0.2 to +0.3 mV at the start of transfer 0.
   A review of this version found that the gates stay on vbn in the CDS window, so the column's fall
   still kicks vbn (0.91 to 1.14 mV on the real-cell cds bench), and that the charge of a bright
   row's slew still reaches the DTC's filtered bias (about 2.6 ns of transfer-0 delay between a dark
   and a bright row). Its front-end figures (0.74 and 2.38 mV at tt_1v20_27c for two delays) scatter
   by more than 1 mV from run to run and do not separate the two delays. A first version, whose delay
   node had only the next gate on it, stopped the column run at 10.7 ns with "Timestep too small".
3. The units on a one-unit diode of their own (200 nA). The cds rows were met (0.17 to 0.22 mV at
   1 pF), but a review measured twice the column noise that the CDS keeps (0.44 against 0.20 mV rms
   at tt_1v20_27c), because the 13 units copy the diode's noise unfiltered, and a 12 % spread of the
   sink current over 40 mismatch samples at ss_1v08_0c, where 1 pF tolerates only 12 % less current.
   A 12 um x 12 um capacitor on that line alone slowed it, and the cds error at 1 pF rose to 0.68 to
   0.74 mV.

## Fix
The units take their gate from a bias line of their own: two PMOS units at vbp feed two NMOS unit
diodes (400 nA), with a 12 um x 12 um cap_cmim on the line, and the sink has 16 units (3.2 uA). Neither
edge reaches vbn. The review's small deck gives 0.37 and 0.41 mV rms of column noise at tt_1v20_27c and
ff_1v32_70c, and a sink that still slews 1 pF in the window with 28 % less current at ss_1v08_0c. The
line costs 0.48 uW and the four more units about 0.2 uW at 1.2 V.

| Figure (schematic, cds bench on the real cells) | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| settling error at 1 pF, sink on vbn | 0.87 mV | 0.89 mV | 1.10 mV |
| settling error at 1 pF, sink on its own line | 0.053 mV | 0.010 mV | 0.065 mV |
| settling error at 0.5 pF, sink on its own line | 0.010 mV | 0.007 mV | 0.018 mV |

The column noise term is not yet in the plan's noise budget; it belongs to the model's SNDR estimate.
vbn still moves by about +0.5 mV between the CDS window and the start of transfer 0 at tt and ff; a
review traced it to the OTA's own tail nodes stepping at the input reset, not to the sink.
