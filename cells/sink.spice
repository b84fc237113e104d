* Column current sink
.subckt sink col en vbp vdd vss

* The units hang on a bias line of their own, so that the column's swing and the turn-off kick
* stay off vbn, which the OTA tails and the DTC share.
xbp gate vbp vdd vdd sg13_lv_pmos w=2u l=2u m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ two units of the bias PMOS, 400 nA
xbd gate gate vss vss sg13_lv_nmos w=1u l=2u m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ two unit diodes: less of their noise reaches the 15 units
xcg gate vss cap_cmim w=12u l=12u  $ about 210 fF: narrows the line's noise, settles in about 40 ns

* switch between column and source; on only in the CDS window
xsw col en mid vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 15 units of 200 nA: 3.0 uA, slews the largest 1 pF column by 0.8 V in 0.27 us, with about 25 % of current to spare at ss
xs1 mid gate vss vss sg13_lv_nmos w=1u l=2u m=15 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
