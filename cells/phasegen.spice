* Phase generator

.subckt phasegen clk sela cds shr shs first vcs caz cstb stop rsti rstib rsto rstob ampa ampab ampb ampbb
+ topap topapb topan topanb topb topbb bota botab botb botbb cala calb shr_b shs_b daca1 daca2 dacb
+ sht shtb stb stbc azc sinken dstart vdd vss

* time the input reset from the clk rise
xclkw clk_ramp clk vss vss sg13_lv_nmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 5 ns input reset
xclkup clk_ramp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ recharges the ramp as clk falls
xclklatn clk_late clk_ramp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ fast edge, follows clk down
xclklatp clk_late clk_ramp vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate on the slow edge: ramp capacitance, little crowbar current
xclkbn clk_late_b clk_late vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xclkbp clk_late_b clk_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

* Hold the resets from cds until the input reset of the first cycle of the row ends, so that
* no set is connected before the new sela is latched, whatever the last cycle left.
xholdset hold_b cds vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ sets the hold against the weak keeper
xholdclr hold_b clk_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ clears the hold against the weak keeper
xholdn hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ drives four gate inputs
xholdp hold hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives four gate inputs
xkeepn hold_b hold vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper
xkeepp hold_b hold vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper

* reset the OTA outputs while clk is high and in the hold
xrstobn1 rstob clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NOR into 20 fF
xrstobn2 rstob hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NOR into 20 fF
xrstobp1 rstob_mid hold vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u  $ two in series into 20 fF
xrstobp2 rstob clk rstob_mid vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u  $ two in series into 20 fF
xrston rsto rstob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 16 fF of switch gates and wiring
xrstop rsto rstob vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ 16 fF of switch gates and wiring
xdstartn dstart rsto vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, DTC start gates only
xdstartp dstart rsto vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, DTC start gates only

* reset the OTA inputs for 5 ns after clk rises and in the hold
xrstibn1 rstib clk rstib_mid vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 13 fF
xrstibn2 rstib_mid clk_late_b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 13 fF
xrstibn3 rstib hold vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u  $ hold path, not timed
xrstibp1 rstib_up hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ two in series into 13 fF
xrstibp2 rstib clk rstib_up vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ two in series into 13 fF
xrstibp3 rstib clk_late_b rstib_up vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ two in series into 13 fF
xrstin rsti rstib vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 9 fF of switch gates and wiring
xrstip rsti rstib vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 9 fF of switch gates and wiring

* connect the amplifying set 1.5 ns after the input reset ends
xampw amp_ramp rsti vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 1.5 ns gap
xampdn amp_ramp rsti vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ drops the amplifier as soon as the reset starts
xampoffn amp_off amp_ramp vss vss sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate on the slow edge: ramp capacitance, little crowbar current
xampoffp amp_off amp_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge, drops the amplifier
xamponn amp_on amp_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives three gate inputs
xamponp amp_on amp_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives three gate inputs
xampabn1 ampab amp_on ampab_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ two in series into 42 fF
xampabn2 ampab_mid selq vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ two in series into 42 fF
xampabp1 ampab amp_on vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ 42 fF of switch gates and wiring
xampabp2 ampab selq vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selq never times an edge
xampan ampa ampab vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 29 fF of switch gates and wiring
xampap ampa ampab vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 29 fF of switch gates and wiring
xampbbn1 ampbb amp_on ampbb_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ two in series into 42 fF
xampbbn2 ampbb_mid selqb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ two in series into 42 fF
xampbbp1 ampbb amp_on vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u  $ 42 fF of switch gates and wiring
xampbbp2 ampbb selqb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selqb never times an edge
xampbn ampb ampbb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 29 fF of switch gates and wiring
xampbp ampb ampbb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 29 fF of switch gates and wiring

* Latch sela while neither set is connected to the OTA. The pass gate opens only after both
* amplifier lines are low, so a change of sela can never reach a connected set.
xseln1 sela ampab sel_pass_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ pass gate, two in series
xseln2 sel_pass_n ampbb sel vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ pass gate, two in series
xselp1 sela ampa sel_pass_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ pass gate, two in series
xselp2 sel_pass_p ampb sel vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ pass gate, two in series
xselbn selqb sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives seven gate inputs
xselbp selqb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives seven gate inputs
xselkn sel selqb vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper, the pass gate overrides it
xselkp sel selqb vdd vdd sg13_lv_pmos w=0.15u l=1.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak keeper, the pass gate overrides it
xselqn selq selqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ drives seven gate inputs
xselqp selq selqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ drives seven gate inputs

