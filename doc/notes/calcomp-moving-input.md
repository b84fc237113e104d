# calcomp: offset with a still-settling OTA output

## Seen
benches/calcomp.sp steps the stored input 26 ns into each check and then holds it flat. In the column the OTA output is only about 88 % settled at the DTC edge, where the auto-zero ends and the strobe comes, so the comparator input is still moving. With the stored input of a copy of the bench approaching its final value with a 62 ns time constant (88 % at the auto-zero's end and at the strobe, about 0.22 mV/ns at +/-95 mV), the offset without mismatch at +/-95 mV stored was:

| Cut | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| Present cell | +/-1.97 mV | +/-1.84 mV | +/-1.69 mV |
| Third cut | +/-1.78 mV | | |
| Second cut (committed) | +/-2.44 mV | | |

With the flat input the same cell gives +/-0.16 mV or less. Stored zero is unaffected.

## Cause
The offset equals the input slope times about 9 ns at tt, a lag that the auto-zero does not store. During the auto-zero the second stage's input is clamped, so its output carries no lag, but in the plus check it follows the moving input with its output time constant. The first stage lags more in the auto-zero, where the whole first storage capacitor loads it, than in the check, where that capacitor is in series with the second-stage gate. The sign follows the stored input.

## Fix
Not fixed. The calcomp_offset row is measured with the flat input and does not see it. One DTC code moves r(+) - r(-) by about 1.2 mV, so the error is worth one to two codes. You can remove it by giving every stage the same load and bandwidth in the auto-zero and the check (buffered storage capacitors), or by ending the auto-zero and strobing on a settled OTA output. Both need a decision on the calibration timing before the bench stimulus is changed.
