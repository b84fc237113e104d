# Sub-ADC: a decision at zero in the last cycle

## Seen
With a 1.5-bit decision in the last cycle, the code transitions sit a quarter LSB off the CDS grid, so
quantization alone costs 0.75 LSB of the 1.0 LSB conversion row. The upper StrongARM therefore
decides at zero in the last cycle (the row control `zero`). The first cut put transmission gates
between the references and the reference-pair gates, with a third gate that shorted the two gates.
In benches/strongarm.sp at tt_1v20_27c the wired threshold then fell from about 112 mV to 22.8 mV.

## Cause
About 10 kOhm of switch in front of 45 fF of gate let the strobe's kickback move the reference gates
during the decision. The references had been stiff nets before.

## Fix
The reference gates stay on the reference nets. A wide NMOS (6/0.13 um) between the tail and the
reference pair's sources opens in the last cycle, so only the signal pair decides. The wired
threshold is 94.3 mV at tt_1v20_27c with the switch closed. With it open the decision flips between
-20 mV and -4 mV of input, an offset of a few hundredths of an LSB at the last residue, where
+/-0.4 V is one LSB. The lower comparator carries the same switch, held closed, so both load the
OTA alike.
