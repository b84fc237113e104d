# calcomp: offset under mismatch at ff_1v32_70c

## Seen
With the second cut, 20 mismatch samples of benches/calcomp.sp at ff_1v32_70c gave a 3 sigma window of -4.52 to 3.83 mV, while tt_1v20_27c and ss_1v08_0c met the specification's +/-2 mV. Within each sample the three stored inputs agreed, so the error was a static offset. The third cut first described here (latch inputs on a PMOS diode level, 6 second-stage units) was rebuilt from its description and gave the same -2.02 to 1.71 mV at ff, still a miss.

## Cause
The latch offset, divided by the gain ahead of it, made up nearly all of it. The storage switches of both stages added less than 0.15 mV at the input at every corner.

| Second cut, stored zero | ss_1v08_0c | tt_1v20_27c | ff_1v32_70c |
|---|---|---|---|
| First stage gain | 5.0 | 4.6 | 3.8 to 3.9 |
| Gain to the latch input | 14 to 16 | 9.7 to 10.8 | 5.3 to 6.0 |
| Latch offset referred to the input | 0.15 mV | 0.26 to 0.41 mV | 0.54 to 1.66 mV |

At ff the weak-inversion pairs lose gm at 70 C and rhigh is 33 % lower than at tt, so the gain falls. In the third cut the second-stage gate took half of the first stage's output (14 fF of storage against 13 fF on the node), and 38 fF of second storage passed 0.8 of the second stage's output to the latch. On an intermediate cut (smaller second-stage pair and discharge switches), samples with only one group of devices mismatched (12 seeds each, ff) put the latch input pair, the NMOS cross-coupled pair and the four discharge switches at 0.14 to 0.17 mV each at the input, and the first stage, second stage, storage switches and control logic under 0.07 mV each.

## Fix
The cell now holds these changes against the second cut.

| Devices | Second cut | Now | Effect |
|---|---|---|---|
| xhs, xhu, xhd | none | 200 nA into a 0.3u x 8u PMOS diode (vhigh) | latch inputs clamped 0.37 to 0.69 V below vdd, not at vlow |
| xk2p, xk2n | source at vlow | source at vhigh | |
| xt2 | m=3 | m=6 | second stage at 0.6 uA a side |
| xbp, xbn | 2u x 0.5u | 1u x 0.3u | 0.7 of the first stage output reaches the second stage (was 0.5) |
| xc2p, xc2n | 5u x 5u | 11u x 11u | 0.93 of the second stage output reaches the latch (was 0.8) |
| xip, xin | 3u x 1u | 4u x 1u | less latch pair mismatch |
| xlnl, xlnr | 4u x 1u | 6u x 1u | less cross-coupled mismatch |
| xdl, xdr, xdxl, xdxr | 0.5u x 0.13u | 0.15u x 0.13u | less mismatched charge at the strobe |
| xiln, xirn | 0.3u x 0.13u | 0.15u x 0.26u | il and ir fall only once the latch has decided |
| SR latch | l = 0.13u, 3 fF and 1 fF | l = 0.5u, 6 fF on dec, 2 fF on decb, 0.5 fF inside | no "timestep too small" |

The gain to the latch input is now 12 at ff, 20 at tt and 28 at ss (seed 3, stored zero). The first storage capacitors stay at 3u x 3u.

## Results
Runs of `signoff sim signoff/allset.toml calcomp --corner CORNER` with 20 samples each, stored inputs 0 and +/-95 mV.

| Corner | 3 sigma window | Mean power | Slowest decision | CPU a run |
|---|---|---|---|---|
| tt_1v20_27c | -0.78 to 0.67 mV | 0.320 uW | 12.2 ns | 12 s |
| ss_1v08_0c | -0.73 to 0.63 mV | 0.258 uW | 13.2 ns | 12 to 16 s |
| ff_1v32_70c | -1.33 to 1.08 mV | 0.394 uW | 13.0 ns | 10 to 12 s |

The row is met at every corner. The ff window is still outside the 1 mV design target. The slowest decisions come from the last runs of each search, within a few microvolts of the trip. The diagnostic ngspice counted no failed Newton attempt in 20 of these samples (4 at tt, 4 at ss, 12 at ff), where the third cut had 4 in one ff sample. The SR latch still starts with dec low at power-up in 55 runs from zero (15 at tt, ss and ff with 5 seeds, 40 more at ss and ff).

## What did not work
- A 6u x 1u latch pair with an 8u x 1u NMOS pair gave a sigma of 0.34 mV at ff, but the latch stalled. Its tail kicks the floating latch inputs up by 0.2 to 0.3 V at the strobe, the pair starves, and the outputs sit near 0.25 V for more than 20 ns when the input is within microvolts of the trip. A 16 um vhigh diode made the kick larger and did not remove the stall. Such a run is now repeated 1 uV higher.
- Capacitors from the latch inputs to stbb cancelled the kick and cut the slowest decision to 7 to 10 ns, but the sigma at ff rose to 0.54 to 0.62 mV, because a well-fed latch pair passes more of the cross-coupled mismatch.
- 4u x 4u first storage capacitors gave 0.35 mV sigma at ff, but at ss the first stage settled less in the auto-zero than in the check, which gave -1 mV at +95 mV stored and +1 mV at -95 mV.
- A doubled second-stage load resistance raised the ff gain to 15, but at ss the second stage had not recovered from the output short by the strobe (17 mV at the latch input at +95 mV stored).
- 7 second-stage units did not lower the ff sigma (0.37 mV).

## Bench
The bench stores 0 and +/-95 mV, the calibration residue of +/-85 mV moved out by the OTA offset. Five stored inputs with bracketed trips cost 21 to 25 s of CPU a run at ss and ff, over the 20 s limit, so +/-85 mV was dropped. In 16 samples at ss and ff the offset at +/-85 mV lay between those at zero and at +/-95 mV, within one search step. The stored-zero trip is bisected to 1/16 mV over +/-2 mV (+/-4 mV if outside). For +/-95 mV, a first run at the zero trip reads the latch input before the strobe, the gain from the zero search predicts the trip, and two decisions 1/16 mV apart must bracket it. The bench prints decision_ns, the slowest time from the strobe to dec (or to the latch output for a 0). Steps stay under 5 ns, because 20 ns steps in the hold moved the +/-95 mV offsets by 0.2 mV.
