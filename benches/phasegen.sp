* phasegen timing: row starts after a trial and after a row

.csparam vddc={vdd}
.param load=1

vdd vdd 0 {vdd}

* Row controls in the column's order, on 10 ns ticks. Five cycles with the calibration
* controls leave sela latched high, as a trial does. Row A (cds from 1700 ns) runs two cycles
* and leaves sela latched low, as cycle 7 of a row does. Row B (cds from 3270 ns) runs three.
* In both rows cds falls 10 ns before the first clk rises. The DTC edge comes 170 ns after clk
* falls and clears 1.5 ns after the next reset starts.
vclk clksrc 0 pwl(0n 0 10n 0 11n {vdd} 30n {vdd} 31n 0 350n 0 351n {vdd} 370n {vdd}
+ 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 1030n 0 1031n {vdd} 1050n {vdd}
+ 1051n 0 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0 2600n 0 2601n {vdd} 2620n {vdd}
+ 2621n 0 2940n 0 2941n {vdd} 2960n {vdd} 2961n 0 4170n 0 4171n {vdd} 4190n {vdd}
+ 4191n 0 4510n 0 4511n {vdd} 4530n {vdd} 4531n 0 4850n 0 4851n {vdd} 4870n {vdd}
+ 4871n 0 5190n 0 5191n {vdd} 5210n {vdd} 5211n 0)
vcds cdssrc 0 pwl(0n 0 1700n 0 1701n {vdd} 2590n {vdd} 2591n 0 3270n 0 3271n {vdd} 4160n {vdd}
+ 4161n 0)
vshr shrsrc 0 pwl(0n 0 1700n 0 1701n {vdd} 2050n {vdd} 2051n 0 3270n 0 3271n {vdd} 3620n {vdd}
+ 3621n 0)
vshs shssrc 0 pwl(0n 0 2150n 0 2151n {vdd} 2580n {vdd} 2581n 0 3720n 0 3721n {vdd} 4150n {vdd}
+ 4151n 0)
vsela selasrc 0 pwl(0n {vdd} 340n {vdd} 341n 0 680n 0 681n {vdd} 1020n {vdd} 1021n 0 1360n 0
+ 1361n {vdd} 1700n {vdd} 1701n 0 2590n 0 2591n {vdd} 2930n {vdd} 2931n 0 4160n 0
+ 4161n {vdd} 4500n {vdd} 4501n 0 4840n 0 4841n {vdd})
vfirst firstsrc 0 pwl(0n 0 2590n 0 2591n {vdd} 2930n {vdd} 2931n 0 4160n 0 4161n {vdd} 4500n {vdd}
+ 4501n 0)
vvcs vcssrc 0 pwl(0n 0 340n 0 341n {vdd} 680n {vdd} 681n 0 1360n 0 1361n {vdd} 1700n {vdd}
+ 1701n 0)
vcaz cazsrc 0 pwl(0n 0 680n 0 681n {vdd} 1020n {vdd} 1021n 0)
vcstb cstbsrc 0 pwl(0n 0 1020n 0 1021n {vdd} 1360n {vdd} 1361n 0)
vstop stopsrc 0 pwl(0n 0 200n 0 201n {vdd} 351.5n {vdd} 352.5n 0 540n 0 541n {vdd} 691.5n {vdd}
+ 692.5n 0 880n 0 881n {vdd} 1031.5n {vdd} 1032.5n 0 1220n 0 1221n {vdd} 1371.5n {vdd}
+ 1372.5n 0 1560n 0 1561n {vdd} 1701.5n {vdd} 1702.5n 0 2790n 0 2791n {vdd} 2941.5n {vdd}
+ 2942.5n 0 3130n 0 3131n {vdd} 3271.5n {vdd} 3272.5n 0 4360n 0 4361n {vdd} 4511.5n {vdd}
+ 4512.5n 0 4700n 0 4701n {vdd} 4851.5n {vdd} 4852.5n 0 5040n 0 5041n {vdd} 5191.5n {vdd}
+ 5192.5n 0)

rclk clksrc clk 1k
rcds cdssrc cds 1k
rshr shrsrc shr 1k
rshs shssrc shs 1k
rsela selasrc sela 1k
rfirst firstsrc first 1k
rvcs vcssrc vcs 1k
rcaz cazsrc caz 1k
rcstb cstbsrc cstb 1k
rstop stopsrc stop 1k

xdut clk sela cds shr shs first vcs caz cstb stop rsti rstib rsto rstob ampa ampab ampb ampbb
+ topap topapb topan topanb topb topbb bota botab botb botbb cala calb shr_b shs_b daca1 daca2 dacb
+ sht shtb stb stbc azc sinken dstart vdd 0 phasegen

