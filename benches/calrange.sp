allset calibration range: one trial at each end of the lock window
.param mode2=0 mode1=1 mode0=1 heldcode=0
.param cdsbase=0.025 cdsstep=0.05 w3=8 w2=4 w1=2 w0=1 ccol=0.5p cdsbright=0
.include $ROOT/benches/column_bench.inc

.control
set num_threads=1
* keep the default truncation tolerance: XSPICE devices would cut it to 1
set xtrtol=7
option method=trap reltol=3e-4 abstol=1e-10
set wr_singlescale
set wr_vecnames
save v(cal) v(done) v(xcol.stop) v(xcol.outp) v(xcol.outn) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
stop when v(done) > 0.6
* start from zero: the switched-capacitor nodes have no DC operating point
* Steps of at most 2 ns: Newton diverged on 5 ns steps across the DTC edge and the strobes.
tran 1n 10u 0 2n uic
wrdata calrange.dat v(cal) v(done) v(xcol.stop) v(xcol.outp) v(xcol.outn) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
