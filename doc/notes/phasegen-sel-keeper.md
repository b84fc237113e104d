# Phase generator: sela latch keeper

## Seen

In the first version of the reworked generator the sela latch node stopped at 0.5 V when the pass gate
tried to write a one, and selq stayed low through the row start at tt_1v20_27c.

## Cause

The pass gate is two NMOS and two PMOS in series, and the keeper inverter was 0.15/0.5 um. Its NMOS
sank about 35 uA, as much as the series pass gate delivers near the top of the swing.

## Fix

Both keeper devices are 0.15/1.5 um, and the pass gate overrides the keeper at every corner of the
bench.
