* Column bias generator

.subckt bias ibias vbn vbp vdd vss
* unit NMOS diode, sets vbn at 200 nA
xn_diode vbn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit NMOS cascode diode on top, holds the mirror drain at vbn
xn_stack ibias ibias vbn vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* unit NMOS mirror, 200 nA into the PMOS diode
xn_mirror mid vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit NMOS cascode; its drain would otherwise add 35 % through DIBL
xn_cascode vbp ibias mid vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* unit PMOS diode, 200 nA at the reference density
xp_diode vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bias
