# CDS settling with the OTA on vbn

## Seen
benches/cds.sp now runs the column's own blocks in the CDS window: the sampler, both capacitor sets
and their switches, and the OTA's vcmi with its CDS hold, all on one vbn as the column wires them.
At 1 pF the column is then 0.87, 0.89 and 1.10 mV from its final level at the signal sampling edge
at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c, against the 0.8 mV row. With the bias and sink alone
and the top plates on an ideal source the bench gave 0.17, 0.24 and 0.20 mV. At the bench load of
0.5 pF the error is 0.08, 0.15 and 0.31 mV.

## Cause
The column's 0.8 V fall kicks vbn through the drains of the sink's units, 3.4 mV low at 640 ns at
tt_1v20_27c. vbn recovers with the gate capacitance on it over the gm of the bias diode, and the
OTA's sixteen tail units and its cascode replica about double that capacitance. At the signal edge
(880 ns) vbn is still 0.38 mV low, and the sink current and the source follower's level follow it.
In a scratch copy with the OTA on a bias copy of its own, vbn was 0.05 mV low at that edge and the
error 0.25 mV. The kick of the floating signal top plate onto vcmi when shs closes (+24 mV on vcmi)
does not matter: a copy that kept that top plate on vcmi through the window gave 0.867 mV against
0.866 mV.

## Fix
The sink now takes its units' gate from a bias line of its own (two PMOS units at vbp into two NMOS
unit diodes, with a 12 um x 12 um capacitor), so the column's fall no longer reaches vbn. The bench
then gives 0.053, 0.010 and 0.065 mV at 1 pF (doc/notes/sink-own-bias.md).
