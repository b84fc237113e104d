# Phase generator: long-channel resistor in a delay

## Seen

To save the switching energy of a long gate, a delay element was tried with a minimum switch in series
with an always-on 0.15/50 um NMOS as the resistor. The input reset then lasted 1.2 ns instead of 5 ns.

## Cause

The resistor's channel, about 100 fF to its gate, hangs on the node between the two devices. When the
switch closes, the ramp node shares its 3 fF of charge with that capacitance and drops below the
threshold of the restoring stage at once.

## Fix

Each delay is a single weak device driven by the input, into a node whose capacitance is mostly the
long gate of the restoring stage's slow side. The restoring stage is asymmetric: the device that acts on
the delayed edge is long and weak, which limits the crowbar current on the slow ramp, and the device
that acts on the other edge is short, so that edge stays fast.
