# calcomp: second gain stage, clamp level and floating inputs

The comparator now has two auto-zeroed stages ahead of the latch. The first is the degenerated NMOS pair with resistive common-mode sensing, and it stays linear at a stored input of 85 mV. The second is an undegenerated PMOS pair with NMOS loads. Each stage stores its own output offset on series capacitors whose far plates are clamped during az, and both clamp pairs and equalisers open together on the same phases. You can expect about 20 from input to latch at tt, so the latch offset is divided by that figure rather than by 2.3.

## Latch offset
With one stage, 10 mismatch samples of benches/calcomp.sp at tt_1v20_27c gave a sigma of 0.92 mV. Within each sample the three stored inputs agreed, so the latch offset dominated. With the second stage and 2u x 0.5u latch devices, 20 samples at tt gave 0.45 mV on the same bench (100 ns hold, inputs held at a fixed level). The latch was still the largest term, so the cross-coupled devices were enlarged to 4u x 0.5u (PMOS) and 4u x 1u (NMOS), which load only the latch nodes and not the storage capacitors. The sigma then fell to 0.30 mV. On the present bench, with the changes below, 20 samples at tt give a sigma of 0.45 to 0.49 mV for the three stored inputs and a 3 sigma window of -1.67 to 1.50 mV, inside the specification's +/-2 mV but not yet at the 1 mV design target.

## Latch at ss
At ss_1v08_0c the first cut found no trip, because the PMOS latch inputs sat near vdd/2 and the tail kicked them towards vdd. Both storage pairs were then clamped to vlow, one long NMOS diode voltage (0.31 V at ff, 0.37 V at tt, 0.43 V at ss), so the NMOS clamps were well on at ss and the PMOS latch and second-stage inputs kept more than 0.6 V of gate drive. The latch inputs have since moved to vhigh, one long PMOS diode voltage below vdd (doc/notes/calcomp-ff-mismatch.md).

## Hold leakage at 70 C
With the comparator inputs held at a fixed level while conn was low and a hold of 680 ns (three cycles, as in the column), ff_1v32_70c gave offsets of -1.03 and +1.03 mV at stored inputs of +85 and -85 mV. The hold level moved the storage nodes by the stored input times the gain, down to 0.16 V, and the off clamps and equaliser leaked in proportion to that step. The inputs now float while conn is low, so they keep the last OTA level and the storage nodes stay at their stored voltages. The ff offsets at +/-85 mV dropped to 0.06 mV.

## Settling at ss
The bench now shorts the OTA outputs for the first 20 ns of each check cycle, as the column does, which leaves 130 ns for settling. With 0.6 uA a side in the first stage, ss_1v08_0c gave -0.78 mV at a stored input of +85 mV. The first stage settles into the full storage capacitor during az, but into that capacitor in series with a gate in the plus check, so an unsettled step does not cancel. The first stage now runs 0.8 uA a side with its resistors scaled by 3/4, and the ss offsets at +/-85 mV are within 0.03 mV.

## Open at ff_1v32_70c
Without mismatch, ff_1v32_70c gives offsets within 0.06 mV at all three stored inputs. With 20 mismatch samples the sigma is 1.2 to 1.35 mV and the 3 sigma window is -4.52 to 3.83 mV, so the specification's row is missed at this corner while tt and ss meet it. The cause has not been found. Clamps and equalisers with 1 um gates, tried against hold leakage, made it worse (sigma up to 1.63 mV, and the +85 mV and -85 mV cases of a sample then moved apart by up to 7 mV), so those devices keep their 0.3 um gates.
