* non-overlapping phase generator

.subckt phasegen clk sela cds shr shs first vcs caz cstb stop rsti rstib rsto rstob ampa ampab ampb ampbb
+ topap topapb topan topanb topb topbb bota botab botb botbb cala calb shr_b shs_b daca1 daca2 dacb
+ sht shtb stb stbc azc sinken dstart vdd vss

* invert the shared inputs
xnclkb clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpclkb clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xncdsb cdsb cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpcdsb cdsb cds vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xnvcsb vcsb vcs vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpvcsb vcsb vcs vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xncazb cazb caz vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpcazb cazb caz vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

* latch sela while clk is high
xnlat latch clk sela vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ pass gate, minimum
xplat latch clkb sela vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ pass gate, minimum
xnselb selqb latch vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ latch forward inverter
xpselb selqb latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ latch forward inverter
xnkeep latch selqb vss vss sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper, the input source overrides it
xpkeep latch selqb vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper, the input source overrides it
xnsela selq selqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fans out to eight gates
xpsela selq selqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ fans out to eight gates

* reset the OTA inputs for 5 ns after clk rises, and in cds
xnwd1 clkd1b clk vss vss sg13_lv_nmos w=0.15u l=4.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 5 ns input reset
xpwd1 clkd1b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcd1 clkd1b vss cap_cmim w=4.2u l=4.2u  $ delay capacitor
xnd1 clkd1 clkd1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ restores the slow edge
xpd1 clkd1 clkd1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ restores the slow edge
xngrstia rstin clkb grstim vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngrstib rstin clkd1 grstim vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngrstic grstim cdsb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xpgrstia grstiu clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgrstib rstin clkd1 grstiu vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgrstic rstin cdsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xnrstib rstib rstin vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xprstib rstib rstin vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xnrsti rsti rstib vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xprsti rsti rstib vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates

* reset the OTA outputs while clk is high, and in cds
xngrstoa rston clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xngrstob rston cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xpgrstoa grstom clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xpgrstob rston cds grstom vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xnrsto rsto rston vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xprsto rsto rston vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xnrstob rstob rsto vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xprstob rstob rsto vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xndstart dstart rsto vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the DTC start gates
xpdstart dstart rsto vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the DTC start gates

* connect the amplifying set after the input reset ends
xpwad ampokd rstin vdd vdd sg13_lv_pmos w=0.15u l=3.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, holds the amplifier off about 1.5 ns after the input reset
xnwad ampokd rstin vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcad ampokd vss cap_cmim w=1.15u l=1.15u  $ delay capacitor
xnad ampoffr ampokd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ restores the slow edge
xpad ampoffr ampokd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ restores the slow edge
xnae ampok ampoffr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpae ampok ampoffr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xngampaa ampab selq gampam vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set A input switches
xngampab gampam ampok vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set A input switches
xpgampaa ampab selq vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set A input switches
xpgampab ampab ampok vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set A input switches
xnampa ampa ampab vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xpampa ampa ampab vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xngampba ampbb selqb gampbm vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B input switches
xngampbb gampbm ampok vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B input switches
xpgampba ampbb selqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B input switches
xpgampbb ampbb ampok vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B input switches
xnampb ampb ampbb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xpampb ampb ampbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates

* open the tracking top plates at the DTC edge
xngtracka track stop vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xngtrackb track cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xpgtracka gtrackm stop vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xpgtrackb track cds gtrackm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xngtopba topbb selq gtopbm vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B top-plate switches
xngtopbb gtopbm track vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B top-plate switches
xpgtopba topbb selq vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B top-plate switches
xpgtopbb topbb track vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B top-plate switches
xntopb topb topbb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xptopb topb topbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xngtopana topanx selqb gtopanm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngtopanb gtopanm track vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngtopanc topanx shr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ sized for two in series
xpgtopana gtopanu selqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgtopanb gtopanu track vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgtopanc topanx shr gtopanu vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xntopan topan topanx vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xptopan topan topanx vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xntopanb topanb topan vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xptopanb topanb topan vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xngtopapa topapx selqb gtopapm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngtopapb gtopapm track vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sized for two in series
xngtopapc topapx shs vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ sized for two in series
xpgtopapa gtopapu selqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgtopapb gtopapu track vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xpgtopapc topapx shs gtopapu vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ sized for two in series
xntopap topap topapx vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xptopap topap topapx vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xntopapb topapb topap vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xptopapb topapb topap vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates

* delay stop by 3 ns for the bottom plates and strobes
xnwsd stopdb stop vss vss sg13_lv_nmos w=0.15u l=6.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns top-to-bottom gap
xpwsd stopdb stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcsd stopdb vss cap_cmim w=2.6u l=2.6u  $ delay capacitor
xnsd stopd stopdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ restores the slow edge, fans out to five gates
xpsd stopd stopdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ restores the slow edge, fans out to five gates
xngsampa sampling stopd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xngsampb sampling cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xpgsampa gsampm stopd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xpgsampb sampling cds gsampm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series

