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
xc1 ramp1 vss cap_cmim w=5.2u l=5.2u  $ ramp capacitor: t0 near 185 ns, lock codes near mid-range

* sense the coarse ramp
xsp1 go ramp1 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, limits crowbar current on the slow ramp
xsn1 go ramp1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ resets the fine ramp quickly

* fine ramp with the code capacitors
xpre2 ramp2 go vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u  $ recharges up to 290 fF within 1 ns
xsw2 ramp2 go tail2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ switch only, the units below limit
xcs2 tail2 vbnl vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u m=9  $ 9 bias units, 1.8 uA for 0.8 ns a code
xsc0 b0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 1 unit switches, junction scales with the bit
xsc1 b1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2  $ 2 unit switches, junction scales with the bit
xsc2 b2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4  $ 4 unit switches, junction scales with the bit
xsc3 b3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8  $ 8 unit switches, junction scales with the bit
xsc4 b4 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16  $ 16 unit switches, junction scales with the bit
xsc5 b5 s5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32  $ 32 unit switches, junction scales with the bit
xsc6 b6 s6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u m=64  $ 64 unit switches, junction scales with the bit
* Each bit's units are one instance: the column runs carry no capacitor mismatch, and m
* shares one mismatch draw among the units.
xcb6 ramp2 b6 cap_cmim w=1.15u l=1.15u m=64  $ bit 6: 64 units of the smallest MIM, 2.2 fF each
xcb5 ramp2 b5 cap_cmim w=1.15u l=1.15u m=32  $ bit 5: 32 units of the smallest MIM, 2.2 fF each
xcb4 ramp2 b4 cap_cmim w=1.15u l=1.15u m=16  $ bit 4: 16 units of the smallest MIM, 2.2 fF each
xcb3 ramp2 b3 cap_cmim w=1.15u l=1.15u m=8  $ bit 3: 8 units of the smallest MIM, 2.2 fF each
xcb2 ramp2 b2 cap_cmim w=1.15u l=1.15u m=4  $ bit 2: 4 units of the smallest MIM, 2.2 fF each
xcb1 ramp2 b1 cap_cmim w=1.15u l=1.15u m=2  $ bit 1: 2 units of the smallest MIM, 2.2 fF each
xcb0 ramp2 b0 cap_cmim w=1.15u l=1.15u $ bit 0: one unit of the smallest MIM, 2.2 fF

* sense the fine ramp and sharpen
xsp2 done ramp2 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak, limits crowbar current on the slow ramp
xsn2 done ramp2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ clears stop quickly at reset
xip doneb done vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long L limits crowbar on the slow sense edge
xin doneb done vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ long L limits crowbar on the slow sense edge
xop stop doneb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the phase generator inputs
xon stop doneb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ drives the phase generator inputs

.ends dtc
