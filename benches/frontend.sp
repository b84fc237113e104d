allset front end: CDS window and transfer 0, dark then full-scale pixel on a 1 pF column
* Three rows without calibration, each cut after transfer 0: a dark pixel twice (CDS 25 mV,
* x = +0.375 V), then a full-scale one (CDS 775 mV, x = -0.375 V). The first row only sets the same
* history before the other two, because the DTC's filtered bias remembers the cycles before it.
* x is read from the charge that set B samples at the DTC edge of transfer 0. The second row gives
* the transfer-0 gain g at the DTC's reset code;
* the full-scale row's error is x/g - (0.4 V - CDS), with CDS taken from the column line at the
* two sampling edges. A droop of the top-plate reference between the edges grows with the pixel's
* swing, so it shows here; an error common to both rows is an offset that the column run holds.
.param mode2=0 mode1=1 mode0=0 heldcode=0
.param cdsbase=0.025 cdsstep=0.75 w3=0 w2=0 w1=1 w0=0 ccol=1p cdsbright=0
.include $ROOT/benches/column_bench.inc
.csparam vddc={vdd}

.control
set num_threads=1
set xtrtol=7
option method=trap reltol=1e-4 abstol=1e-10
save v(col) v(cds) v(done) v(xcol.topan) v(xcol.topap) v(xcol.stop)
+ v(xcol.b_p1) v(xcol.b_n1) v(xcol.b_tp) v(xcol.b_tn) v(xcol.vcmi) v(xcol.vbn)
stop when v(done) > 0.6
tran 1n 9u 0 2n uic
let half = vddc / 2

* sampling edges and the transfer-0 DTC edge of each row
meas tran row0 when v(cds)=half rise=2
meas tran row1 when v(cds)=half rise=3
let ok = 0
if row0 > 0 & row1 > row0
  let ok = 1
end
if ok > 0
  meas tran rst0 when v(xcol.topan)=half fall=1 td=$&row0
  meas tran sig0 when v(xcol.topap)=half fall=1 td=$&row0
  meas tran rst1 when v(xcol.topan)=half fall=1 td=$&row1
  meas tran sig1 when v(xcol.topap)=half fall=1 td=$&row1
  let t00 = row0 + 0.92u
  let t01 = row1 + 0.92u
  meas tran edge0 when v(xcol.stop)=half rise=1 td=$&t00
  meas tran edge1 when v(xcol.stop)=half rise=1 td=$&t01
  let ok = 0
  if rst0 > row0 & sig0 > rst0 & edge0 > sig0 & rst1 > row1 & sig1 > rst1 & edge1 > sig1 & edge1 < row1 + 1.2u
    let ok = 1
  end
end

* column levels at the edges, the sampled x 20 ns after each DTC edge
if ok > 0
  meas tran vr0 find v(col) at=$&rst0
  meas tran vs0 find v(col) at=$&sig0
  meas tran vr1 find v(col) at=$&rst1
  meas tran vs1 find v(col) at=$&sig1
  let read0 = edge0 + 20n
  let read1 = edge1 + 20n
  let bcapp = v(xcol.b_p1) - v(xcol.b_tp)
  let bcapn = v(xcol.b_n1) - v(xcol.b_tn)
  meas tran bp0 find bcapp at=$&read0
  meas tran bn0 find bcapn at=$&read0
  meas tran bp1 find bcapp at=$&read1
  meas tran bn1 find bcapn at=$&read1
  meas tran vcmir0 find v(xcol.vcmi) at=$&rst0
  meas tran vcmis0 find v(xcol.vcmi) at=$&sig0
  meas tran vcmir1 find v(xcol.vcmi) at=$&rst1
  meas tran vcmis1 find v(xcol.vcmi) at=$&sig1
  let cds0 = vr0 - vs0
  let cds1 = vr1 - vs1
  let x0 = bp0 - bn0
  let x1 = bp1 - bn1
  let quiet = row1 - 10n
  let t0start = row1 + 0.925u
  meas tran vbnq find v(xcol.vbn) at=$&quiet
  meas tran vbnt find v(xcol.vbn) at=$&t0start
  let vbn_kick_mv = (vbnt - vbnq) * 1e3
  let droop_dark_mv = (vcmis0 - vcmir0) * 1e3
  let droop_full_mv = (vcmis1 - vcmir1) * 1e3
  print cds0 cds1 x0 x1 droop_dark_mv droop_full_mv vbn_kick_mv
  if x0 > 0.1 & cds0 < 0.2 & cds1 > 0.6
    let t0_gain = x0 / (0.4 - cds0)
    let t0_error_mv = abs(x1 / t0_gain - (0.4 - cds1)) * 1e3
    print t0_gain
    echo "t0_error_mv = $&t0_error_mv"
  end
end
.endc
.end
