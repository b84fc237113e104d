# calcomp: preamp settling and leakage of the storage nodes

## What was seen
With a 0.8 uA preamp, 1.1 MOhm load halves and 84 fF storage capacitors, benches/calcomp.sp at tt_1v20_27c found offsets of a few tenths of a mV at a stored input of 0 V but no trip within +/-8 mV at stored inputs of +/-85 mV.

## Cause
Two effects added up.
- While az is high the storage capacitors load the preamp outputs fully, and after az only in series with the latch gate. The preamp time constant was about 60 ns, so at the fall of az (150 ns after conn) and at the strobe (150 ns after conn) the outputs had settled by different amounts. The difference was 87 mV at the preamp output for 85 mV stored.
- With the inputs held while conn is low, the storage nodes move by the preamp gain times the stored input (about 0.25 V a side). With the clamp level at 0.25 V one node came within a few tens of mV of ground, and the off NMOS clamp leaked into it.

## Fix
- The preamp runs at 1 uA a side with 400 kOhm load halves, so it settles with a time constant near 25 ns (56 fF storage). The outputs at the fall of az and at the strobe then agreed within 0.5 mV at 85 mV stored.
- The clamp level comes from a pair of long diodes near vdd/2 (0.51 V at tt), the clamps have 0.5 um gates, and the held preamp inputs are tied to the same level. The off clamps stay more than 0.3 V below threshold in hold.

The higher preamp current is over the 0.1 uW cal comparator budget: 2.2 uA while en is high is about 0.2 uW averaged over the 31.3 us frame.

# calcomp: latch offset after the preamp

## What was seen
With 4u x 1u latch inputs, 2u x 0.5u latch devices and 56 fF storage capacitors, 20 mismatch samples of benches/calcomp.sp at tt_1v20_27c gave offsets with a sigma of 1.44 mV. Within each sample the three stored inputs agreed to a few tenths of a mV, so the latch offset divided by the preamp gain (about 3.9) dominated.

## Fix
The latch inputs are 8u x 1u, the latch NMOS 4u x 1u and the latch PMOS 4u x 0.5u, with 76 fF storage capacitors to keep the attenuation near 0.6. Ten samples at tt gave a sigma of about 0.8 mV. This is still over the specification's +/-2 mV (3 sigma), so more gain ahead of the latch is needed.
