* OTA and CMFB start-up from a supply ramp

.include $ROOT/cells/column.spice

* control line driver on the ramping supply
* Two inverters give the line and its complement, each through 1 kOhm, so every level
* follows the supply as it ramps.
.subckt drive in out outb vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ about 1 ns edges into 40 fF behind 1 kOhm
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ twice the NMOS for equal edges
xn2 out_d mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as the first stage
xp2 out_d mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as the first stage
rout out_d out 1k
routb mid outb 1k
.ends drive

* supply ramp with the bias current present
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ib vdd ibias 200n

* references ramp with the supply, through their source resistance
vcm_src vcm_s 0 pwl(0 0 1u {vdd/2})
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 pwl(0 0 1u {vdd/2+0.1})
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 pwl(0 0 1u {vdd/2-0.1})
rrefn vrefn_s vrefn 200
vcalp_src vcalp_s 0 pwl(0 0 1u {vdd/2+0.05})
rcalp vcalp_s vcalp 200
vcaln_src vcaln_s 0 pwl(0 0 1u {vdd/2-0.05})
rcaln vcaln_s vcaln 200

* park the column line at its reset level
vcol_src col_s 0 pwl(0 0 1u 0.95)
rcol col_s col 1k

* Conversion cycles of 340 ns from t = 0, the sets taking turns: set A amplifies in even
* cycles and set B in odd ones, each with the sub-ADC's decision of the cycle before. A
* forced d = 0 would double the residue every cycle until the outputs clip. In each cycle
* the outputs reset for 20 ns and the inputs for 5 ns, the amplifying set connects 1.5 ns
* after the input reset, the DTC edge comes 240 ns after the output reset, the tracking
* bottom plates open 3 ns after it and the sub-ADC strobes 1.5 ns later. The DAC plates
* follow the set in the reset.
vrsto_in rsto_in 0 pulse(0 {vdd} 0 1n 1n 19n 340n)
vrsti_in rsti_in 0 pulse(0 {vdd} 0 1n 1n 4n 340n)
vampa_in ampa_in 0 pulse(0 {vdd} 6.5n 1n 1n 332.5n 680n)
vampb_in ampb_in 0 pulse(0 {vdd} 346.5n 1n 1n 332.5n 680n)
vtopb_in topb_in 0 pulse(0 {vdd} 5n 1n 1n 254n 680n)
vtopa_in topa_in 0 pulse(0 {vdd} 345n 1n 1n 254n 680n)
vbotb_in botb_in 0 pulse(0 {vdd} 6.5n 1n 1n 255.5n 680n)
vbota_in bota_in 0 pulse(0 {vdd} 346.5n 1n 1n 255.5n 680n)
vdaca_in daca_in 0 pulse(0 {vdd} 1n 1n 1n 339n 680n)
vstop_in stop_in 0 pulse(0 {vdd} 260n 1n 1n 80.5n 340n)
vstb_in stb_in 0 pulse(0 {vdd} 264.5n 1n 1n 76n 340n)
xdrsto rsto_in rsto rstob vdd vss drive
xdrsti rsti_in rsti rstib vdd vss drive
xdampa ampa_in ampa ampab vdd vss drive
xdampb ampb_in ampb ampbb vdd vss drive
xdtopb topb_in topb topbb vdd vss drive
xdtopap topa_in topap topapb vdd vss drive
xdtopan topa_in topan topanb vdd vss drive
xdbotb botb_in botb botbb vdd vss drive
xdbota bota_in bota botab vdd vss drive
xddaca1 daca_in daca1 dacb vdd vss drive
xddaca2 daca_in daca2 daca2b vdd vss drive
xdstop stop_in stop stopb vdd vss drive
xdstb stb_in stb stbb vdd vss drive

* static controls through 1 kOhm from the ramping supply or from ground
r_sht vss sht 1k
r_shtb vdd shtb 1k
r_usedec vdd usedec 1k
r_fdl vss fdl 1k
r_fdh vss fdh 1k
r_zero vss zero 1k
r_cds vss cds 1k
r_shr_b vss shr_b 1k
r_shs_b vss shs_b 1k
r_cala vss cala 1k
r_calb vss calb 1k

* column blocks as the column wires them
xbias ibias vbn vbp vdd vss bias
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vcalp vcaln shr_b shs_b cala calb vdd vss sampler
xcaps a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn vss mdac_caps
xswitches a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi vcm vrefp vrefn decl dech usedec fdl fdh
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb
+ bota botab botb botbb daca1 daca2 dacb sht shtb vdd vss mdac_switches
xota inp inn outp outn cmfb vcmi cds vbn vbp vdd vss ota
xcmfb outp outn vcm cmfb rsto stop vbn vbp vdd vss cmfb
xcomphi outp outn vcalp vcaln zero stb dech dechb vdd vss strongarm
xcomplo outp outn vcaln vcalp vss stb decl declb vdd vss strongarm
xwires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb
+ daca1 daca2 dacb sht shtb stb vss vss vss vss stop cala calb shr_b shs_b vss column_wires

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn vdd
tran 1n 5u 0 2n

* The output common mode is read just before each DTC edge, where the tracking set samples
* and the sub-ADC decides. Between those instants it moves by design: the reset lifts it by
* up to 0.3 V (the StrongARM precharge and the light, shorted outputs) and every strobe
* pulls it down by about 0.1 V.
let err = abs((v(outp)+v(outn))/2 - v(vdd)/2)
let cycles = 14
let last_out = -1
let k = 0
while k < cycles
  let t_edge = k*340e-9 + 259e-9
  let err_edge = 1
  meas tran err_edge find err at=$&t_edge
  if err_edge >= 0.025
    let last_out = k
  end
  let k = k + 1
end

* settled from the first edge after the last one outside the 25 mV window
if last_out < cycles - 1
  let settle = ((last_out + 1)*340e-9 + 259e-9)*1e6
  echo "settle_us = $&settle"
end
.endc
.end
