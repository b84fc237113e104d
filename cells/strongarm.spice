* StrongARM comparator with reference pair
.subckt strongarm inp inn refp refn zero stb dec decb vdd vss

* tail
xtail tail stb vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 1u x 0.5u: limits the latch current, so a decision spans several simulator steps

* zero threshold: the reference pair's sources open, so only the signal pair decides
xzi zerob zero vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; minimum, static within a cycle
xzip zerob zero vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, static within a cycle
xzs rtail zerob tail vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; wide, degenerates the reference pair little

* signal and reference pairs
xinp xl inp tail vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 6u x 0.5u: 7.7 mV sigma trip at tt with the latch
xinn xr inn tail vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; matched to xinp
xrefn xl refn rtail vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; same gm as the signal pair, threshold = refp - refn
xrefp xr refp rtail vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; matched to xrefn

* cross-coupled latch
xnl outl outr xl vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2u x 0.5u: latch adds about 3 mV sigma
xnr outr outl xr vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matched to xnl
xpl outl outr vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2u x 0.5u: same area as the NMOS half
xpr outr outl vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matched to xpl

* precharge
xcl outl stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; resets the output within the 20 ns reset window
xcr outr stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xcxl xl stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; integration nodes too, so no decision is remembered
xcxr xr stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same

* output buffers
* Inverters isolate the latch nodes from the SR gates, whose input load depends on the held state
* and would otherwise give the comparator hysteresis.
xil il outl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; equal, state-independent load on both latch nodes
xipl il outl vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; weak: il rises only once outl is near ground, so the SR latch never sees both inputs half set
xir ir outr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; same
xipr ir outr vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; matched to xipl

* output SR latch
xdn1 dec ir vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR, drives the DAC logic; long gates and 8 fF lines: the latch flips over several simulator steps, not within one; decision 2.0 ns at tt in the StrongARM bench
xdn2 dec decb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xdp1 sdec ir vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair twice the NMOS width
xdp2 dec decb sdec vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
xbn1 decb il vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; mirror of the dec gate
xbn2 decb dec vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
xbp1 sdecb il vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
xbp2 decb dec sdecb vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* estimated wiring inside the cell
cwtail tail vss 1f
cwrtail rtail vss 1f
cwxl xl vss 1f
cwxr xr vss 1f
cwoutl outl vss 1f
cwoutr outr vss 1f
cwil il vss 1f
cwir ir vss 1f
cwsdec sdec vss 0.5f
cwsdecb sdecb vss 0.5f
cwdec dec vss 8f
cwdecb decb vss 8f
.ends
