# StrongARM: hysteresis from the output latch load

## What was seen
In the first cut of benches/strongarm.sp (tt_1v20_27c) the latch nodes drove the SR NAND gates directly. The trip point found by bisection from a latch start of dec = 0 was 117.8 mV, while a single run at 100 mV from a start of dec = 1 decided 1. The threshold depended on the previous decision.

## Cause
The input capacitance of a NAND input depends on the state that the gate holds (Miller charge of the switching stage), so the two latch nodes saw unequal loads set by the last decision. That imbalance acted as a state-dependent offset of about 18 mV.

## Fix
Each latch node now drives one minimum inverter, and the inverters set a NOR latch. Both inverters sit in the same state at every strobe, so the load is the same on both sides whatever dec holds. The trip point at tt dropped to 106.7 mV with the same input devices.
