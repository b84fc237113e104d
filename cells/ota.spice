* Telescopic OTA with vcmi and cascode bias replicas

.subckt ota inp inn outp outn cmfb vcmi vbn vbp vdd vss
* input pair, degenerated between the sources
xin_p dp inp sp vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1.5 uA, moderate inversion, small gate load on the top plates
xin_n dn inn sn vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1.5 uA, moderate inversion, small gate load on the top plates
xdeg sp vdd sn vss sg13_lv_nmos w=0.5u l=11u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ triode near 70 kOhm: tau near 100 ns, lock near 190 ns after release

* NMOS cascodes
xcasc_n_p outn vcasn dp vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ density of the vcasn replica
xcasc_n_n outp vcasn dn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ density of the vcasn replica

* tails, one per side so the degeneration carries no DC
xtail_p1 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p2 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p3 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p4 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p5 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p6 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p7 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_p8 sp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n1 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n2 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n3 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n4 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n5 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n6 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n7 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release
xtail_n8 sn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 8 per side: 1.5 uA, lock near 190 ns after release

* PMOS cascodes
xcasc_p_p outp vcasp up vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ weak inversion, density of the vcasp replica
xcasc_p_n outn vcasp un vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ weak inversion, density of the vcasp replica

* loads, five units a side on the CMFB gate
xload_p1 up cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_p2 up cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_p3 up cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_p4 up cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_p5 up cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_p6 up vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 7 per side against 8 tails at their own drain voltages
xload_p7 up vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 7 per side against 8 tails at their own drain voltages
xload_n1 un cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_n2 un cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_n3 un cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_n4 un cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_n5 un cmfb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, CMFB share, keeps the common-mode offset within 8 mV
xload_n6 un vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 7 per side against 8 tails at their own drain voltages
xload_n7 un vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 7 per side against 8 tails at their own drain voltages

* vcmi replica, self-cascode over a long device
xrep_load vcmi vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 200 nA
xrep_in vcmi vcmi rs vss sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ input density within 20 %
xrep_tail rs vcmi vss vss sg13_lv_nmos w=0.5u l=18u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long, puts the tails near 0.11 V for the virtual-ground step
xdecap vcmi vss cap_cmim w=12u l=12u  $ about 220 fF against top-plate kicks

* vcasn, self-cascode replica of the NMOS cascode
xcasn_load vcasn vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ unit, 200 nA
xcasn_top vcasn vcasn cx vss sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ cascode density
xcasn_bot cx vcasn vss vss sg13_lv_nmos w=0.5u l=75u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long, input drains near 0.29 V (0.25 V at ss)

* vcasp, self-cascode replica of the PMOS cascode
xcasp_load vcasp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ unit, 200 nA
xcasp_top vcasp vcasp cy vdd sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ cascode density
xcasp_bot cy vcasp vdd vdd sg13_lv_pmos w=0.5u l=6u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ leaves 0.15 to 0.2 V across the loads
.ends ota
