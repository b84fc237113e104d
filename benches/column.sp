allset column: calibration, then 16 conversions along a pixel ramp
.param mode2=0 mode1=0 mode0=0 heldcode=0
.param cdsbase=0.025 cdsstep=0.05 w3=8 w2=4 w1=2 w0=1 ccol=0.5p cdsbright=0
.include $ROOT/benches/column_bench.inc

.control
set num_threads=1
* keep the default truncation tolerance: XSPICE devices would cut it to 1
set xtrtol=7
option method=trap reltol=3e-4 abstol=1e-10
set wr_singlescale
set wr_vecnames
save v(col) v(dech) v(decl) v(caldec) v(first) v(cds) v(done) v(locked_a) v(tclk_a) v(cal)
+ v(xcol.stb) v(xcol.topan) v(xcol.topap) v(xcol.outp) v(xcol.outn)
+ v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ i(vvdd) i(vvcm) i(vvrefp) i(vvrefn) i(vvcalp) i(vvcaln) i(vvpix)
stop when v(done) > 0.6
* start from zero: the switched-capacitor nodes have no DC operating point
* Steps of at most 2 ns: Newton diverged on 5 ns steps across the DTC edge and the strobes.
tran 1n 130u 0 2n uic
wrdata column.dat v(col) v(dech) v(decl) v(caldec) v(first) v(cds) v(done) v(locked_a) v(tclk_a) v(cal)
+ v(xcol.stb) v(xcol.topan) v(xcol.topap) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ i(vvdd) i(vvcm) i(vvrefp) i(vvrefn) i(vvcalp) i(vvcaln) i(vvpix)
.endc
.end
