# DTC: crowbar current in the ramp sense inverters

## Seen

With long-L sense inverters (PMOS 0.5/1 um, NMOS 0.15/1 um) benches/dtc.sp at tt_1v20_27c gave power_uw = 1.39 at code 64, against the 1.3 uW budget. The ramp capacitors account for only about 0.85 uW.

## Cause

The coarse ramp falls at about 6 mV/ns and the fine ramp at about 8 mV/ns. Each sense inverter therefore spends 60 to 90 ns with both devices on, and a 0.5/1 um PMOS carries over a microampere at mid-rail.

## Fix

Each sense inverter now has a weak PMOS (0.15/4 um) and a stronger NMOS (0.3/0.5 um). The PMOS limits the crowbar current to a few hundred nanoamperes, and the NMOS still clears the next stage within about 1 ns at reset. The lower trip point lengthened both ramps, so the fine ramp was raised from 6 to 7 bias units and the coarse ramp capacitor set to 3.9 um x 3.9 um. At code 64 the power is now 1.05 uW, with t0 = 125 ns and t_lsb = 1.01 ns.
