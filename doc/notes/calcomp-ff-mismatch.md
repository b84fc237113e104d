# calcomp: offset under mismatch at ff_1v32_70c

## What was seen
With the second cut, 20 mismatch samples of benches/calcomp.sp at ff_1v32_70c gave a sigma of 1.2 to 1.35 mV and a 3 sigma window of -4.52 to 3.83 mV, while tt_1v20_27c and ss_1v08_0c met the specification's +/-2 mV. Within each sample the three stored inputs agreed, so the error was a static offset and not a settling or hold effect.

## Cause
A diagnostic deck at stored zero split the offset of each sample into its parts. It read the differential voltage on both storage pairs after the auto-zero and before the strobe, and took the gain to each node from a second run with 2 mV more input. The storage switches of both stages added less than 0.15 mV at the input at every corner. The latch offset, divided by the gain ahead of it, made up the rest.

| Second cut, stored zero | ss_1v08_0c | tt_1v20_27c | ff_1v32_70c |
|---|---|---|---|
| Samples | 2 | 2 | 4 |
| First stage gain | 5.0 | 4.6 | 3.8 to 3.9 |
| Gain to the first storage node | 2.8 | 2.6 | 2.2 to 2.3 |
| Gain to the latch input | 14 to 16 | 9.7 to 10.8 | 5.3 to 6.0 |
| Latch offset referred to the input | 0.15 mV | 0.26 to 0.41 mV | 0.54 to 1.66 mV |

Two effects add up at ff. The gain falls, because the weak-inversion pairs lose gm at 70 C and rhigh loses resistance. The latch offset itself also grows. The latch inputs were clamped at vlow (0.31 V at ff), so the PMOS pair ran with about 1 V of gate drive at 1.32 V and passed its current-factor mismatch and the offset of the cross-coupled devices on almost in full.

## Fix, not yet in the cell
A third cut was built and measured with the bench below, but it is not in cells/calcomp.spice yet, because the column and calibration benches have not been run with it. It differs from the second cut as follows.

- The latch inputs are clamped to vhigh, one long PMOS diode voltage below vdd (0.78 V at ff with a 4 um diode), fed by one NMOS unit while en is high. The latch pair then runs at a fixed multiple of the diode's current density and stays near threshold at every corner.
- The second stage runs 0.6 uA a side (6 units). With 4 um x 4 um first storage capacitors as well, the gain to the latch at ff rose from 5.6 to about 10.
- The diode is 8 um long, so the latch pair runs at 80 times its density. With a 4 um diode (40 times) the latch took 10 to 15 ns to decide at ff, and 3 of about 180 sample runs stopped with "timestep too small" as the output SR latch flipped late after the strobe. The 60 runs of the third cut had no such stop, but the hazard is not gone (see Results).

A current-limited latch tail (8 and 24 vbp units) and an NMOS latch pair clamped at vlow were tried first. Neither decided within the 20 ns that the bench allows after the strobe. The tail kick pulled the NMOS pair below threshold, and the limited tail current could not charge the latch nodes fast enough.

## First storage capacitors at ss
With 4 um x 4 um first storage capacitors, ss_1v08_0c gave offsets of -0.53 to -1.03 mV at a stored input of +85 mV and +0.53 to +1.03 mV at -85 mV, so the 3 sigma window over the worst input widened to -2.88 to 2.54 mV. The larger capacitor slowed the first stage, and the settling error is not the same with the capacitor clamped and in series with a gate. In the third cut the capacitors are back at 3 um x 3 um, and the ss offsets at +/-85 mV again spread evenly about zero (-0.44 to 0.44 mV over 20 samples).

## Bench
These bench changes are in benches/calcomp.sp and run on the second cut. The bench holds the transient step under 5 ns and reads a decision only from a run that reached its end. The search flags were created as 0, 1, 2 by `vector(3)`, so a stored input without a trip printed 1 or 2 mV in place of nothing. They now start at zero.

## Results of the third cut
| Corner | 3 sigma window over 20 samples | Mean average power |
|---|---|---|
| tt_1v20_27c | -1.07 to 0.95 mV | about 0.32 uW |
| ss_1v08_0c | -0.85 to 0.75 mV | about 0.26 uW |
| ff_1v32_70c | -2.02 to 1.71 mV, missed | about 0.39 uW |

The ff window misses the limit by 0.02 mV. With 8 second-stage units, 19 of 20 ff samples gave a window of about -1.9 to 1.6 mV, and the twentieth stopped with "timestep too small" at the output SR latch. That change is not in the third cut either.
