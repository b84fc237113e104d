* Telescopic OTA with vcmi and cascode bias replicas

.subckt ota inp inn outp outn cmfb vcmi hold vbn vbp vdd vss
* input pair, degenerated between the sources
xin_p dp inp sp vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1.5 uA, moderate inversion, small gate load on the top plates
xin_n dn inn sn vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1.5 uA, moderate inversion, small gate load on the top plates
xdeg sp sn vss rppd w=0.5u l=120u  $ about 62 kOhm of poly, no supply term: a gain of 2 about 233 ns after release at tt

* NMOS cascodes
xcasc_n_p outn vcasn dp vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ density of the vcasn replica
xcasc_n_n outp vcasn dn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ density of the vcasn replica

* tails, one bank a side so the degeneration carries no DC
xtail_p sp vbn vss vss sg13_lv_nmos w=1u l=2u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 8 bias units a side: 1.5 uA; with 62 kOhm a linear range near 93 mV
xtail_n sn vbn vss vss sg13_lv_nmos w=1u l=2u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 8 bias units a side: 1.5 uA; with 62 kOhm a linear range near 93 mV

* PMOS cascodes
xcasc_p_p outp vcasp up vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ weak inversion, density of the vcasp replica
xcasc_p_n outn vcasp un vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ weak inversion, density of the vcasp replica

* loads, seven units a side: three small ones on the CMFB gate keep the cmfb node light against
* the CMFB capacitors, four matched units at vbp carry the rest
xload_pc up cmfb vdd vdd sg13_lv_pmos w=1u l=1u m=3 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit W/L in a quarter of the area: 3 units on cmfb, gate load small against the 28 fF CMFB capacitors
xload_pb up vbp vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 4 units at vbp: 7 a side against 8 tails at their own drain voltages; large for matching
xload_nc un cmfb vdd vdd sg13_lv_pmos w=1u l=1u m=3 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit W/L in a quarter of the area: 3 units on cmfb, gate load small against the 28 fF CMFB capacitors
xload_nb un vbp vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 4 units at vbp: 7 a side against 8 tails at their own drain voltages; large for matching

* vcmi replica, self-cascode over a narrow long device
xrep_load vcmi vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 200 nA
xrep_in vcmi vcmi rs vss sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ input density within 20 %
xrep_tail rs vcmi vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ narrow and long, puts the tails near 0.11 V; small gate area keeps rs within the rails at a cold start
xdecap vcmi vss cap_cmim w=12u l=12u  $ about 220 fF against top-plate kicks

* vcmi hold for the CDS window
* The CDS top plates sample on vcmi at the reset and the signal edge, so vcmi must not move between
* them while the column swings. Twelve more replica diodes join vcmi for the window. Their current
* comes from PMOS units on a line of their own, whose diode carries a copy of the bias current, so
* it follows the replica's 200 nA at every corner (a resistor from vcm set the hold level -60 to
* +83 mV off vcmi's, and transfer 0 then amplified at another input common mode than the residue
* cycles). The units' switching kicks land on that line, which settles in tens of ns, not on vbp.
* Eight units feed the twelve diodes, so the hold sits 31 to 39 mV under the replica's quiet
* level. In the cycles vcmi runs below that level, because the output common mode settling after
* each reset drags the tracking set's top plates, and the DTC's first ramp after the window ends
* early; with eight units transfer 0 came within 0.23 % of half the residue gain at the three
* corners, against 0.6 % with twelve (doc/notes/transfer0-gain.md).
xhl_n hlm vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ bias unit, 200 nA into the line, always on
xhl_c hline vcasn hlm vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ cascode, holds hlm near vbn: without it DIBL gave 39 % more current
xhl_d hline hline vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ line diode; small gates keep the line fast
xhl_u hres hline vdd vdd sg13_lv_pmos w=0.5u l=1u m=8 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ eight copies of the diode, about 1.6 uA in the window
xhold_s hres hold vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ switch at 0.4 V; its resistance does not set the hold current, which the units define
xhold_d vcmi hold hdrn vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ switch, a few mV at 1.6 uA; open, the diodes pull hdrn to vss
xhold_in hdrn vcmi hrs vss sg13_lv_nmos w=0.5u l=2u m=12 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ twelve copies of xrep_in
xhold_tail hrs vcmi vss vss sg13_lv_nmos w=0.15u l=4u m=12 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ twelve copies of xrep_tail

* vcasn, self-cascode replica of the NMOS cascode
* The bottom devices were 0.5 um wide and 18 to 75 um long; their channel charge drove cx and rs to
* 3.6 to 4.2 V in the first nanoseconds of a cold start, a Newton hazard for the whole column.
xcasn_load vcasn vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 200 nA
xcasn_top vcasn vcasn cx vss sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ cascode density
xcasn_bot cx vcasn vss vss sg13_lv_nmos w=0.15u l=18u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ narrow and long, input drains near 0.29 V (0.26 V at ss); small gate area keeps cx within the rails at a cold start

* vcasp, self-cascode replica of the PMOS cascode
xcasp_load vcasp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 200 nA
xcasp_top vcasp vcasp cy vdd sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ cascode density
xcasp_bot cy vcasp vdd vdd sg13_lv_pmos w=0.5u l=6u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ leaves 0.15 to 0.2 V across the loads
.ends ota
