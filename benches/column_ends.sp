allset column end rows: calibration, then the darkest and the brightest conversion at reltol 1e-4
* The column run holds 16 rows at reltol 3e-4, which moves transfer 0's output by up to 0.8 LSB.
* This run repeats its two end rows, where a transfer-0 gain error is largest, at reltol 1e-4 with
* 1 ns steps. At one lock code a halved step or reltol 3e-5 moved the rows by under 0.002 LSB, but
* reltol 3e-5 moved the lock code from 76 to 74, and the darkest row by 1 LSB with it
* (doc/notes/transfer0-gain.md).
.param mode2=1 mode1=0 mode0=0
.param cdsbase=0.025 cdsstep=0.05 w3=8 w2=4 w1=2 w0=1 ccol=0.5p
.include $ROOT/benches/column_bench.inc

.control
set num_threads=1
* keep the default truncation tolerance: XSPICE devices would cut it to 1
set xtrtol=7
option method=trap reltol=1e-4 abstol=1e-10
set wr_singlescale
set wr_vecnames
save v(col) v(dech) v(decl) v(caldec) v(first) v(cds) v(done) v(locked_a) v(tclk_a) v(cal)
+ v(xcol.stb) v(xcol.topan) v(xcol.topap) v(xcol.stop) v(xcol.outp) v(xcol.outn)
+ v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
stop when v(done) > 0.6
* start from zero: the switched-capacitor nodes have no DC operating point
* Steps of at most 1 ns: halving them again moved the end rows by under 0.002 LSB at the same lock code.
tran 1n 60u 0 1n uic
wrdata column_ends.dat v(col) v(dech) v(decl) v(caldec) v(first) v(cds) v(done) v(locked_a) v(tclk_a) v(cal)
+ v(xcol.stb) v(xcol.topan) v(xcol.topap) v(xcol.stop) v(xcol.outp) v(xcol.outn)
+ v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
