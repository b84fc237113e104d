* phasegen timing: one CDS window and three cycles

.csparam vddc={vdd}
.param ctg=40f csingle=10f

vdd vdd 0 {vdd}

* row timing: cds from 10 to 940 ns, then cycles from clk rises at 939, 1279 and 1619 ns
vclk clksrc 0 pwl(0 {vdd} 20n {vdd} 21n 0 939n 0 940n {vdd} 959n {vdd} 960n 0 1279n 0 1280n {vdd} 1299n {vdd} 1300n 0
+ 1619n 0 1620n {vdd} 1639n {vdd} 1640n 0 1959n 0 1960n {vdd})
vcds cdssrc 0 pwl(0 0 10n 0 11n {vdd} 940n {vdd} 941n 0)
vshr shrsrc 0 pwl(0 0 100n 0 101n {vdd} 299n {vdd} 300n 0)
vshs shssrc 0 pwl(0 0 640n 0 641n {vdd} 940n {vdd} 941n 0)
vsela selasrc 0 pwl(0 {vdd} 1274n {vdd} 1275n 0 1614n 0 1615n {vdd} 1954n {vdd} 1955n 0)
vfirst firstsrc 0 pwl(0 0 934n 0 935n {vdd} 1274n {vdd} 1275n 0)
vvcs vcssrc 0 pwl(0 0 1614n 0 1615n {vdd} 1954n {vdd} 1955n 0)
vcaz cazsrc 0 pwl(0 0 1274n 0 1275n {vdd} 1614n {vdd} 1615n 0)
vcstb cstbsrc 0 pwl(0 0 1614n 0 1615n {vdd} 1954n {vdd} 1955n 0)

* DTC edge 170 ns after dstart, cleared 1.5 ns after the next clk rise
vstop stopsrc 0 pulse(0 {vdd} 1129n 1n 1n 150.5n 340n)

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

* switch gates: about eight transmission gates on each complementary pair
cl1 rsti 0 {ctg}
cl2 rstib 0 {ctg}
cl3 rsto 0 {ctg}
cl4 rstob 0 {ctg}
cl5 ampa 0 {ctg}
cl6 ampab 0 {ctg}
cl7 ampb 0 {ctg}
cl8 ampbb 0 {ctg}
cl9 topap 0 {ctg}
cl10 topapb 0 {ctg}
cl11 topan 0 {ctg}
cl12 topanb 0 {ctg}
cl13 topb 0 {ctg}
cl14 topbb 0 {ctg}
cl15 bota 0 {ctg}
cl16 botab 0 {ctg}
cl17 botb 0 {ctg}
cl18 botbb 0 {ctg}
cl19 sht 0 {ctg}
cl20 shtb 0 {ctg}
cl21 cala 0 {csingle}
cl22 calb 0 {csingle}
cl23 shr_b 0 {csingle}
cl24 shs_b 0 {csingle}
cl25 daca1 0 {csingle}
cl26 daca2 0 {csingle}
cl27 dacb 0 {csingle}
cl28 stb 0 {csingle}
cl29 stbc 0 {csingle}
cl30 azc 0 {csingle}
cl31 sinken 0 {csingle}
cl32 dstart 0 {csingle}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(shr) v(shr_b) v(rsti) v(ampa) v(ampb) v(topb) v(botb) v(topap) v(topan) v(bota) v(sinken) i(vdd)
tran 0.1n 1990n 0 0.5n
let half = vddc / 2
let lo = vddc * 0.1
let hi = vddc * 0.9

* input reset to amplifier connection, cycles 0 and 1
meas tran gap_a trig v(rsti) val=half fall=1 td=930n targ v(ampa) val=half rise=1 td=930n
meas tran gap_b trig v(rsti) val=half fall=1 td=1270n targ v(ampb) val=half rise=1 td=1270n

* clk rise to amplifier release, end of cycles 0 and 1
meas tran off_a trig v(clk) val=half rise=1 td=1270n targ v(ampa) val=half fall=1 td=1270n
meas tran off_b trig v(clk) val=half rise=1 td=1610n targ v(ampb) val=half fall=1 td=1610n

* top plate to bottom plate, B in cycle 0 and A in cycle 1
meas tran tb_b trig v(topb) val=half fall=1 td=1100n targ v(botb) val=half fall=1 td=1100n
meas tran tb_a trig v(topan) val=half fall=1 td=1440n targ v(bota) val=half fall=1 td=1440n

* input reset width and column switch hold
meas tran rsti_w trig v(clk) val=half rise=1 td=1270n targ v(rsti) val=half fall=1 td=1270n
meas tran hold trig v(shr) val=half fall=1 targ v(shr_b) val=half fall=1

* signal sample to sink off
meas tran sink trig v(topap) val=half fall=1 td=930n targ v(sinken) val=half fall=1 td=930n

* edges of two loaded switch lines
meas tran edge_r trig v(ampa) val=lo rise=1 td=930n targ v(ampa) val=hi rise=1 td=930n
meas tran edge_f trig v(topb) val=hi fall=1 td=1100n targ v(topb) val=lo fall=1 td=1100n

* average power over the three cycles, switch gate loads included
meas tran qdd integ i(vdd) from=939n to=1959n

if gap_a > 0 & gap_b > 0
  let rsti_to_amp_ns = 1e9 * gap_a
  if gap_b < gap_a
    let rsti_to_amp_ns = 1e9 * gap_b
  end
  print rsti_to_amp_ns
end
if off_a > 0 & off_b > 0
  let amp_off_ns = 1e9 * off_a
  if off_b > off_a
    let amp_off_ns = 1e9 * off_b
  end
  print amp_off_ns
end
if tb_a > 0 & tb_b > 0
  let top_to_bot_ns = 1e9 * tb_a
  if tb_b < tb_a
    let top_to_bot_ns = 1e9 * tb_b
  end
  print top_to_bot_ns
end
if sink > 0
  let sink_delay_ns = sink * 1e9
  print sink_delay_ns
end
if edge_r > 0 & edge_f > 0
  let edge_max_ns = 1e9 * edge_r
  if edge_f > edge_r
    let edge_max_ns = 1e9 * edge_f
  end
  print edge_max_ns
end
if qdd < 0
  let power_uw = -qdd * vddc / 1020n * 1e6
  print power_uw
end

* repeat without the switch loads for the generator's own power
alterparam ctg = 1e-18
alterparam csingle = 1e-18
reset
save i(vdd)
tran 0.1n 1990n 0 0.5n
meas tran qcore integ i(vdd) from=939n to=1959n
if qcore < 0
  let power_core_uw = -qcore * vddc / 1020n * 1e6
  print power_core_uw
end
.endc
.end
