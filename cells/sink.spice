* Column current sink
.subckt sink col en vbn vdd vss
* switch between column and source; on only in the CDS window
xsw col en mid vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 13 units of 200 nA: 2.6 uA, slews the largest 1 pF column by 0.8 V in 0.34 us
xs1 mid vbn vss vss sg13_lv_nmos w=1u l=2u m=13 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
