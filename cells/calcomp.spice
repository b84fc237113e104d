* Auto-zeroed calibration comparator
.subckt calcomp inp inn conn az stb en dec vbn vbp vdd vss

* control inverters
xcin connb conn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum inverter
xcip connb conn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same
xein enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; same
xeip enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same
xsin stbb stb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives the latch tail and reset
xsip stbb stb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* auto-zero phases
* The clamps of both stages open on azc and the equalisers about 1 ns later on aze, so each clamp
* charge is shared by both storage nodes of its stage and only the equaliser charge, split evenly, is left.
xa1n azb az vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum inverter
xa1p azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same
xa2n azc azb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, drives four small clamps
xa2p azc azb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same
xa3n azd azc vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; long gate for about 0.5 ns of delay
xa3p azd azc vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same
xa4n aze azd vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; same
xa4p aze azd vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same

* input switches
xgpn gp conn inp vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; transmission gate, Ron under 20k at mid-rail
xgpp gp connb inp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xgnn gn conn inn vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xgnp gn connb inn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
* The inputs float while conn is low and keep the last OTA level. Held at a fixed level, they
* moved the storage nodes by the stored input times the gain, and the off clamps leaked at 70 C.

* clamp level for the first storage pair
* The level sits one weak-inversion NMOS gate voltage above ground, so the NMOS clamps conduct well
* at ss and the second-stage PMOS gates keep their headroom.
xls lsrc enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; enable
xlu vlow vbp lsrc vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1 unit: 200 nA
xld vlow vlow vss vss sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; long diode, 0.31 to 0.43 V over the corners

* clamp level for the latch inputs
* The level sits one long PMOS diode voltage below vdd, so the latch pair runs at a fixed multiple
* of the diode's current density at every corner.
xhs hsrc en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; enable
xhu vhigh vbn hsrc vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 1 unit: 200 nA
xhd vhigh vhigh vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 0.37 to 0.69 V over the corners, latch pair at about 100 times its density

* first stage tails
xtp tp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u m=4 ; 4 units: 0.8 uA a side to settle in 130 ns at ss, mismatch is auto-zeroed
xtn tn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u m=4 ; same
xep psp en tp vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; enable, a few mV drop
xen psn en tn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* first stage degenerated pair
xap dp gp psp vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; weak inversion, 1/gm about 45k
xan dn gn psn vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; same
xrs psp psn vss rhigh w=0.5e-6 l=35e-6 ; 105k between the sources: linear at 85 mV stored

* first stage loads with resistive common-mode sensing
xlp dp lc vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; gate at the resistor centre sets the output common mode
xln dn lc vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; same
xrp dp lc vss rhigh w=0.5e-6 l=188e-6 ; 555k a side, gain about 4.4
xrn dn lc vss rhigh w=0.5e-6 l=188e-6 ; same

* first stage output storage
xc1p dp ap cap_cmim w=3u l=3u ; 14 fF against about 6 fF on the storage node, larger slowed the first stage at ss
xc1n dn an cap_cmim w=3u l=3u ; same
xk1p ap azc vlow vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; clamp
xk1n an azc vlow vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; same
xq1 ap aze an vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; equaliser, opens last

* second stage tail
xt2e t2s enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; enable
xt2 t2 vbp t2s vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u m=6 ; 6 units: 0.6 uA a side

* second stage pair, inputs at the clamp level
xbp qp ap t2 vdd sg13_lv_pmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small gate: 0.7 of the first stage output reaches it, offset is auto-zeroed
xbn qn an t2 vdd sg13_lv_pmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* second stage loads with resistive common-mode sensing
xmp qp mc vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long for output resistance
xmn qn mc vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
xrmp qp mc vss rhigh w=0.5e-6 l=240e-6 ; 700k a side, gain 4.7 at ff to 8.9 at ss, more slows the recovery at ss
xrmn qn mc vss rhigh w=0.5e-6 l=240e-6 ; same

* second stage output storage
xc2p qp lp cap_cmim w=11u l=11u ; 180 fF: 0.93 of the second stage output reaches the latch
xc2n qn ln cap_cmim w=11u l=11u ; same
xk2p lp azc vhigh vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; clamp
xk2n ln azc vhigh vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; same
xq2 lp aze ln vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; equaliser, opens last

* latch tail
xst ts stbb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; strong tail switch

* latch input pair
xip xl ln ts vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 4u x 1u: 1.6 mV sigma, divided by 12 to 28 ahead of the latch
xin xr lp ts vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matched to xip

* cross-coupled latch
xlpl outl outr xl vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 4u x 0.5u, no load on the storage nodes
xlpr outr outl xr vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matched to xlpl
xlnl outl outr vss vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 6u x 1u: largest latch share, 8u stalled the latch at ff
xlnr outr outl vss vss sg13_lv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; matched to xlnl

* discharge while the strobe is low
xdl outl stbb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; minimum: their mismatched charge at the strobe offsets the latch
xdr outr stbb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; same
xdxl xl stbb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; integration nodes too
xdxr xr stbb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; same

* output buffers
xiln il outl vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; weak: il falls only once outl is near vdd, so the SR latch never sees both inputs half set
xilp il outl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; restores il in the reset
xirn ir outr vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; matched to xiln
xirp ir outr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; matched to xilp

* output SR latch
xdp1 dec il vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NAND with long gates, so the latch flips over several simulator steps
xdp2 dec decb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xdn1 dec il sdec vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair twice the PMOS width
xdn2 sdec decb vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
xbp1 decb ir vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; mirror of the dec gate
xbp2 decb dec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xbn1 decb ir sdecb vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
xbn2 sdecb dec vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* estimated wiring
* dec runs to the loop filter and decb stays local. The heavier dec rises more slowly at power-up,
* so the latch starts with dec low and the logic never reads a half level.
cw_dec dec vss 6f
cw_decb decb vss 2f
cw_sdec sdec vss 0.5f
cw_sdecb sdecb vss 0.5f
.ends
