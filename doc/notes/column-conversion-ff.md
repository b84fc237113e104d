# Column at ff_1v32_70c: wrong codes

## Seen
In the CI run the column bench ran to the end only at ff_1v32_70c. Calibration stayed at code 127 for
all 25 trials (doc/notes/column-lock-code.md), and the 16 conversions gave codes from 40 to 157 for
CDS values from 25 to 739 mV, so the largest code error was 97.3 LSB. The codes do not rise with the
CDS. At CDS = 600 mV (x = -0.2 V) the first decision was 0 where an ideal stage gives -1, and at
CDS = 25 mV (x = 0.375 V) the second decision was 0 where an ideal stage gives +1.

## Cause
Not found. A gain of about 1.9 (calibration not reached) would move codes by a few LSB, not by tens,
so transfer 0 or the first residue cycles must go wrong at this corner. The transfer-0 output and the
residues of each cycle were not saved in this run.

## Next
Rerun one row at ff_1v32_70c with the OTA outputs saved, and compare the residue of each cycle with
r(k) = 2 r(k-1) - 0.4 d(k-1).

## Later
Two causes were found. The phase generator released the resets and connected set A's tracking and
amplify switches in the 10 ns between the fall of cds and the first clk, which overwrote the CDS sample
(doc/notes/phasegen-row-start.md, fixed). With that fixed, the sub-ADC thresholds still grow to 0.2 V
and more because the OTA output common mode sits below vcm in the residue cycles
(doc/notes/subadc-common-mode.md, open).
