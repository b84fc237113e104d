# Sink: column settling at 1 pF

## Seen
The `cds` bench at tt_1v20_27c, with a full-scale pixel (0.8 V CDS), a sink of 8 units (1.6 uA)
and the signal sampled 480 ns after the transfer gate, left the column 11.9 mV (3.8 LSB) short of
its final level at 1 pF. At the bench's 0.5 pF it was within 0.003 mV.

## Cause
After the transfer gate the source follower turns off and the sink alone discharges the column and
the sampling half by 0.8 V. At 1.1 pF and 1.6 uA that takes 0.55 us, longer than the window.

## Fix
The sink has 13 units (2.6 uA), which slews 1.1 pF by 0.8 V in 0.34 us. The `cds` bench then shows
0.17, 0.24 and 0.20 mV at 1 pF at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. The sink is on for
0.9 us of every 3.62 us row, so the extra 1 uA costs about 0.3 uW.
