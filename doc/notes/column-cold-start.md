# Column bench: operating point and cold start

## Seen
The column bench's operating point failed (gmin and source stepping both failed, then every node was
NaN). Started from zero with `uic` instead, the bench ran, but in the first calibration trial the DTC
delay at code 64 grew from 125 ns to 214 ns over about 2 us, so the early decisions were taken at the
wrong point of the settling.

## Cause
The switched-capacitor nodes (floating top plates, storage capacitors) have no DC path, so there is no
operating point to find. From a cold start the DTC's local bias filter (about 1 MOhm and 0.8 pF) and the
CMFB need a few microseconds and running clocks to settle.

## Fix
The column and calibration benches start from zero (`tran ... uic`), and the row timing generator runs
twelve idle cycles (4.08 us, d = 0 forced, no calibration) before the first trial, so the CMFB refreshes
and the bias filter settles before the loop filter takes its first decision.
