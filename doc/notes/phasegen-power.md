# Phase generator: power with the switch loads

## Seen

benches/phasegen.sp at tt_1v20_27c gives power_uw = 2.8 over three cycles with 40 fF on each transmission-gate control line and 10 fF on each single control line. The same run without the loads gives power_core_uw = 0.93. The budget for the phase generator with its drivers is 1 uW.

## Cause

About twelve 40 fF lines toggle in every cycle, which is about 2 uW of CV^2f at 1.2 V and 340 ns. 40 fF corresponds to eight NMOS gates of about 2 um, the small end of the switch sizes that were assumed. The generator's own logic (176 MOS) stays under 1 uW.

## Open

The 1 uW budget holds only if every control line carries under about 15 fF, that is eight switches of about 0.8 um or fewer switches. The switch sizes are set by the blocks that own them, so this stays open until those sizes are known. The generator's drivers (0.6/1.2 um inverters) give edges of 0.3 ns at tt and 0.42 ns at ss_1v08_0c on 40 fF, so they can be made smaller if the loads are.
