# OTA input pair headroom and settling linearity

## Seen
With the tails near 0.085 V and the input drains near 0.23 V (tt_1v20_27c), ota_step showed that the time to reach a gain of 2 after release grew with the residue. Between 0.2 V and 0.4 V of residue it grew by 1.9 ns at tt_1v20_27c and by 5.8 ns at ss_1v08_0c. Because the gain rises by about 0.0035 per ns at the lock point, that is a gain difference of 0.007 (tt) and 0.019 (ss) between quarter and full scale at a fixed DTC edge.

## Cause
The degenerated pair moves its sources with the virtual-ground step (0.12 V differential at full scale), by about 40 mV a side. The tail of the falling side then drops to about 0.045 V and leaves saturation, and the input device of the rising side loses drain-source voltage while it carries more current. An ideal linear resistor in place of the triode device gave the same spread, so the triode degeneration itself is not the cause, and raising the bias of the tails and input drains shortened it (below).

## Fix
The vcmi replica tail is now l=18u (was 12u), which raises vcmi by about 30 mV and puts the tails near 0.11 V. The vcasn replica's long device is now l=75u (was 50u), which keeps about 0.17 V across the input devices at tt_1v20_27c. The spread between 0.2 V and 0.4 V of residue is now 0.7 ns at tt_1v20_27c, 0.3 ns at ff_1v32_70c and 3.7 ns at ss_1v08_0c, which is about 0.0025, 0.001 and 0.012 of gain.

## Open
The ss_1v08_0c figure is still four times the 0.003 budget for quarter- to full-scale nonlinearity. Raising vcasn further shortens it (2.9 ns with the long device at l=95u) but moves the cascode's saturation edge up, so the settled gain falls by 0.009 at 0.4 V residue. A wider linear range at ss_1v08_0c needs more headroom than 1.08 V leaves for five stacked devices around vcm = 0.54 V, or more tail current for the same transconductance, which the 4.5 uW budget does not allow.
