# ota_step start-up state

## Seen
With the telescopic OTA, ota_step at ss_1v08_0c gave settled gains that depended on the input (2.31 at x = 0.05 V, 2.35 at x = 0.2 V), as if a fixed 1.6 to 2.8 mV were missing from every output, and the same pattern appeared with the first-cut OTA. At tt_1v20_27c the tails sat at 0.057 V, in triode, in the cycle before the measured one.

## Cause
The bench started the CMFB gate from a fixed initial condition (vdd - 0.38 V) that no longer matched the loads, so the output common mode was still 25 mV low at 1.7 us and vcmi, coupled through the tracking set's capacitors, was 30 to 50 mV low. The amplifying set also floated between 4 ns input resets, and a 4 ns reset through the weak mid-rail switch at ss_1v08_0c does not pull the top plates back to vcmi.

## Fix
The CMFB gate now starts at a level fitted to the operating points of the three corners (0.658 V + 1.54 (vdd - 1.08 V)). The OTA inputs are held on vcmi until 1705 ns, as the top plates of a set that tracked in the previous cycle are. The settled gain now varies by at most 0.004 over residues up to 0.4 V at every corner (2.363 to 2.372). If the OTA is resized, the initial CMFB level must be refitted.
