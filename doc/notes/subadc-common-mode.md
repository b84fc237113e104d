# Sub-ADC thresholds follow the OTA output common mode

## Seen
The whole column converted for the first time with the diagnostic ngspice at tt_1v20_27c (the
installed one stopped at 94.55 us, doc/notes/column-timestep.md) and with the installed one at
ss_1v08_0c. Calibration locked (code 105 in 10 trials at tt, 107 in 11 at ss), but the codes missed by
up to 12.6 LSB at tt and 9.8 LSB at ss. A front-end run at ss_1v08_0c with three whole rows at code 64
showed why: residues of -0.19 V and -0.25 V gave d = 0 from the lower StrongARM, which should trip at
-0.094 V, and the residues then left the +/-0.5 V range. At the strobes of the residue cycles the OTA
output common mode sat at 0.46 to 0.48 V against vcm = 0.54 V. In the idle cycles after a cold start it
drifted from 0.536 V down to 0.494 V over 2 us.

## Cause
The StrongARM's signal pair and reference pair share one tail, so the threshold depends on the gap
between the input common mode and the references' (vcalp and vcaln sit at vcm). In benches/strongarm.sp
at ss_1v08_0c the wired threshold rose from 92 mV to 122 mV with the input common mode 30 mV low and to
164 mV with it 60 mV low. The output common mode is low because the switched-capacitor CMFB sets
V(out) - V(cmfb) = vcm - vbp during the reset; it reaches vcm only where the load gate sits at vbp,
and the 14 fF sense and 28 fF refresh capacitors move a cmfb node that carries the gates of ten load
units, so it also settles slowly.

## Next
Hold the output common mode at vcm in the amplify phase (a CMFB whose level does not depend on the load
gate, with sense and refresh capacitors large against the cmfb node), or give the sub-ADC references the
output common mode instead of vcm, and hold the StrongARM bench to the common mode that the column
produces.

## Later
The low level came mostly from the CMFB refreshing in the output reset, not from the load split:
doc/notes/cmfb-refresh-phase.md. With the refresh moved to the amplify phase (its first version, with
four refresh units), the common mode at the strobes sat 9 to 29 mV above vcm in the whole-row front-end
copy and the tt thresholds were back at +/-0.094 V. The StrongARM bench still drives its inputs through 10 kOhm and 250 fF, lighter than the
kick that the outputs take at the strobe in the column.
