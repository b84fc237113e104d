* 7-bit digital-to-time converter

.subckt dtc start c6 c5 c4 c3 c2 c1 c0 stop vbn vbp vdd vss

* buffer the code bits
xbn0a c0b c0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp0a c0b c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn0b s0 c0b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp0b s0 c0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn1a c1b c1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp1a c1b c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn1b s1 c1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp1b s1 c1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn2a c2b c2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp2a c2b c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn2b s2 c2b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp2b s2 c2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn3a c3b c3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp3a c3b c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn3b s3 c3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp3b s3 c3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn4a c4b c4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp4a c4b c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn4b s4 c4b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp4b s4 c4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn5a c5b c5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp5a c5b c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn5b s5 c5b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp5b s5 c5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn6a c6b c6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static input
xbp6a c6b c6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold
xbn6b s6 c6b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ minimum, static drive
xbp6b s6 c6b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ twice the NMOS for a mid-rail threshold

* filter the bias locally
xrf vbnl vdd vbn vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ triode resistor, keeps ramp kicks off the shared vbn
xcf vdd vbnl vdd vdd sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u  $ gate capacitor, inverted, holds the local bias

* coarse ramp sets t0
xpre1 ramp1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ recharges the ramp within 1 ns
xsw1 ramp1 start tail1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ switch only, the unit below limits
xcs1 tail1 vbnl vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ one bias unit, 200 nA
xc1 ramp1 vss cap_cmim w=3.9u l=3.9u  $ ramp capacitor for about 115 ns

* sense the coarse ramp
xsp1 go ramp1 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, limits crowbar current on the slow ramp
xsn1 go ramp1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ resets the fine ramp quickly

* fine ramp with the code capacitors
xpre2 ramp2 go vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u  $ recharges up to 290 fF within 1 ns
xsw2 ramp2 go tail2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ switch only, the units below limit
xcs2 tail2 vbnl vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u m=7  $ 7 bias units, 1.4 uA for 1 ns a code
xsc0 b0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 1 unit switches, junction scales with the bit
xsc1 b1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2  $ 2 unit switches, junction scales with the bit
xsc2 b2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4  $ 4 unit switches, junction scales with the bit
xsc3 b3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8  $ 8 unit switches, junction scales with the bit
xsc4 b4 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16  $ 16 unit switches, junction scales with the bit
xsc5 b5 s5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32  $ 32 unit switches, junction scales with the bit
xsc6 b6 s6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=64  $ 64 unit switches, junction scales with the bit
xcb6_0 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6: 64 units of the smallest MIM, 2.2 fF each
xcb6_1 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 1
xcb6_2 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 2
xcb6_3 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 3
xcb6_4 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 4
xcb6_5 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 5
xcb6_6 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 6
xcb6_7 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 7
xcb6_8 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 8
xcb6_9 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 9
xcb6_10 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 10
xcb6_11 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 11
xcb6_12 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 12
xcb6_13 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 13
xcb6_14 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 14
xcb6_15 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 15
xcb6_16 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 16
xcb6_17 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 17
xcb6_18 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 18
xcb6_19 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 19
xcb6_20 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 20
xcb6_21 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 21
xcb6_22 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 22
xcb6_23 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 23
xcb6_24 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 24
xcb6_25 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 25
xcb6_26 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 26
xcb6_27 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 27
xcb6_28 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 28
xcb6_29 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 29
xcb6_30 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 30
xcb6_31 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 31
xcb6_32 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 32
xcb6_33 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 33
xcb6_34 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 34
xcb6_35 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 35
xcb6_36 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 36
xcb6_37 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 37
xcb6_38 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 38
xcb6_39 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 39
xcb6_40 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 40
xcb6_41 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 41
xcb6_42 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 42
xcb6_43 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 43
xcb6_44 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 44
xcb6_45 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 45
xcb6_46 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 46
xcb6_47 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 47
xcb6_48 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 48
xcb6_49 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 49
xcb6_50 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 50
xcb6_51 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 51
xcb6_52 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 52
xcb6_53 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 53
xcb6_54 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 54
xcb6_55 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 55
xcb6_56 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 56
xcb6_57 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 57
xcb6_58 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 58
xcb6_59 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 59
xcb6_60 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 60
xcb6_61 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 61
xcb6_62 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 62
xcb6_63 ramp2 b6 cap_cmim w=1.15u l=1.15u  $ bit 6, unit 63
xcb5_0 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5: 32 units of the smallest MIM, 2.2 fF each
xcb5_1 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 1
xcb5_2 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 2
xcb5_3 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 3
xcb5_4 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 4
xcb5_5 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 5
xcb5_6 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 6
xcb5_7 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 7
xcb5_8 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 8
xcb5_9 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 9
xcb5_10 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 10
xcb5_11 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 11
xcb5_12 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 12
xcb5_13 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 13
xcb5_14 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 14
xcb5_15 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 15
xcb5_16 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 16
xcb5_17 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 17
xcb5_18 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 18
xcb5_19 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 19
xcb5_20 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 20
xcb5_21 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 21
xcb5_22 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 22
xcb5_23 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 23
xcb5_24 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 24
xcb5_25 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 25
xcb5_26 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 26
xcb5_27 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 27
xcb5_28 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 28
xcb5_29 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 29
xcb5_30 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 30
xcb5_31 ramp2 b5 cap_cmim w=1.15u l=1.15u  $ bit 5, unit 31
xcb4_0 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4: 16 units of the smallest MIM, 2.2 fF each
xcb4_1 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 1
xcb4_2 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 2
xcb4_3 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 3
xcb4_4 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 4
xcb4_5 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 5
xcb4_6 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 6
xcb4_7 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 7
xcb4_8 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 8
xcb4_9 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 9
xcb4_10 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 10
xcb4_11 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 11
xcb4_12 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 12
xcb4_13 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 13
xcb4_14 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 14
xcb4_15 ramp2 b4 cap_cmim w=1.15u l=1.15u  $ bit 4, unit 15
xcb3_0 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3: 8 units of the smallest MIM, 2.2 fF each
xcb3_1 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 1
xcb3_2 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 2
xcb3_3 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 3
xcb3_4 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 4
xcb3_5 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 5
xcb3_6 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 6
xcb3_7 ramp2 b3 cap_cmim w=1.15u l=1.15u  $ bit 3, unit 7
xcb2_0 ramp2 b2 cap_cmim w=1.15u l=1.15u  $ bit 2: 4 units of the smallest MIM, 2.2 fF each
xcb2_1 ramp2 b2 cap_cmim w=1.15u l=1.15u  $ bit 2, unit 1
xcb2_2 ramp2 b2 cap_cmim w=1.15u l=1.15u  $ bit 2, unit 2
xcb2_3 ramp2 b2 cap_cmim w=1.15u l=1.15u  $ bit 2, unit 3
xcb1_0 ramp2 b1 cap_cmim w=1.15u l=1.15u  $ bit 1: 2 units of the smallest MIM, 2.2 fF each
xcb1_1 ramp2 b1 cap_cmim w=1.15u l=1.15u  $ bit 1, unit 1
xcb0_0 ramp2 b0 cap_cmim w=1.15u l=1.15u  $ bit 0: 1 units of the smallest MIM, 2.2 fF each

* sense the fine ramp and sharpen
xsp2 done ramp2 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, limits crowbar current on the slow ramp
xsn2 done ramp2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ clears stop quickly at reset
xip doneb done vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long L limits crowbar on the slow sense edge
xin doneb done vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long L limits crowbar on the slow sense edge
xop stop doneb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the phase generator inputs
xon stop doneb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ drives the phase generator inputs

.ends dtc
