allset CDS window: column settling at the sampling edges, full-scale pixel
* The column must settle to within 0.25 LSB (0.8 mV) of its final level before the signal
* top-plate switch opens. Both the bench load of 0.5 pF and the largest allowed 1 pF are run.

.param supply={vdd}
.param cmv={vdd/2}
.param ccol=0.5p

vvdd vdd 0 {supply}
ibias vdd ibias 200n
vvcalp vcalp 0 {cmv+0.05}
vvcaln vcaln 0 {cmv-0.05}

* pixel: source follower and row select from 3.3 V, FD drops by a full-scale CDS at the transfer gate
vvpix vpix 0 3.3
vfd fd 0 pwl(0 1.8 400n 1.8 420n 0.875)
xsf vpix fd sfs 0 sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrs sfs vpix col 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
ccol col 0 {ccol}

* row timing with 1 ns edges through 1 kOhm; the column floats high before the window
* The sink stays on, so the level at 1.15 us is the settled one.
vshr shr_s 0 pwl(0 {supply} 350n {supply} 351n 0)
vshs shs_s 0 pwl(0 0 450n 0 451n {supply} 880n {supply} 881n 0)
ven en_s 0 {supply}
rshr shr_s shr_b 1k
rshs shs_s shs_b 1k
ren en_s en 1k

xbias ibias vbn vbp vdd 0 bias
xsink col en vbn vdd 0 sink
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vcalp vcaln shr_b shs_b 0 0 vdd 0 sampler
xcaps top top a_p1 a_n1 a_p2 a_n2 fp fn top top b_p1 b_n1 b_p2 b_n2 fp fn 0 mdac_caps
vtop top 0 {cmv}

.control
set num_threads=1
option method=gear reltol=1e-4

* bench load
tran 1n 1.2u 0 2n
meas tran vsig find v(col) at=880n
meas tran vend find v(col) at=1.15u
if vsig > 0 and vend > 0
  let err = abs(vsig - vend)*1e3
  echo "settle_error_mv = $&err"
end

* largest allowed column load
alterparam ccol = 1p
reset
tran 1n 1.2u 0 2n
meas tran vsig1 find v(col) at=880n
meas tran vend1 find v(col) at=1.15u
if vsig1 > 0 and vend1 > 0
  let err1 = abs(vsig1 - vend1)*1e3
  echo "settle_error_1pf_mv = $&err1"
end
.endc
.end
