* MDAC amplify step of the OTA and CMFB

.include $ROOT/cells/column.spice

.param x=0.2 d=0
.param vs={vdd/2}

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

* step input x, sampled by set A through the calibration switches of the sampler
vxp_src vxp_s 0 {vs+x/2}
rxp vxp_s vxp 200
vxn_src vxn_s 0 {vs-x/2}
rxn vxn_s vxn 200

* park the column line at its reset level
vcol_src col_s 0 0.95
rcol col_s col 1k

* Five conditioning cycles settle the CMFB while set A samples x with its top plates on
* vcmi and set B sits in the amplify position. The OTA inputs stay on vcmi until 1705 ns.
* The DTC edge of each conditioning cycle comes 240 ns after the output reset and opens
* set A's top plates in the last one. Its bottom plates open 3 ns later and the sub-ADC
* strobes 1.5 ns after that. The measured cycle starts at 1700 ns in the column's reset
* order: set B leaves, set A's DAC plates are set, the inputs are released, then set A
* connects and set B tracks. It has no DTC edge, so the OTA settles fully while set B
* tracks and the StrongARMs stay in precharge.
vrsto rsto_s 0 pwl(0n 0 1n {vdd} 20n {vdd} 21n 0 340n 0 341n {vdd} 360n {vdd} 361n 0
+ 680n 0 681n {vdd} 700n {vdd} 701n 0 1020n 0 1021n {vdd} 1040n {vdd} 1041n 0
+ 1360n 0 1361n {vdd} 1380n {vdd} 1381n 0 1700n 0 1701n {vdd} 1720n {vdd} 1721n 0)
vrstob rstob_s 0 pwl(0n {vdd} 1n 0 20n 0 21n {vdd} 340n {vdd} 341n 0 360n 0 361n {vdd}
+ 680n {vdd} 681n 0 700n 0 701n {vdd} 1020n {vdd} 1021n 0 1040n 0 1041n {vdd}
+ 1360n {vdd} 1361n 0 1380n 0 1381n {vdd} 1700n {vdd} 1701n 0 1720n 0 1721n {vdd})
vrsti rsti_s 0 pwl(0n {vdd} 1705n {vdd} 1706n 0)
vrstib rstib_s 0 pwl(0n 0 1705n 0 1706n {vdd})
vstop stop_s 0 pwl(0n 0 260n 0 261n {vdd} 341.5n {vdd} 342.5n 0 600n 0 601n {vdd} 681.5n {vdd}
+ 682.5n 0 940n 0 941n {vdd} 1021.5n {vdd} 1022.5n 0 1280n 0 1281n {vdd} 1361.5n {vdd}
+ 1362.5n 0 1620n 0 1621n {vdd} 1701.5n {vdd} 1702.5n 0)
vstb stb_s 0 pwl(0n 0 264.5n 0 265.5n {vdd} 341.5n {vdd} 342.5n 0 604.5n 0 605.5n {vdd}
+ 681.5n {vdd} 682.5n 0 944.5n 0 945.5n {vdd} 1021.5n {vdd} 1022.5n 0 1284.5n 0
+ 1285.5n {vdd} 1361.5n {vdd} 1362.5n 0 1624.5n 0 1625.5n {vdd} 1701.5n {vdd} 1702.5n 0)
vtopa topa_s 0 pwl(0n {vdd} 1620n {vdd} 1621n 0)
vtopab topab_s 0 pwl(0n 0 1620n 0 1621n {vdd})
vcala cala_s 0 pwl(0n {vdd} 1623n {vdd} 1624n 0)
vampb ampb_s 0 pwl(0n {vdd} 1700n {vdd} 1701n 0)
vampbb ampbb_s 0 pwl(0n 0 1700n 0 1701n {vdd})
vdaca daca_s 0 pwl(0n 0 1701n 0 1702n {vdd})
vdacb dacb_s 0 pwl(0n {vdd} 1701n {vdd} 1702n 0)
vtopb topb_s 0 pwl(0n 0 1705n 0 1706n {vdd})
vtopbb topbb_s 0 pwl(0n {vdd} 1705n {vdd} 1706n 0)
vampa ampa_s 0 pwl(0n 0 1706.5n 0 1707.5n {vdd})
vampab ampab_s 0 pwl(0n {vdd} 1706.5n {vdd} 1707.5n 0)
rrsto rsto_s rsto 1k
rrstob rstob_s rstob 1k
rrsti rsti_s rsti 1k
rrstib rstib_s rstib 1k
rstop stop_s stop 1k
rstb stb_s stb 1k
rtopap topa_s topap 1k
rtopapb topab_s topapb 1k
rtopan topa_s topan 1k
rtopanb topab_s topanb 1k
rcala cala_s cala 1k
rampb ampb_s ampb 1k
rampbb ampbb_s ampbb 1k
rdaca1 daca_s daca1 1k
rdaca2 daca_s daca2 1k
rdacb dacb_s dacb 1k
rtopb topb_s topb 1k
rtopbb topbb_s topbb 1k
rbotb ampa_s botb 1k
rbotbb ampab_s botbb 1k
rampa ampa_s ampa 1k
rampab ampab_s ampab 1k

* static controls through 1 kOhm, with d forced through fdh
vhi hi 0 {vdd}
vlo lo 0 0
vfdh fdh_s 0 {d*vdd}
r_fdh fdh_s fdh 1k
r_fdl hi fdl 1k
r_usedec lo usedec 1k
r_bota lo bota 1k
r_botab hi botab 1k
r_sht lo sht 1k
r_shtb hi shtb 1k
r_zero lo zero 1k
r_cds lo cds 1k
r_shr_b lo shr_b 1k
r_shs_b lo shs_b 1k
r_calb lo calb 1k

* column blocks as the column wires them
xbias ibias vbn vbp vdd vss bias
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vxp vxn shr_b shs_b cala calb vdd vss sampler
xcaps a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn vss mdac_caps
xswitches a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp_g inn_g outp outn vcmi vcm vrefp vrefn decl dech usedec fdl fdh
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb
+ bota botab botb botbb daca1 daca2 dacb sht shtb vdd vss mdac_switches
xota inp_g inn_g outp outn cmfb vcmi cds vbn vbp vdd vss ota
xcmfb outp outn vcm cmfb rsto stop vbn vbp vdd vss cmfb
xcomphi outp outn vcalp vcaln zero stb dech dechb vdd vss strongarm
xcomplo outp outn vcaln vcalp vss stb decl declb vdd vss strongarm
xwires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp_g inn_g outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb
+ daca1 daca2 dacb sht shtb stb vss vss vss vss stop cala calb shr_b shs_b vss column_wires

* The CMFB gate floats in the operating point. Start it near the level that the loads need
* (fitted to the operating points of an earlier load split), so the output common mode and
* vcmi have settled by the measured cycle.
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
    if abs(vidfin) > 0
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
  end
  if t2 > 1721n
    let t2ns = (t2 - 1720n)*1e9
    echo "t_gain2_ns_$case = $&t2ns"
  end
  if v100 > 0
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
end
.endc
.end
