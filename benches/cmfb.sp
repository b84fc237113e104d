* Common-mode loop gain of the OTA and SC CMFB in the amplify phase

* unit capacitor groups
.subckt units6 top bot
xc1 top bot cap_cmim w=3u l=3u
xc2 top bot cap_cmim w=3u l=3u
xc3 top bot cap_cmim w=3u l=3u
xc4 top bot cap_cmim w=3u l=3u
xc5 top bot cap_cmim w=3u l=3u
xc6 top bot cap_cmim w=3u l=3u
.ends units6
.subckt units5 top bot
xc1 top bot cap_cmim w=3u l=3u
xc2 top bot cap_cmim w=3u l=3u
xc3 top bot cap_cmim w=3u l=3u
xc4 top bot cap_cmim w=3u l=3u
xc5 top bot cap_cmim w=3u l=3u
.ends units5

* transmission gate standing in for an MDAC switch
.subckt tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp a onb b vdd sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
.ends tgate

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 200n
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrefp_src vrefp_s 0 {vdd/2+0.1}
rrefp vrefp_s vrefp 1k
vrefn_src vrefn_s 0 {vdd/2-0.1}
rrefn vrefn_s vrefn 1k
vrst rst 0 0
vrstb rstb 0 {vdd}

xbias ibias vbn vbp vdd vss bias
xota inp_g inn_g outp outn cm_g vcmi vss vbn vbp vdd vss ota
xcmfb outp outn vcm cm_f rst vss vbn vbp vdd vss cmfb

* amplifying set A, d = 0: one Cs half on each reference
xa_p1 a_tp a_p1 units6
xa_p2 a_tp a_p2 units6
xa_fp a_tp a_fp units5
xa_n1 a_tn a_n1 units6
xa_n2 a_tn a_n2 units6
xa_fn a_tn a_fn units5
xs_ap1 a_p1 vrefp vdd vss vdd vss tgate
xs_ap2 a_p2 vrefn vdd vss vdd vss tgate
xs_an1 a_n1 vrefn vdd vss vdd vss tgate
xs_an2 a_n2 vrefp vdd vss vdd vss tgate
xs_afp a_fp outp vdd vss vdd vss tgate
xs_afn a_fn outn vdd vss vdd vss tgate
xs_atp a_tp inn_f vdd vss vdd vss tgate
xs_atn a_tn inp_f vdd vss vdd vss tgate

* tracking set B: Cs on the outputs, top plates on vcmi, Cf on vcm
xb_p1 b_tp b_p1 units6
xb_p2 b_tp b_p2 units6
xb_fp b_tp b_fp units5
xb_n1 b_tn b_n1 units6
xb_n2 b_tn b_n2 units6
xb_fn b_tn b_fn units5
xs_bp1 b_p1 outp vdd vss vdd vss tgate
xs_bp2 b_p2 outp vdd vss vdd vss tgate
xs_bn1 b_n1 outn vdd vss vdd vss tgate
xs_bn2 b_n2 outn vdd vss vdd vss tgate
xs_bfp b_fp vcm vdd vss vdd vss tgate
xs_bfn b_fn vcm vdd vss vdd vss tgate
xs_btp b_tp vcmi vdd vss vdd vss tgate
xs_btn b_tn vcmi vdd vss vdd vss tgate

* open reset switches
xs_rsti_p inn_g vcmi vss vdd vdd vss tgate
xs_rsti_n inp_g vcmi vss vdd vdd vss tgate
xs_rsto outp outn vss vdd vdd vss tgate

* sub-ADC inputs and wiring, 20 fF a side
xload_p outp vss cap_cmim w=3.6u l=3.6u
xload_n outn vss cap_cmim w=3.6u l=3.6u

* Break the CM loop at the load gates with Middlebrook's double injection: a series voltage
* source and a shunt current source, both zero at DC, so the operating point is the closed
* loop's own.
vinj cm_g cm_f dc 0 ac 1
iinj 0 cm_g dc 0 ac 0

* The floating top plates and the CMFB gate node have no DC path in the amplify phase.
* Huge inductors give them one (the reset level and an ideal CM loop) and are open at
* every frequency analysed.
ldc_p inn_g vcmi 1e12
ldc_n inp_g vcmi 1e12
ecm cm_dc 0 value={max(0, min(v(vdd), v(vbp) + 50*((v(outp)+v(outn))/2 - v(vcm))))}
ldc_cm cm_dc cm_g 1e12

.control
set num_threads=1
option method=gear reltol=1e-4
save cm_g cm_f outp outn vinj#branch

* voltage injection
ac dec 20 1k 1g
* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 1g

* combine both runs
let tv = -ac1.v(cm_f)/ac1.v(cm_g)
let iret = ac2.vinj#branch
let ifwd = 1 - iret
let ti = iret/ifwd
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)

* figures
let t0_db = tdb[0]
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac ph_ugf find tph at=ugf
  let pm = 180 + ph_ugf
  echo "cm_loop_gain_db = $&t0_db"
  echo "cm_ugf_hz = $&ugf"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
