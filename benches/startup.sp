* OTA and CMFB start-up from a supply ramp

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

* supply ramp with the bias current present
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ib vdd ibias 200n

* references follow the supply through their source resistance
bcm vcm_s 0 v=v(vdd)/2
rcm vcm_s vcm 1k
brefp vrefp_s 0 v=v(vdd)/2+0.1*v(vdd)/{vdd}
rrefp vrefp_s vrefp 1k
brefn vrefn_s 0 v=v(vdd)/2-0.1*v(vdd)/{vdd}
rrefn vrefn_s vrefn 1k

* reset 20 ns every 340 ns, logic levels at the ramping supply
vclk clk 0 pulse(0 1 0 1n 1n 19n 340n)
vclki clki 0 pulse(0 1 0 1n 1n 4n 340n)
brst rst 0 v=v(vdd)*v(clk)
brstb rstb 0 v=v(vdd)*(1-v(clk))
brsti rsti 0 v=v(vdd)*v(clki)
brstib rstib 0 v=v(vdd)*(1-v(clki))

xbias ibias vbn vbp vdd vss bias
xota inp_g inn_g outp outn cmfb vcmi vcm vss vbn vbp vdd vss ota
xcmfb outp outn vcm cmfb rst vss vbn vbp vdd vss cmfb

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

* reset switches
xs_rsti_p inn_g vcmi rsti rstib vdd vss tgate
xs_rsti_n inp_g vcmi rsti rstib vdd vss tgate
xs_rsto outp outn rst rstb vdd vss tgate

* sub-ADC inputs and wiring, 20 fF a side
xload_p outp vss cap_cmim w=3.6u l=3.6u
xload_n outn vss cap_cmim w=3.6u l=3.6u

* amplify switches closed, no injection
vshort_p inn_g inn_f 0
vshort_n inp_g inp_f 0

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn vdd
tran 1n 5u 0 2n

* last exit from the 25 mV window around vcm
let err = abs((v(outp)+v(outn))/2 - v(vdd)/2)
let err_end = err[length(err)-1]
meas tran t_out when err=0.025 cross=last
if err_end < 0.025
  if t_out > 0
    let settle = t_out*1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
