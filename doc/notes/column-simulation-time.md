# Column bench: simulation time and tolerances

## Seen
The first column runs at tt_1v20_27c took about 63 s of CPU for each simulated microsecond with
`reltol=1e-4`, so the 90 us column bench would take about 95 minutes. With `reltol=1e-3` it took 28 s/us,
but stopped with 'timestep too small' (at 3.6 us in one run, 53.8 us in another).

## Cause
About 580 PSP transistors are evaluated at every Newton iteration (about 7 ms an iteration), and every
cycle has three bursts of switching edges (reset, DTC edge, and the row controls 10 ns before clk). Two
things added time steps: ngspice cuts `trtol` to 1 when XSPICE devices are present, and an analog pulse
as the 10 ns tick added four breakpoints a tick.

## Fix
The decks `set xtrtol=7` to keep the default truncation tolerance, the tick comes from an XSPICE d_osc,
and the column and calibration benches run with `reltol=3e-4`, `abstol=1e-10` and trapezoidal
integration, the last settings tried in doc/notes/column-timestep.md. Against `reltol=1e-4`, the OTA output at
the DTC edges of the first calibration trial differed by up to 1.1 mV, mostly because the DTC edge moved
by up to 1 ns, which calibration absorbs. `reltol=5e-4` moved the residues by up to 4 mV and was not
taken. The bench is still far over the plan's 20 minutes for the longest run; the CPU time of each
bench is recorded in the README.

## Tolerance against reltol=1e-4
The front-end bench (three rows cut after transfer 0, 9 us, tt_1v20_27c, the circuits of this version)
was run at reltol=1e-4 and 3e-4. The transfer-0 output x moved by 1.1 mV for the dark row and 2.5 mV for
the full-scale row (0.35 and 0.8 LSB), and the DTC edges by 0.5 and 1.0 ns; reltol=3e-5 moved the dark
row's x by 1.1 mV against 1e-4 in an earlier deck. So 3e-4 does not meet the plan's 0.1 LSB, and the
column figures carry that much numerical uncertainty. reltol=1e-4 took 2.7 times the CPU of 3e-4 in
the front-end bench and about 2.2 times in the column deck (68 against 31 CPU-s a simulated us), which
would put the column run near two CPU-hours. The column run stays at 3e-4 for now; the front-end bench,
which is short, runs at 1e-4.

## Stepped rows at reltol 1e-4
`benches/column_steps.sp` holds the DTC at the lock code of each corner (mode 4 of the row timing) and
converts twelve rows at reltol 1e-4 with steps of at most 1 ns: the brightest row, then eleven dark
rows that follow rows, their CDS stepped by 0.4 mV (an eighth of an LSB). A scratch run of it took
27.6 CPU-minutes at tt_1v20_27c. It runs at tt_1v20_27c and ff_1v32_70c in CI. It replaced an
end-row bench that calibrated first and then converted the darkest and the brightest row: that
bench's darkest row came right after the calibration trials and read lower than rows that follow
rows, and its lock code moved from 76 to 74 when reltol went from 1e-4 to 3e-5, which moved the
darkest row by 1 LSB (doc/notes/transfer0-gain.md).
