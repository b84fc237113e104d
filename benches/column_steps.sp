allset column stepped rows: conversions at a held code, the darkest rows stepped over one LSB, reltol 1e-4
* Twelve rows that follow rows, at the DTC code that calibration from code 64 settles at on this corner:
* first the brightest row (row 15, CDS 775 mV at the pixel), then eleven dark rows whose pixel CDS steps
* from 22.0 to 26.0 mV by 0.4 mV, an eighth of an LSB, so a code transition of the dark end is found
* within that step. The first row follows the start's idle cycles; each dark row follows a row, as
* seven of every eight rows do in operation. Reltol 1e-4 with steps of at most 1 ns; the column run's
* 3e-4 moves single rows by up to 0.8 LSB (doc/notes/column-simulation-time.md).
.param mode2=1 mode1=0 mode0=0
* Held code at each corner's supply (tt 1.2 V, ff 1.32 V; ss 1.08 V is not run in CI): where calibration
* from code 64 with rtl/loop_filter.sv settles in the cal bench at reltol 1e-4 and 1 ns steps: 58 then 57
* at tt_1v20_27c, 76 to 74 at ff_1v32_70c, ending at 74 (scratch runs on cells that differ from these only
* in the CDS window's hold, which is off in the trials); at ss 64 is the column run's lock code
* (doc/notes/vcmi-hold-drift.md).
.param heldcode={vdd > 1.26 ? 74 : (vdd < 1.14 ? 64 : 58)}
.param cdsbase=0.022 cdsstep=0.0004 w3=8 w2=4 w1=2 w0=1 cdsbright=0.747 ccol=1p
.include $ROOT/benches/column_bench.inc

.control
set num_threads=1
* keep the default truncation tolerance: XSPICE devices would cut it to 1
set xtrtol=7
option method=trap reltol=1e-4 abstol=1e-10
set wr_singlescale
set wr_vecnames
save v(col) v(dech) v(decl) v(first) v(cds) v(done) v(xcol.stb) v(xcol.topan) v(xcol.topap) v(xcol.vcmi)
+ v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
stop when v(done) > 0.6
* start from zero: the switched-capacitor nodes have no DC operating point
tran 1n 50u 0 1n uic
wrdata column_steps.dat v(col) v(dech) v(decl) v(first) v(cds) v(done) v(xcol.stb) v(xcol.topan) v(xcol.topap)
+ v(xcol.vcmi) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