* open the tracking bottom plates, or the cal inputs
xngbotba botbb selq gbotbm1 vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B bottom-plate switches
xngbotbb gbotbm1 sampling gbotbm2 vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B bottom-plate switches
xngbotbc gbotbm2 vcsb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set B bottom-plate switches
xpgbotba botbb selq vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B bottom-plate switches
xpgbotbb botbb sampling vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B bottom-plate switches
xpgbotbc botbb vcsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set B bottom-plate switches
xnbotb botb botbb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xpbotb botb botbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xngbotaa botab selqb gbotam1 vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set A bottom-plate switches
xngbotab gbotam1 sampling gbotam2 vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set A bottom-plate switches
xngbotac gbotam2 vcsb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the PMOS gates of the set A bottom-plate switches
xpgbotaa botab selqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set A bottom-plate switches
xpgbotab botab sampling vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set A bottom-plate switches
xpgbotac botab vcsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the PMOS gates of the set A bottom-plate switches
xnbota bota botab vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives about 40 fF of switch gates
xpbota bota botab vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives about 40 fF of switch gates
xngcalba calbn selq gcalbm1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xngcalbb gcalbm1 sampling gcalbm2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xngcalbc gcalbm2 vcs vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xpgcalba calbn selq vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xpgcalbb calbn sampling vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xpgcalbc calbn vcs vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xncalb calb calbn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ feeds the sampler's own driver
xpcalb calb calbn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ feeds the sampler's own driver
xngcalaa calan selqb gcalam1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xngcalab gcalam1 sampling gcalam2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xngcalac gcalam2 vcs vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ three in series
xpgcalaa calan selqb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xpgcalab calan sampling vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xpgcalac calan vcs vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ three in series
xncala cala calan vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ feeds the sampler's own driver
xpcala cala calan vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ feeds the sampler's own driver

* strobe the comparators
xngstba stbn stopd gstbm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xngstbb gstbm cdsb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgstba stbn stopd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgstbb stbn cdsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xnstb stb stbn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives both sub-ADC clocks
xpstb stb stbn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives both sub-ADC clocks
xngstbca stbcn cstb gstbcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xngstbcb gstbcm stop vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgstbca stbcn cstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgstbcb stbcn stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xnstbc stbc stbcn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the cal comparator clock
xpstbc stbc stbcn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the cal comparator clock
xngazca azc cazb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the cal comparator auto-zero switches
xngazcb azc stop vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the cal comparator auto-zero switches
xpgazca gazcm cazb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the cal comparator auto-zero switches
xpgazcb azc stop gazcm vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ drives the cal comparator auto-zero switches

* select the DAC plates
xngdaca1a daca1 selqb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ PMOS three in series
xngdaca1b daca1 first vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ PMOS three in series
xngdaca1c daca1 cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ PMOS three in series
xpgdaca1a gdaca1m1 selqb vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u  $ PMOS three in series
xpgdaca1b gdaca1m2 first gdaca1m1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u  $ PMOS three in series
xpgdaca1c daca1 cds gdaca1m2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u  $ PMOS three in series
xngdaca2a daca2 selqb gdaca2m vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xngdaca2b gdaca2m cdsb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgdaca2a daca2 selqb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xpgdaca2b daca2 cdsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, two in series
xngdacba dacb selq vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xngdacbb dacb cds vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, PMOS two in series
xpgdacba gdacbm selq vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series
xpgdacbb dacb cds gdacbm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ minimum, PMOS two in series

* short the CDS half in transfer 0
xngshta shtb first gshtm vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the PMOS gates of the short switches
xngshtb gshtm ampa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the PMOS gates of the short switches
xpgshta shtb first vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the PMOS gates of the short switches
xpgshtb shtb ampa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the PMOS gates of the short switches
xnsht sht shtb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the NMOS gates of the short switches
xpsht sht shtb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the NMOS gates of the short switches

* hold the column bottom plates 3 ns after the top plates
xpwshr shrdb shr vdd vdd sg13_lv_pmos w=0.15u l=2.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns hold of the column switch
xnwshr shrdb shr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcshr shrdb vss cap_cmim w=2.0u l=2.0u  $ delay capacitor
xnshr shr_b shrdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the sampler column switch driver
xpshr shr_b shrdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the sampler column switch driver
xpwshs shsdb shs vdd vdd sg13_lv_pmos w=0.15u l=2.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns hold of the column switch
xnwshs shsdb shs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcshs shsdb vss cap_cmim w=2.0u l=2.0u  $ delay capacitor
xnshs shs_b shsdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives the sampler column switch driver
xpshs shs_b shsdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives the sampler column switch driver

* keep the sink on 15 ns after cds
xpwsk sinkdb cds vdd vdd sg13_lv_pmos w=0.15u l=4.0u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 15 ns sink hold
xnwsk sinkdb cds vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge of the delay
xcsk sinkdb vss cap_cmim w=4.8u l=4.8u  $ delay capacitor
xnsk sinken sinkdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xpsk sinken sinkdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

.ends phasegen
