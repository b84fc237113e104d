allset CDS window: column settling at the sampling edges, full-scale pixel
* The column must settle to within 0.25 LSB (0.8 mV) of its final level before the signal
* top-plate switch opens. Both the bench load of 0.5 pF and the largest allowed 1 pF are run.

.include $ROOT/cells/column.spice

.param supply={vdd}
.param cmv={vdd/2}
.param ccol=0.5p

* supplies, references through their source resistance, bias
vvdd vdd 0 {supply}
vvcm vcm_s 0 {cmv}
vvrefp vrefp_s 0 {cmv+0.1}
vvrefn vrefn_s 0 {cmv-0.1}
vvcalp vcalp_s 0 {cmv+0.05}
vvcaln vcaln_s 0 {cmv-0.05}
rvcm vcm_s vcm 200
rvrefp vrefp_s vrefp 200
rvrefn vrefn_s vrefn 200
rvcalp vcalp_s vcalp 200
rvcaln vcaln_s vcaln 200
ibias vdd ibias 200n

* pixel: source follower and row select from 3.3 V, FD drops by a full-scale CDS at the transfer gate
vvpix vpix 0 3.3
vfd fd 0 pwl(0 1.8 400n 1.8 420n 0.875)
xsf vpix fd sfs 0 sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrs sfs vpix col 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
ccol col 0 {ccol}

* Row timing with 1 ns edges through 1 kOhm, as the phase generator gives it. Until 50 ns
* both sets stand as after an amplify phase with d = 0, with their top plates on vcmi and
* their Cs bottom plates on the references. Their top plates open then and their DAC
* switches 3 ns later. The CDS hold starts at 60 ns and moves half 2 of set A to vrefp and
* vrefn. Each top plate of set A then follows its row control (topan with shr, topap with
* shs), and its column switch opens 3 ns after it. The sink stays on, so the level at
* 1.15 us is the settled one.
vtrack track_s 0 pwl(0 {supply} 50n {supply} 51n 0)
vtrackb trackb_s 0 pwl(0 0 50n 0 51n {supply})
vdac dac_s 0 pwl(0 {supply} 53n {supply} 54n 0)
vcds cds_s 0 pwl(0 0 60n 0 61n {supply})
vcdsb cdsb_s 0 pwl(0 {supply} 60n {supply} 61n 0)
vtopan topan_s 0 pwl(0 {supply} 50n {supply} 51n 0 60n 0 61n {supply} 350n {supply} 351n 0)
vtopanb topanb_s 0 pwl(0 0 50n 0 51n {supply} 60n {supply} 61n 0 350n 0 351n {supply})
vshr shr_s 0 pwl(0 0 60n 0 61n {supply} 353n {supply} 354n 0)
vtopap topap_s 0 pwl(0 {supply} 50n {supply} 51n 0 450n 0 451n {supply} 880n {supply} 881n 0)
vtopapb topapb_s 0 pwl(0 0 50n 0 51n {supply} 450n {supply} 451n 0 880n 0 881n {supply})
vshs shs_s 0 pwl(0 0 450n 0 451n {supply} 883n {supply} 884n 0)
rtopb track_s topb 1k
rtopbb trackb_s topbb 1k
rdaca1 dac_s daca1 1k
rdacb dac_s dacb 1k
rcds cds_s cds 1k
rfdl cdsb_s fdl 1k
rfdh cds_s fdh 1k
rtopan topan_s topan 1k
rtopanb topanb_s topanb 1k
rshr shr_s shr_b 1k
rtopap topap_s topap 1k
rtopapb topapb_s topapb 1k
rshs shs_s shs_b 1k

* Hold the rest of the window through 1 kOhm on every control line. Both resets are on, no
* set amplifies or tracks the outputs, and the Cf bottom plates sit on vcm.
vhi hi 0 {supply}
vlo lo 0 0
r_sinken hi sinken 1k
r_rsti hi rsti 1k
r_rstib lo rstib 1k
r_rsto hi rsto 1k
r_rstob lo rstob 1k
r_ampa lo ampa 1k
r_ampab hi ampab 1k
r_ampb lo ampb 1k
r_ampbb hi ampbb 1k
r_bota lo bota 1k
r_botab hi botab 1k
r_botb lo botb 1k
r_botbb hi botbb 1k
r_daca2 hi daca2 1k
r_sht lo sht 1k
r_shtb hi shtb 1k
r_usedec lo usedec 1k
r_stop lo stop 1k
r_cala lo cala 1k
r_calb lo calb 1k

* column blocks as the column wires them
xbias ibias vbn vbp vdd 0 bias
xsink col sinken vbp vdd 0 sink
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vcalp vcaln shr_b shs_b cala calb vdd 0 sampler
xcaps a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn 0 mdac_caps
xswitches a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi vcm vrefp vrefn 0 0 usedec fdl fdh
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb
+ bota botab botb botbb daca1 daca2 dacb sht shtb vdd 0 mdac_switches
xota inp inn outp outn cmfb vcmi cds vbn vbp vdd 0 ota
xcmfb outp outn vcm cmfb rsto stop vbn vbp vdd 0 cmfb
xwires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb
+ daca1 daca2 dacb sht shtb 0 0 0 sinken 0 stop cala calb shr_b shs_b 0 column_wires

* The CMFB gate floats while the outputs are reset. Start it where the amplify phase needs it.
.ic v(cmfb)={0.658 + 1.54*(supply - 1.08)}

.control
set num_threads=1
option method=gear reltol=1e-4

* bench load
tran 1n 1.2u 0 2n
let vsig = -1
let vend = -1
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
let vsig1 = -1
let vend1 = -1
meas tran vsig1 find v(col) at=880n
meas tran vend1 find v(col) at=1.15u
if vsig1 > 0 and vend1 > 0
  let err1 = abs(vsig1 - vend1)*1e3
  echo "settle_error_1pf_mv = $&err1"
end
.endc
.end