* open the tracking top plates at the DTC edge
xtrackn1 track stop vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, opens the top plates
xtrackn2 track rsti vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xtrackp1 track_mid rsti vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series, the rising edge is not timed
xtrackp2 track stop track_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series, the rising edge is not timed
xtopbbn1 topbb track topbb_mid vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ two in series into 13 fF
xtopbbn2 topbb_mid selq vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ two in series into 13 fF
xtopbbp1 topbb track vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 13 fF of switch gates and wiring
xtopbbp2 topbb selq vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selq never times an edge
xtopbn topb topbb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 9 fF of switch gates and wiring
xtopbp topb topbb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 9 fF of switch gates and wiring
xtopapbn1 topapb track topapb_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series into 8 fF
xtopapbn2 topapb_mid selqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series into 8 fF
xtopapbn3 topapb shs vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xtopapbp1 topapb_up shs vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 8 fF
xtopapbp2 topapb track topapb_up vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 8 fF
xtopapbp3 topapb selqb topapb_up vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selqb never times an edge
xtopapn topap topapb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, 7 fF
xtopapp topap topapb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, 7 fF
xtopanbn1 topanb track topanb_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series into 8 fF
xtopanbn2 topanb_mid selqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series into 8 fF
xtopanbn3 topanb shr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xtopanbp1 topanb_up shr vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 8 fF
xtopanbp2 topanb track topanb_up vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series into 8 fF
xtopanbp3 topanb selqb topanb_up vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selqb never times an edge
xtopann topan topanb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, 7 fF
xtopanp topan topanb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, 7 fF

* open the tracking bottom plates 3 ns after the top plates
xstopw stop_ramp stop vss vss sg13_lv_nmos w=0.15u l=5.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns gap
xstopup stop_ramp stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ recharges the ramp as stop falls
xsampbn1 sample_b stop_ramp sample_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ edge not timed
xsampbn2 sample_b_mid amp_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xsampbp1 sample_b stop_ramp vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate on the slow edge: ramp capacitance, little crowbar current
xsampbp2 sample_b amp_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xsampn sample sample_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xsampp sample sample_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xconvn1 sample_conv sample_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xconvn2 sample_conv vcs vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xconvp1 sample_conv_mid vcs vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series, the rising edge is not timed
xconvp2 sample_conv sample_b sample_conv_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series, the rising edge is not timed
xcalbn1 cal_b sample cal_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xcalbn2 cal_b_mid vcs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xcalbp1 cal_b sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xcalbp2 cal_b vcs vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xbotbbn1 botbb sample_conv botbb_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 21 fF
xbotbbn2 botbb_mid selq vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 21 fF
xbotbbp1 botbb sample_conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ 21 fF of switch gates and wiring
xbotbbp2 botbb selq vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selq never times an edge
xbotbn botb botbb vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u  $ 15 fF of switch gates and wiring
xbotbp botb botbb vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 15 fF of switch gates and wiring
xbotabn1 botab sample_conv botab_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 21 fF
xbotabn2 botab_mid selqb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 21 fF
xbotabp1 botab sample_conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ 21 fF of switch gates and wiring
xbotabp2 botab selqb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ holds only, selqb never times an edge
xbotan bota botab vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u  $ 15 fF of switch gates and wiring
xbotap bota botab vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 15 fF of switch gates and wiring
xcalbbn1 calb cal_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xcalbbn2 calb selqb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xcalbbp1 calb_mid selqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF
xcalbbp2 calb cal_b calb_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF
xcalabn1 cala cal_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xcalabn2 cala selq vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xcalabp1 cala_mid selq vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF
xcalabp2 cala cal_b cala_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF

* strobe the sub-ADC 1.5 ns after the bottom plates
xstbw strobe_ramp stop_ramp vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 1.5 ns gap
xstbdn strobe_ramp stop_ramp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ clears the strobe as stop falls
xstbin strobe_b strobe_ramp vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate on the slow edge: ramp capacitance, little crowbar current
xstbip strobe_b strobe_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ fast edge, clears the strobe
xstbn stb strobe_b vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u  $ 17 fF of comparator clock gates and wiring
xstbp stb strobe_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak: the strobe rises over about 1 ns into 21 fF, as in the StrongARM bench, so a decision spreads over several time steps

* strobe and auto-zero the cal comparator at the DTC edge
xstbcbn1 stbc_b stop stbc_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xstbcbn2 stbc_b_mid cstb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xstbcbp1 stbc_b stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xstbcbp2 stbc_b cstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xstbcn stbc stbc_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, one inverter input
xstbcp stbc stbc_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, one inverter input
xcazn caz_b caz vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xcazp caz_b caz vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
xazcn1 azc stop vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xazcn2 azc caz_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xazcp1 azc_mid caz_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series
xazcp2 azc stop azc_mid vdd sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u  $ two in series

