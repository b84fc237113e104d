# Sink: a filtered bias of its own

## Seen
The sink's units hang on the shared vbn, and their drain swings by most of a volt when the sink
switches. In benches/frontend.sp at tt_1v20_27c vbn fell by 13 mV when the sink turned off, 15 ns
before transfer 0, and was still 11 mV low when transfer 0 started, which moves the OTA's tail current
in the one amplify phase that calibration never sees.

## Tried
The units were put behind the DTC's kind of filter (a 0.15/10 um triode NMOS from vbn and a PMOS gate
capacitor). vbn then moved by -0.14 mV at the start of transfer 0. But the sink current now recovers
slowly from the column's own swing, so the column is still moving at the signal sampling edge:
benches/cds.sp gave 0.78 to 1.03 mV of settling error against the 0.8 mV row (0.17 to 0.24 mV before)
with a 1 pF filter capacitor, and 0.53 to 1.01 mV with 4 pF.

## Status
The sink is back on vbn, because a met row must not be given up for this repair. The kick on vbn at
transfer 0 stays open; a sink whose units see no drain swing (a cascode, or current steered rather than
switched) or a filtered bias for the OTA tails instead are the next things to try.

## Later
In the CI run of 17dd305, where the column converts, the darkest row (CDS 25 mV) reads one code low at
tt_1v20_27c (1.47 LSB off) while the other fifteen are within 0.65 LSB; the front-end bench's
transfer-0 error there is 3.0 mV, about one LSB, with vbn 4.9 mV low at the start of transfer 0.
