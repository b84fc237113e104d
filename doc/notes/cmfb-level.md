# CMFB output common-mode offset

## Seen
The first startup run at tt_1v20_27c, with seven tail and seven load units per side, settled the output common mode 24 mV above vcm. The settle_us figure then read 4.9 us, because the settled level kept crossing the 25 mV edge.

## Cause
The SC CMFB holds the sense capacitors at vcm - vbp, so the output common mode is off by the gate voltage that the loads actually need minus vbp. The tail units run at a drain voltage near 0.1 V and carry about 175 nA each. The PMOS units at vbp carry 200 nA, so the three CMFB units per side had to pull back by about 40 %, which is 25 mV on their gate.

## Fix
The tail now has eight units per side against seven load units, so the PMOS and NMOS currents match within a few percent at vbp. The settled common mode is then 3 mV above vcm at tt_1v20_27c, and settle_us is 1.40 us (0.98 us at ff_1v32_70c, 1.62 us at ss_1v08_0c).