* short the CDS half in transfer 0
* The short takes amp_on, not ampa, so that it closes with the set's connection and not two gates
* after it: a late short let the floating half kick the OTA inputs at ss (2.9 mV against 5.6 mV of
* transfer-0 error).
xshtbn1 shtb amp_on shtb_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xshtbn2 shtb_mid first vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ two in series
xshtbp1 shtb amp_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 8 fF of switch gates and wiring
xshtbp2 shtb first vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 8 fF of switch gates and wiring
xshtn sht shtb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, 7 fF
xshtp sht shtb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, 7 fF

* select the DAC plates
xdaca1bn1 dac_a1_b selq dac_a1_b_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, not timed
xdaca1bn2 dac_a1_b_mid hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, not timed
xdaca1bp1 dac_a1_b selq vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, not timed
xdaca1bp2 dac_a1_b hold_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, not timed
xdaca1n1 daca1 dac_a1_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xdaca1n2 daca1 first vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xdaca1p1 daca1_mid first vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF
xdaca1p2 daca1 dac_a1_b daca1_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 12 fF
xdacbn1 dacb selq vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xdacbn2 dacb hold vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xdacbp1 dacb_mid hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 20 fF
xdacbp2 dacb selq dacb_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series into 20 fF
xdaca2n daca2 dacb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xdaca2p daca2 dacb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

* keep the sink on through the hold
xsinkn sinken hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum
xsinkp sinken hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

* hold the column switches 3 ns after shr and shs fall
xshrw shr_ramp shr vdd vdd sg13_lv_pmos w=0.15u l=3.8u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns hold
xshrf shr_ramp shr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ fast edge of the delay
xshrbn shr_b shr_ramp vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate: ramp capacitance
xshrbp shr_b shr_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long gate: ramp capacitance
xshsw shs_ramp shs vdd vdd sg13_lv_pmos w=0.15u l=3.8u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, sets the 3 ns hold
xshsf shs_ramp shs vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ fast edge of the delay
xshsbn shs_b shs_ramp vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long gate: ramp capacitance
xshsbp shs_b shs_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long gate: ramp capacitance

* estimated wiring inside the cell
cw_clk_ramp clk_ramp vss 1f
cw_clk_late clk_late vss 1f
cw_clk_late_b clk_late_b vss 1f
cw_hold_b hold_b vss 1f
cw_hold hold vss 1f
cw_rstob_mid rstob_mid vss 1f
cw_rstib_mid rstib_mid vss 1f
cw_rstib_up rstib_up vss 1f
cw_amp_ramp amp_ramp vss 1f
cw_amp_off amp_off vss 1f
cw_amp_on amp_on vss 1f
cw_ampab_mid ampab_mid vss 1f
cw_selq selq vss 1f
cw_ampbb_mid ampbb_mid vss 1f
cw_selqb selqb vss 1f
cw_sel_pass_n sel_pass_n vss 1f
cw_sel sel vss 1f
cw_sel_pass_p sel_pass_p vss 1f
cw_track track vss 1f
cw_track_mid track_mid vss 1f
cw_topbb_mid topbb_mid vss 1f
cw_topapb_mid topapb_mid vss 1f
cw_topapb_up topapb_up vss 1f
cw_topanb_mid topanb_mid vss 1f
cw_topanb_up topanb_up vss 1f
cw_stop_ramp stop_ramp vss 1f
cw_sample_b sample_b vss 1f
cw_sample_b_mid sample_b_mid vss 1f
cw_sample sample vss 1f
cw_sample_conv sample_conv vss 1f
cw_sample_conv_mid sample_conv_mid vss 1f
cw_cal_b cal_b vss 1f
cw_cal_b_mid cal_b_mid vss 1f
cw_botbb_mid botbb_mid vss 1f
cw_botab_mid botab_mid vss 1f
cw_calb_mid calb_mid vss 1f
cw_cala_mid cala_mid vss 1f
cw_strobe_ramp strobe_ramp vss 1f
cw_strobe_b strobe_b vss 1f
cw_stbc_b stbc_b vss 1f
cw_stbc_b_mid stbc_b_mid vss 1f
cw_caz_b caz_b vss 1f
cw_azc_mid azc_mid vss 1f
cw_shtb_mid shtb_mid vss 1f
cw_dac_a1_b dac_a1_b vss 1f
cw_dac_a1_b_mid dac_a1_b_mid vss 1f
cw_daca1_mid daca1_mid vss 1f
cw_dacb_mid dacb_mid vss 1f
cw_shr_ramp shr_ramp vss 1f
cw_shs_ramp shs_ramp vss 1f

.ends phasegen