* Loads: the switch gates each line drives in the column, from mdac_switches, sampler, cmfb,
* strongarm, calcomp, sink and dtc, at 1.31 fF/um for an NMOS switch and 1.09 fF/um for a
* PMOS switch with its channel near mid-rail, 2 fF/um for a logic input, plus 4 fF of wiring.
cl_rsti rsti 0 {9f*load}
cl_rstib rstib 0 {13f*load}
cl_rsto rsto 0 {16f*load}
cl_rstob rstob 0 {20f*load}
cl_ampa ampa 0 {29f*load}
cl_ampab ampab 0 {42f*load}
cl_ampb ampb 0 {29f*load}
cl_ampbb ampbb 0 {42f*load}
cl_topap topap 0 {7f*load}
cl_topapb topapb 0 {8f*load}
cl_topan topan 0 {7f*load}
cl_topanb topanb 0 {8f*load}
cl_topb topb 0 {9f*load}
cl_topbb topbb 0 {13f*load}
cl_bota bota 0 {15f*load}
cl_botab botab 0 {21f*load}
cl_botb botb 0 {15f*load}
cl_botbb botbb 0 {21f*load}
cl_sht sht 0 {7f*load}
cl_shtb shtb 0 {8f*load}
cl_cala cala 0 {12f*load}
cl_calb calb 0 {12f*load}
cl_shr_b shr_b 0 {10f*load}
cl_shs_b shs_b 0 {10f*load}
cl_daca1 daca1 0 {12f*load}
cl_daca2 daca2 0 {12f*load}
cl_dacb dacb 0 {20f*load}
cl_stb stb 0 {17f*load}
cl_stbc stbc 0 {7f*load}
cl_azc azc 0 {6f*load}
cl_sinken sinken 0 {7f*load}
cl_dstart dstart 0 {5f*load}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(cds) v(shr) v(shs) v(stop) v(rsti) v(rstib) v(rsto) v(rstob) v(dstart) v(ampa) v(ampab) v(ampb) v(ampbb)
+ v(topap) v(topapb) v(topan) v(topanb) v(topb) v(topbb) v(bota) v(botab) v(botb) v(botbb) v(cala) v(calb)
+ v(sht) v(shtb) v(shr_b) v(shs_b) v(stb) v(sinken) i(vdd)
echo "phasegen: transient with the switch loads"
tran 0.1n 5230n 0 0.5n
let half = vddc / 2
let lo = vddc * 0.1
let hi = vddc * 0.9

* mark every result as missing, so that a failed measure is not taken for a value
foreach name gap_a0 gap_a gap_b off_a off_b tb_a tb_b bs_a bs_b rsti_w hold_r hold_s sink
  let $name = -1
end
let qdd = 1
foreach name e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14
  let $name = -1
end
foreach line topap topan topb bota botb ampa ampb cala calb sht dstart rstib rstob
  let a_$line = -1
  let b_$line = -1
end
foreach line topapb topanb topbb botab botbb ampab ampbb shtb rsti rsto
  let a_$line = -1
  let b_$line = -1
end

* input reset to amplifier connection: row A cycle 0, row B cycles 0 and 1
meas tran gap_a0 trig v(rsti) val=half fall=1 td=2595n targ v(ampa) val=half rise=1 td=2595n
meas tran gap_a trig v(rsti) val=half fall=1 td=4165n targ v(ampa) val=half rise=1 td=4165n
meas tran gap_b trig v(rsti) val=half fall=1 td=4505n targ v(ampb) val=half rise=1 td=4505n

* clk rise to amplifier release, end of row B cycles 0 and 1
meas tran off_a trig v(clk) val=half rise=1 td=4505n targ v(ampa) val=half fall=1 td=4505n
meas tran off_b trig v(clk) val=half rise=1 td=4845n targ v(ampb) val=half fall=1 td=4845n

* top plate to bottom plate to strobe, set B in cycle 0 and set A in cycle 1
meas tran tb_b trig v(topb) val=half fall=1 td=4300n targ v(botb) val=half fall=1 td=4300n
meas tran tb_a trig v(topan) val=half fall=1 td=4650n targ v(bota) val=half fall=1 td=4650n
meas tran bs_b trig v(botb) val=half fall=1 td=4300n targ v(stb) val=half rise=1 td=4300n
meas tran bs_a trig v(bota) val=half fall=1 td=4650n targ v(stb) val=half rise=1 td=4650n

* input reset width, column switch hold and sink turn-off in row B
meas tran rsti_w trig v(clk) val=half rise=1 td=4505n targ v(rsti) val=half fall=1 td=4505n
meas tran hold_r trig v(shr) val=half fall=1 td=3600n targ v(shr_b) val=half fall=1 td=3600n
meas tran hold_s trig v(shs) val=half fall=1 td=4100n targ v(shs_b) val=half fall=1 td=4100n
meas tran sink trig v(topap) val=half fall=1 td=4100n targ v(sinken) val=half fall=1 td=4100n

