* Column current sink
.subckt sink col en vbn vdd vss
* switch between column and source; on only in the CDS window
xsw col en mid vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 13 units of 200 nA: 2.6 uA, slews the largest 1 pF column by 0.8 V in 0.34 us
xs1 mid vbns vss vss sg13_lv_nmos w=1u l=2u m=13 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* own filtered bias
* The units' drain swings by most of a volt at each switch edge. On the shared vbn that kick reached
* the OTA tails 13 ns before transfer 0, so the units sit behind about 1 us of filter.
xrf vbns vdd vbn vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ triode resistor, as in the DTC's bias filter
xcf vdd vbns vdd vdd sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ gate capacitor, inverted, about 1 pF
.ends
