* MDAC differential loop gain in the amplify phase

.include $ROOT/cells/column.spice

* supplies, references through their source resistance, bias
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 200n
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {vdd/2+0.1}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {vdd/2-0.1}
rrefn vrefn_s vrefn 200
vcalp_src vcalp_s 0 {vdd/2+0.05}
rcalp vcalp_s vcalp 200
vcaln_src vcaln_s 0 {vdd/2-0.05}
rcaln vcaln_s vcaln 200

* park the column line at its reset level
vcol_src col_s 0 0.95
rcol col_s col 1k

* Hold the amplify phase through 1 kOhm on every control line. Set A amplifies with d = 0
* forced and set B tracks. The resets, the sampler, the strobe and the CDS hold are off.
vhi hi 0 {vdd}
vlo lo 0 0
r_rsti lo rsti 1k
r_rstib hi rstib 1k
r_rsto lo rsto 1k
r_rstob hi rstob 1k
r_ampa hi ampa 1k
r_ampab lo ampab 1k
r_ampb lo ampb 1k
r_ampbb hi ampbb 1k
r_topap lo topap 1k
r_topapb hi topapb 1k
r_topan lo topan 1k
r_topanb hi topanb 1k
r_topb hi topb 1k
r_topbb lo topbb 1k
r_bota lo bota 1k
r_botab hi botab 1k
r_botb hi botb 1k
r_botbb lo botbb 1k
r_daca1 hi daca1 1k
r_daca2 hi daca2 1k
r_dacb lo dacb 1k
r_sht lo sht 1k
r_shtb hi shtb 1k
r_usedec lo usedec 1k
r_fdl hi fdl 1k
r_fdh lo fdh 1k
r_stop lo stop 1k
r_stb lo stb 1k
r_zero lo zero 1k
r_cds lo cds 1k
r_shr_b lo shr_b 1k
r_shs_b lo shs_b 1k
r_cala lo cala 1k
r_calb lo calb 1k

* column blocks as the column wires them, the OTA gates split from the switch side
xbias ibias vbn vbp vdd vss bias
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vcalp vcaln shr_b shs_b cala calb vdd vss sampler
xcaps a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn vss mdac_caps
xswitches a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp_f inn_f outp outn vcmi vcm vrefp vrefn decl dech usedec fdl fdh
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb
+ bota botab botb botbb daca1 daca2 dacb sht shtb vdd vss mdac_switches
xota inp_g inn_g outp outn cmfb vcmi cds vbn vbp vdd vss ota
xcmfb outp outn vcm cmfb rsto stop vbn vbp vdd vss cmfb
xcomphi outp outn vcalp vcaln zero stb dech dechb vdd vss strongarm
xcomplo outp outn vcaln vcalp vss stb decl declb vdd vss strongarm
xwires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp_f inn_f outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb
+ daca1 daca2 dacb sht shtb stb vss vss vss vss stop cala calb shr_b shs_b vss column_wires

* Break the loop at the OTA gates with Middlebrook's double injection: a series voltage
* source and a shunt current source on each side, driven in antiphase. Both are zero at
* DC, so the operating point is the closed loop's own.
vinj_p inn_g inn_f dc 0 ac 0.5
vinj_n inp_g inp_f dc 0 ac 0.5 180
iinj_p 0 inn_g dc 0 ac 0
iinj_n 0 inp_g dc 0 ac 0

* The floating top plates and the CMFB gate node have no DC path in the amplify phase.
* Huge inductors give them one (the reset level and an ideal CM loop) and are open at
* every frequency analysed.
ldc_p inn_g vcmi 1e12
ldc_n inp_g vcmi 1e12
ecm cm_dc 0 value={max(0, min(v(vdd), v(vbp) + 50*((v(outp)+v(outn))/2 - v(vcm))))}
ldc_cm cm_dc cmfb 1e12

.control
set num_threads=1
option method=gear reltol=1e-4
save inn_g inp_g inn_f inp_f outp outn vinj_p#branch vinj_n#branch

* voltage injection
ac dec 20 1k 1g
* current injection
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = 0.5
alter @iinj_n[acphase] = 180
ac dec 20 1k 1g

* combine both runs
let vret = ac1.v(inn_f) - ac1.v(inp_f)
let vfwd = ac1.v(inn_g) - ac1.v(inp_g)
let tv = -vret/vfwd
let iret = ac2.vinj_p#branch - ac2.vinj_n#branch
let itot = 1
let ifwd = itot - iret
let ti = iret/ifwd
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let a0v = -(ac1.v(outp) - ac1.v(outn))/vfwd

* figures
let t0_db = tdb[0]
let a0_db = db(a0v[0])
let ugf = -1
meas ac ugf when tdb=0 fall=1
if ugf > 0
  let ph_ugf = 1
  meas ac ph_ugf find tph at=ugf
  if ph_ugf < 0
    let pm = 180 + ph_ugf
    echo "loop_gain_db = $&t0_db"
    echo "a0_db = $&a0_db"
    echo "ugf_hz = $&ugf"
    echo "phase_margin_deg = $&pm"
  end
end
.endc
.end