* 10-90% edges of the switch lines in row B
meas tran e1 trig v(ampa) val=lo rise=1 td=4165n targ v(ampa) val=hi rise=1 td=4165n
meas tran e2 trig v(ampab) val=hi fall=1 td=4165n targ v(ampab) val=lo fall=1 td=4165n
meas tran e3 trig v(ampb) val=hi fall=1 td=4845n targ v(ampb) val=lo fall=1 td=4845n
meas tran e4 trig v(ampbb) val=lo rise=1 td=4845n targ v(ampbb) val=hi rise=1 td=4845n
meas tran e5 trig v(topb) val=hi fall=1 td=4300n targ v(topb) val=lo fall=1 td=4300n
meas tran e6 trig v(topbb) val=lo rise=1 td=4300n targ v(topbb) val=hi rise=1 td=4300n
meas tran e7 trig v(topan) val=hi fall=1 td=4650n targ v(topan) val=lo fall=1 td=4650n
meas tran e8 trig v(topanb) val=lo rise=1 td=4650n targ v(topanb) val=hi rise=1 td=4650n
meas tran e9 trig v(bota) val=hi fall=1 td=4650n targ v(bota) val=lo fall=1 td=4650n
meas tran e10 trig v(botab) val=lo rise=1 td=4650n targ v(botab) val=hi rise=1 td=4650n
meas tran e11 trig v(rsti) val=hi fall=1 td=4505n targ v(rsti) val=lo fall=1 td=4505n
meas tran e12 trig v(rstib) val=lo rise=1 td=4505n targ v(rstib) val=hi rise=1 td=4505n
meas tran e13 trig v(rsto) val=hi fall=1 td=4520n targ v(rsto) val=lo fall=1 td=4520n
meas tran e14 trig v(rstob) val=lo rise=1 td=4520n targ v(rstob) val=hi rise=1 td=4520n

* row start: lines that must stay off and resets that must stay on, from the fall of cds
* to the first clk rise, after sela was left high (row A) and low (row B)
foreach line topap topan topb bota botb ampa ampb cala calb sht dstart rstib rstob
  meas tran a_$line max v($line) from=2590.5n to=2600n
  meas tran b_$line max v($line) from=4160.5n to=4170n
end
foreach line topapb topanb topbb botab botbb ampab ampbb shtb rsti rsto
  meas tran a_$line min v($line) from=2590.5n to=2600n
  meas tran b_$line min v($line) from=4160.5n to=4170n
end

* average supply power over the three cycles of row B, switch loads included
meas tran qdd integ i(vdd) from=4169n to=5189n

if gap_a0 > 0 & gap_a > 0 & gap_b > 0
  let rsti_to_amp_ns = 1e9 * min(gap_a0, min(gap_a, gap_b))
  print rsti_to_amp_ns
end
if off_a > 0 & off_b > 0
  let amp_off_ns = 1e9 * max(off_a, off_b)
  print amp_off_ns
end
if tb_a > 0 & tb_b > 0
  let top_to_bot_ns = 1e9 * min(tb_a, tb_b)
  print top_to_bot_ns
end
if bs_a > 0 & bs_b > 0
  let bot_to_strobe_ns = 1e9 * min(bs_a, bs_b)
  print bot_to_strobe_ns
end
if rsti_w > 0
  let input_reset_ns = 1e9 * rsti_w
  print input_reset_ns
end
if hold_r > 0 & hold_s > 0
  let column_hold_ns = 1e9 * min(hold_r, hold_s)
  print column_hold_ns
end
if sink > 0
  let sink_delay_ns = 1e9 * sink
  print sink_delay_ns
end
let edges = vector(14)
let edges[0] = e1
let edges[1] = e2
let edges[2] = e3
let edges[3] = e4
let edges[4] = e5
let edges[5] = e6
let edges[6] = e7
let edges[7] = e8
let edges[8] = e9
let edges[9] = e10
let edges[10] = e11
let edges[11] = e12
let edges[12] = e13
let edges[13] = e14
if vecmin(edges) > 0
  let edge_max_ns = 1e9 * vecmax(edges)
  let edge_min_ns = 1e9 * vecmin(edges)
  print edge_max_ns edge_min_ns
end
let glitch = 0
let missing = 0
foreach line topap topan topb bota botb ampa ampb cala calb sht dstart rstib rstob
  let glitch = max(glitch, max(a_$line, b_$line))
  if min(a_$line, b_$line) < -0.5
    let missing = 1
  end
end
foreach line topapb topanb topbb botab botbb ampab ampbb shtb rsti rsto
  let glitch = max(glitch, vddc - min(a_$line, b_$line))
  if min(a_$line, b_$line) < -0.5
    let missing = 1
  end
end
if missing = 0
  let row_start_glitch_v = glitch
  print row_start_glitch_v
end
if qdd < 0
  let power_uw = -qdd * vddc / 1020n * 1e6
  print power_uw
end

* repeat without the switch loads for the generator's own power
echo "phasegen: transient without the switch loads"
alterparam load=1e-6
reset
save i(vdd)
tran 0.1n 5230n 0 0.5n
let qcore = 1
meas tran qcore integ i(vdd) from=4169n to=5189n
if qcore < 0
  let power_core_uw = -qcore * vddc / 1020n * 1e6
  print power_core_uw
end
.endc
.end
