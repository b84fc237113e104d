# CMFB share of the telescopic OTA loads

## Seen
After the input bias was raised, the startup bench at ff_1v32_70c read 2.38 us. The output common mode settled 10 mV below vcm, and the per-cycle kicks from the reset edges took it past the 25 mV edge until 2.38 us.

## Cause
With the tails near 0.13 V at ff_1v32_70c they carry more current than at 0.09 V, and with four of seven load units on the CMFB gate the CMFB needed a 10 mV shift of that gate to balance them. The SC CMFB turns that shift into the same offset of the output common mode.

## Fix
Five of the seven load units per side are now on the CMFB gate. The operating point needs a CMFB gate shift of -2.8 mV (tt_1v20_27c), +0.8 mV (ss_1v08_0c) and -7.6 mV (ff_1v32_70c), and the startup bench reads 1.76 us, 1.72 us and 1.45 us. The CM loop phase margin stays at 93 to 94 degrees.
