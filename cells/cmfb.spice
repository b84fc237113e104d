* Switched-capacitor CMFB

.subckt cmfb outp outn vcm cmfb rst rstb vbn vbp vdd vss
* outp side, sense and refresh capacitors
xsense_p outp cmfb cap_cmim w=3u l=3u  $ one unit, light output load
xrefresh_p1 top_p bot_p cap_cmim w=3u l=3u  $ two units, fast start-up
xrefresh_p2 top_p bot_p cap_cmim w=3u l=3u  $ two units, fast start-up
xs_top_p_n top_p rstb vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small kick on vcm
xs_top_p_p top_p rst vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small kick on vcm
xs_bot_p_n bot_p rstb vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small kick on vbp
xs_bot_p_p bot_p rst vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small kick on vbp
xs_out_p_n top_p rst outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, outputs shorted when closed
xs_out_p_p top_p rstb outp vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, outputs shorted when closed
xs_gate_p_n bot_p rst cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small charge on cmfb
xs_gate_p_p bot_p rstb cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small charge on cmfb

* outn side, sense and refresh capacitors
xsense_n outn cmfb cap_cmim w=3u l=3u  $ one unit, light output load
xrefresh_n1 top_n bot_n cap_cmim w=3u l=3u  $ two units, fast start-up
xrefresh_n2 top_n bot_n cap_cmim w=3u l=3u  $ two units, fast start-up
xs_top_n_n top_n rstb vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small kick on vcm
xs_top_n_p top_n rst vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small kick on vcm
xs_bot_n_n bot_n rstb vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small kick on vbp
xs_bot_n_p bot_n rst vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small kick on vbp
xs_out_n_n top_n rst outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, outputs shorted when closed
xs_out_n_p top_n rstb outn vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, outputs shorted when closed
xs_gate_n_n bot_n rst cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum gate, small charge on cmfb
xs_gate_n_p bot_n rstb cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum gate, small charge on cmfb
.ends cmfb
