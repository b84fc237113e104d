# StrongARM: random offset and kickback shift

## What was seen
benches/strongarm.sp with 20 mismatch samples at tt_1v20_27c gave a trip-point sigma of 9.0 mV with 4u x 0.5u input devices and 1.5u x 0.5u latch devices, close to the 10 mV sigma allowed for a 3 sigma of 30 mV. Enlarging the latch alone to 4u x 0.5u gave 8.0 mV, so both the pairs and the latch contributed.

## Fix
The four input devices are 6u x 0.5u and the latch devices 2u x 0.5u. The 20-sample sigma is now 7.7 mV (3 sigma 23 mV) at tt.

## Systematic shift
The nominal trip is about 113 mV rather than 100 mV at every corner. When the strobe pulls the tail node down, the gate-source charge of the input devices kicks both inputs. The signal inputs see the 10 kOhm, 250 fF source of the OTA outputs and dip by about 20 mV, the references see the stiffer 1 kOhm, 1 pF source of the bench and dip less, so the signal pair integrates at a lower common mode. The shift is the same sign for the lower comparator (refs crossed), so both thresholds move outward by about 13 mV. The 1.5-bit redundancy covers threshold errors up to about 100 mV, so this was left in place. Note that the figure depends on the impedance of the vcal lines in the column.
