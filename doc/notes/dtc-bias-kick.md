# DTC: starving devices kicked the shared vbn

## Seen

benches/dtc.sp at tt_1v20_27c gave an endpoint-fit INL of 5.6 LSB, with the code step growing from 0.6 ns near code 0 to 0.94 ns near code 100. A probe of vbn showed a step of +27 mV when the fine ramp started and -9 mV when it collapsed. With an ideal 10 pF on vbn the INL fell to 0.3 LSB, so the bias line was the cause.

## Cause

Between ramps the drain of each starving device sits at 0 V, so the device is in triode with half of its channel charge on the drain side. When the ramp switch closes the drain jumps to about 0.6 V and the device saturates, and that channel charge is pushed into the gate. The bias diode holds vbn through about 200 kOhm, so vbn recovers with a time constant of about 30 ns, which is comparable with the ramp. A short ramp therefore sees a different average current from a long one. The same step would also move the OTA tail current, because the OTA tail shares vbn.

## Fix

The DTC now takes its bias through a local filter: a triode NMOS (w = 0.15 um, l = 10 um, about 1 MOhm) from vbn to a local node, held by the gate of a 10 um x 10 um PMOS in inversion (about 1.3 pF). The kick stays on the local node. On the shared vbn it is now within +1.1/-0.5 mV.

At tt_1v20_27c INL is 0.53 LSB and DNL 0.06 LSB over the codes run. The local node settles over a few cycles after a code change, so the bench times the fourth cycle of each code. The first cycle after a code change is also longer by up to about 40 ns, because the bottom plate of a bit that has just turned off starts at 0 V and is clamped by its switch junction during that cycle. The calibration trial already gives the code one cycle to settle.
