* allset column
.subckt column col vcm vrefp vrefn vcalp vcaln ibias clk sela cds shr shs first vcs caz cstb cconn cal
+ usedec fdl fdh zero c6 c5 c4 c3 c2 c1 c0 dech decl caldec vdd vss

* bias and column sink
xbias ibias vbn vbp vdd vss bias
xsink col sinken vbp vdd vss sink

* sampler, capacitor sets and their switches
xsampler col a_p1 a_n1 a_p2 a_n2 b_p1 b_n1 b_p2 b_n2 vcalp vcaln shr_b shs_b cala calb vdd vss sampler
xcaps a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn vss mdac_caps
xswitches a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi vcm vrefp vrefn decl dech usedec fdl fdh
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb
+ bota botab botb botbb daca1 daca2 dacb sht shtb vdd vss mdac_switches

* amplifier
xota inp inn outp outn cmfb vcmi cds vbn vbp vdd vss ota
xcmfb outp outn vcm cmfb rsto stop vbn vbp vdd vss cmfb

* sub-ADC: thresholds of +0.1 V and -0.1 V from vcal, crossed for the lower one
* The upper one decides at zero in the last cycle, so every code transition falls on a whole LSB.
xcomphi outp outn vcalp vcaln zero stb dech dechb vdd vss strongarm
xcomplo outp outn vcaln vcalp vss stb decl declb vdd vss strongarm

* calibration comparator, reaches the OTA only through its own switches
xcalcomp outp outn cconn azc stbc cal caldec vbn vbp vdd vss calcomp

* timing
xdtc dstart c6 c5 c4 c3 c2 c1 c0 stop vbn vbp vdd vss dtc
xphase clk sela cds shr shs first vcs caz cstb stop rsti rstib rsto rstob ampa ampab ampb ampbb
+ topap topapb topan topanb topb topbb bota botab botb botbb cala calb shr_b shs_b daca1 daca2 dacb
+ sht shtb stb stbc azc sinken dstart vdd vss phasegen

* estimated wiring
xwires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb daca1 daca2 dacb sht shtb stb stbc azc sinken dstart stop cala calb shr_b shs_b vss column_wires
.ends

* Estimated wiring and cap_cmim bottom-plate load
* A unit's Metal5 plate adds about 0.6 fF to substrate; routing about 3 fF a net.
* A drawn block drops its own share of these.
.subckt column_wires a_tp a_tn a_p1 a_n1 a_p2 a_n2 a_fp a_fn b_tp b_tn b_p1 b_n1 b_p2 b_n2 b_fp b_fn
+ inp inn outp outn vcmi col
+ rsti rstib rsto rstob ampa ampab ampb ampbb topap topapb topan topanb topb topbb bota botab botb botbb daca1 daca2 dacb sht shtb stb stbc azc sinken dstart stop cala calb shr_b shs_b vss
cwatp a_tp vss 4f
cwatn a_tn vss 4f
cwbtp b_tp vss 4f
cwbtn b_tn vss 4f
cwap1 a_p1 vss 7f
cwan1 a_n1 vss 7f
cwap2 a_p2 vss 7f
cwan2 a_n2 vss 7f
cwbp1 b_p1 vss 7f
cwbn1 b_n1 vss 7f
cwbp2 b_p2 vss 7f
cwbn2 b_n2 vss 7f
cwafp a_fp vss 6f
cwafn a_fn vss 6f
cwbfp b_fp vss 6f
cwbfn b_fn vss 6f
cwinp inp vss 5f
cwinn inn vss 5f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwvcmi vcmi vss 10f
cwcol col vss 10f
* phase lines from the generator to the switch rows, about 40 um of Metal2 each
cwrsti rsti vss 4f
cwrstib rstib vss 4f
cwrsto rsto vss 4f
cwrstob rstob vss 4f
cwampa ampa vss 4f
cwampab ampab vss 4f
cwampb ampb vss 4f
cwampbb ampbb vss 4f
cwtopap topap vss 4f
cwtopapb topapb vss 4f
cwtopan topan vss 4f
cwtopanb topanb vss 4f
cwtopb topb vss 4f
cwtopbb topbb vss 4f
cwbota bota vss 4f
cwbotab botab vss 4f
cwbotb botb vss 4f
cwbotbb botbb vss 4f
cwdaca1 daca1 vss 4f
cwdaca2 daca2 vss 4f
cwdacb dacb vss 4f
cwsht sht vss 4f
cwshtb shtb vss 4f
cwstb stb vss 4f
cwstbc stbc vss 4f
cwazc azc vss 4f
cwsinken sinken vss 4f
cwdstart dstart vss 4f
cwstop stop vss 4f
cwcala cala vss 4f
cwcalb calb vss 4f
cwshr_b shr_b vss 4f
cwshs_b shs_b vss 4f
.ends
