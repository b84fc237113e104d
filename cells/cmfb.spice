* Switched-capacitor CMFB
* The refresh capacitors learn the output common mode in the phase where it matters: they sit
* between the outputs and cmfb from the end of the output reset to the DTC edge, and are charged
* to vcm - vbp in the rest of the cycle (the reset and the strobes). A refresh during the reset
* learned the level of lightly loaded, kicked outputs, and the amplify phase then sat 110 mV low.
* There is no separate sense capacitor: in the amplify phase the refresh capacitors sense, and in
* the reset and the strobes cmfb holds its level on the load gates, so the outputs carry 28 fF
* a side instead of 14 fF always plus 28 fF in the reset.

.subckt cmfb outp outn vcm cmfb rst stop vbn vbp vdd vss
* refresh phase, conn = NOR(rst, stop), with its complement
xconn_n1 conn rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, 8 small switch gates and wiring
xconn_n2 conn stop vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, light load on the DTC's stop line
xconn_p1 connm rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series, rises within 2 ns
xconn_p2 conn stop connm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ two in series, rises within 2 ns
xconi_n connb conn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, 8 small switch gates and wiring
xconi_p connb conn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum, 8 small switch gates and wiring
cw_connm connm vss 1f  $ estimated wiring
cw_conn conn vss 2f  $ estimated wiring
cw_connb connb vss 2f  $ estimated wiring

* outp side: refresh capacitors and their switches
xrefresh_p1 top_p bot_p cap_cmim w=3u l=3u  $ two units against about 35 fF on cmfb: each cycle corrects over 40 % of the offset
xrefresh_p2 top_p bot_p cap_cmim w=3u l=3u  $ two units against about 35 fF on cmfb: each cycle corrects over 40 % of the offset
xs_top_p_n top_p connb vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_top_p_p top_p conn vcm vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_bot_p_n bot_p connb vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ both kinds: vbp sits at mid-rail at ss
xs_bot_p_p bot_p conn vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ charges 28 fF within the 20 ns reset; its kick lands on vbp, not on cmfb
xs_out_p_n top_p conn outp vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ equal widths, gate feedthrough cancels; settles 28 fF well within the amplify phase
xs_out_p_p top_p connb outp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_gate_p_n bot_p conn cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ smallest gates of equal width: the channel charge on cmfb sets the common-mode offset
xs_gate_p_p bot_p connb cmfb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ smallest gates of equal width: the channel charge on cmfb sets the common-mode offset

* outn side: refresh capacitors and their switches
xrefresh_n1 top_n bot_n cap_cmim w=3u l=3u  $ two units against about 35 fF on cmfb: each cycle corrects over 40 % of the offset
xrefresh_n2 top_n bot_n cap_cmim w=3u l=3u  $ two units against about 35 fF on cmfb: each cycle corrects over 40 % of the offset
xs_top_n_n top_n connb vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_top_n_p top_n conn vcm vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_bot_n_n bot_n connb vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ both kinds: vbp sits at mid-rail at ss
xs_bot_n_p bot_n conn vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ charges 28 fF within the 20 ns reset; its kick lands on vbp, not on cmfb
xs_out_n_n top_n conn outn vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ equal widths, gate feedthrough cancels; settles 28 fF well within the amplify phase
xs_out_n_p top_n connb outn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ NMOS and PMOS of equal width: their gate feedthrough cancels
xs_gate_n_n bot_n conn cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ smallest gates of equal width: the channel charge on cmfb sets the common-mode offset
xs_gate_n_p bot_n connb cmfb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ smallest gates of equal width: the channel charge on cmfb sets the common-mode offset
.ends cmfb
