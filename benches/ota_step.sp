* MDAC amplify step of the OTA and CMFB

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

.param x=0.2 d=0
.param vs={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 200n
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k

* five reset cycles settle the CMFB, then the measured cycle starts at 1.7 us. The inputs
* stay on vcmi until 1705 ns, as the top plates of a set that tracked in the previous cycle.
vclk clk 0 pwl(0n 0 1n 1 20n 1 21n 0 340n 0 341n 1 360n 1 361n 0 680n 0 681n 1 700n 1 701n 0 1020n 0 1021n 1 1040n 1 1041n 0 1360n 0 1361n 1 1380n 1 1381n 0 1700n 0 1701n 1 1720n 1 1721n 0)
vclki clki 0 pwl(0n 1 1705n 1 1706n 0)
brst rst 0 v={vdd}*v(clk)
brstb rstb 0 v={vdd}*(1-v(clk))
brsti rsti 0 v={vdd}*v(clki)
brstib rstib 0 v={vdd}*(1-v(clki))

* Cs bottom plates hold the sampled level, then move to the DAC level 6 ns into the cycle
vdac_p1 dac_p1_s 0 pwl(0 {vs+x/2} 1706n {vs+x/2} 1707n {vs+0.1})
vdac_p2 dac_p2_s 0 pwl(0 {vs+x/2} 1706n {vs+x/2} 1707n {vs-0.1+0.2*d})
vdac_n1 dac_n1_s 0 pwl(0 {vs-x/2} 1706n {vs-x/2} 1707n {vs-0.1})
vdac_n2 dac_n2_s 0 pwl(0 {vs-x/2} 1706n {vs-x/2} 1707n {vs+0.1-0.2*d})
rdac_p1 dac_p1_s dac_p1 1k
rdac_p2 dac_p2_s dac_p2 1k
rdac_n1 dac_n1_s dac_n1 1k
rdac_n2 dac_n2_s dac_n2 1k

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
xs_ap1 a_p1 dac_p1 vdd vss vdd vss tgate
xs_ap2 a_p2 dac_p2 vdd vss vdd vss tgate
xs_an1 a_n1 dac_n1 vdd vss vdd vss tgate
xs_an2 a_n2 dac_n2 vdd vss vdd vss tgate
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

* amplify switches closed
vshort_p inn_g inn_f 0
vshort_n inp_g inp_f 0

* The CMFB gate floats in the operating point. Start it near the level that the loads need
* (fitted to the operating points of an earlier load split; about 30 mV high at tt now), so the
* output common mode and vcmi have settled by the measured cycle.
.ic v(cmfb)={0.658 + 1.54*(vdd - 1.08)}

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn inp_g inn_g

* residues of 0.1, 0.2, 0.4 and 0.5 V with d = 0, and 0.4 V with d = +1
foreach k 1 2 3 4 5
  if $k = 1
    set case = r1
    alterparam x = 0.05
    alterparam d = 0
    let residue = 0.1
  end
  if $k = 2
    set case = r2
    alterparam x = 0.1
    alterparam d = 0
    let residue = 0.2
  end
  if $k = 3
    set case = r4
    alterparam x = 0.2
    alterparam d = 0
    let residue = 0.4
  end
  if $k = 4
    set case = r4d
    alterparam x = 0.4
    alterparam d = 1
    let residue = 0.4
  end
  if $k = 5
    set case = r5
    alterparam x = 0.25
    alterparam d = 0
    let residue = 0.5
  end
  reset
  tran 1n 3.3u 0 2n

  * gain after release at 1720 ns
  let vod = v(outp) - v(outn)
  let vid = v(inp_g) - v(inn_g)
  let g = vod/(residue/2)
  let v100 = -1
  let v200 = -1
  let v300 = -1
  let g190 = -1
  let gfin = -1
  let vidfin = 0
  let t2 = -1
  meas tran v100 find vod at=1820n
  meas tran v200 find vod at=1920n
  meas tran v300 find vod at=2020n
  meas tran g190 find g at=1910n
  meas tran gfin find g at=3.2u
  meas tran vidfin find vid at=3.2u
  meas tran t2 when g=2 rise=1 from=1721n

  * print only what was measured
  if g190 > 0
    echo "gain_190ns_$case = $&g190"
  end
  if gfin > 0
    let a0 = gfin*(residue/2)/vidfin
    echo "gain_settled_$case = $&gfin"
    echo "a0_$case = $&a0"
    if $k = 1
      set a0_small = $&a0
    end
    if $k = 3
      echo "a0 = $&a0"
    end
    if $k = 5
      if $?a0_small
        let a0_drop = 100*(1 - a0/$a0_small)
        echo "a0_drop_pct = $&a0_drop"
      end
    end
  end
  if t2 > 1721n
    let t2ns = (t2 - 1720n)*1e9
    echo "t_gain2_ns_$case = $&t2ns"
  end
  let ratio = (v300 - v200)/(v200 - v100)
  if ratio > 0
    if ratio < 1
      let tau = -100/ln(ratio)
      echo "tau_ns_$case = $&tau"
      if $k = 3
        echo "tau_ns = $&tau"
      end
    end
  end
end
.endc
.end
