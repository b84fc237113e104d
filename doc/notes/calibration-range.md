# Calibration range at low supply and high temperature

## Seen
At 1.08 V and 70 C no DTC code gave an interstage gain of 2, at typical, slow and fast process.
The held-code bench (`benches/calrange.sp`, one calibration trial at code 111 and one at code 16)
printed r(+) - r(-) at code 111 of -43.6 mV at tt, -51.0 mV at ss and -47.0 mV at ff (scratch runs
of commit ef6a646 with the bench added, `signoff sim signoff/allset.toml calrange --at vdd=1.08 --at
temp=70`), so every decision asks for a longer amplify phase and calibration runs to code 127 and
stays there. At tt_1v20_27c the same bench gave +30.0 mV at code 111 and -55.5 mV at code 16, a lock
near code 78.

The OTA step bench (`benches/ota_step.sp`, time for a 0.4 V residue to reach a gain of 2) gave
199.8 ns at ff 1.32 V 0 C and 343.0 ns at ss 1.08 V 70 C. From 0 to 70 C the time grew by about
30 %, from 1.08 to 1.32 V it fell by about 9 %. The DTC at code 127 grew by 12 % from 1.08 to 1.32 V
and by 3 % from 0 to 70 C, and reached 339 ns at ss 1.32 V 70 C.

## Cause
The OTA's degeneration was a triode NMOS with its gate at vdd. Its resistance rises with temperature
through the mobility and at low supply through the smaller overdrive, so the OTA's time constant
rose by 36 % between ff 1.32 V 0 C and ss 1.08 V 70 C on top of the process spread. The DTC was
starved from a copy of the fixed bench current, and its ramps fall from vdd to a trip point near the
NMOS threshold, so its delay grows with the supply. The two moved in opposite directions with supply
and apart with temperature.
