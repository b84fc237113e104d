* allset column bench: pixel, row timing, references, bias and the column
* Decks set mode2/mode1/mode0 (0 column, 1 calibration only, 2 front end, 3 held code, 4 stepped rows at the code
* heldcode), the pixel's cdsbase, cdsstep, row weights w3 to w0 and cdsbright (added to row 15 alone), and the column
* load ccol, then include this file.

.include $ROOT/cells/column.spice

.param supply={vdd}
.param cmv={vdd/2}
.param fdreset=1.8 sfgain=0.84

* supplies, references through their source resistance, bias
vvdd vdd 0 {supply}
vvcm vcm_s 0 {cmv}
vvrefp vrefp_s 0 {cmv+0.1}
vvrefn vrefn_s 0 {cmv-0.1}
vvcalp vcalp_s 0 {cmv+0.05}
vvcaln vcaln_s 0 {cmv-0.05}
rvcm vcm_s vcm 200
rvrefp vrefp_s vrefp 200
rvrefn vrefn_s vrefn 200
rvcalp vcalp_s vcalp 200
rvcaln vcaln_s vcaln 200
ibias vdd ibias 200n

* pixel: source follower from the 3.3 V pixel supply with row select, 0.5 pF column
* FD steps down after the transfer gate by a CDS of cdsbase plus cdsstep a row, dark row first, and row 15 by
* cdsbright more
vvpix vpix 0 3.3
bfd fd 0 v = {fdreset} - v(txa)/1.2*({cdsbase} + {cdsstep}*({w3}*v(row3) + {w2}*v(row2) + {w1}*v(row1) + {w0}*v(row0))/1.2
+ + {cdsbright}*v(row3)*v(row2)*v(row1)*v(row0)/1.2^4)/{sfgain}
xsf vpix fd sfs 0 sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrs sfs vpix col 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
ccol col 0 {ccol}

* row timing generator and loop filter in one Verilator model, 10 ns tick
* A digital oscillator gives the tick: an analog pulse would add four breakpoints a tick.
vtickctl tickctl 0 0
atick tickctl tick tick_osc
.model tick_osc d_osc(cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 rise_delay=1e-12 fall_delay=1e-12)
vmode2 mode2_a 0 {mode2}
vmode1 mode1_a 0 {mode1}
vmode0 mode0_a 0 {mode0}
* the code that mode 4 holds, one source a bit
vheld6 held6_a 0 {floor(heldcode/64) - 2*floor(heldcode/128)}
vheld5 held5_a 0 {floor(heldcode/32) - 2*floor(heldcode/64)}
vheld4 held4_a 0 {floor(heldcode/16) - 2*floor(heldcode/32)}
vheld3 held3_a 0 {floor(heldcode/8) - 2*floor(heldcode/16)}
vheld2 held2_a 0 {floor(heldcode/4) - 2*floor(heldcode/8)}
vheld1 held1_a 0 {floor(heldcode/2) - 2*floor(heldcode/4)}
vheld0 held0_a 0 {heldcode - 2*floor(heldcode/2)}
amodeb [held6_a held5_a held4_a held3_a held2_a held1_a held0_a mode2_a mode1_a mode0_a]
+ [held6 held5 held4 held3 held2 held1 held0 mode2 mode1 mode0] bridge_in
acald [caldec] [caldec_d] bridge_in
alogic [held6 held5 held4 held3 held2 held1 held0 mode2 mode1 mode0 tick caldec_d] [clk_d sela_d cds_d shr_d shs_d first_d vcs_d caz_d cstb_d cconn_d cal_d
+ usedec_d fdl_d fdh_d zero_d tclk lfrst txd_d done_d conv_d row3_d row2_d row1_d row0_d
+ locked c6_d c5_d c4_d c3_d c2_d c1_d c0_d] column_logic
.model column_logic d_cosim(simulation="$ROOT/build/cosim/column_logic.so")
.model bridge_in adc_bridge(in_low=0.4 in_high=0.6)

* digital to analog with 1 ns edges, each through 1 kOhm
aout [clk_d sela_d cds_d shr_d shs_d first_d vcs_d caz_d cstb_d cconn_d cal_d usedec_d fdl_d fdh_d zero_d
+ c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [clk_s sela_s cds_s shr_s shs_s first_s vcs_s caz_s cstb_s cconn_s cal_s usedec_s fdl_s fdh_s zero_s
+ c6_s c5_s c4_s c3_s c2_s c1_s c0_s] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={supply} t_rise=1n t_fall=1n)
amark [txd_d done_d conv_d row3_d row2_d row1_d row0_d locked tclk] [txa done conv row3 row2 row1 row0 locked_a tclk_a] bridge_mark
.model bridge_mark dac_bridge(out_low=0 out_high=1.2 t_rise=20n t_fall=20n)
rclk clk_s clk 1k
rsela sela_s sela 1k
rcds cds_s cds 1k
rshr shr_s shr 1k
rshs shs_s shs 1k
rfirst first_s first 1k
rvcs vcs_s vcs 1k
rcaz caz_s caz 1k
rcstb cstb_s cstb 1k
rcconn cconn_s cconn 1k
rcal cal_s cal 1k
rusedec usedec_s usedec 1k
rfdl fdl_s fdl 1k
rfdh fdh_s fdh 1k
rzero zero_s zero 1k
rc6 c6_s c6 1k
rc5 c5_s c5 1k
rc4 c4_s c4 1k
rc3 c3_s c3 1k
rc2 c2_s c2 1k
rc1 c1_s c1 1k
rc0 c0_s c0 1k

* the column
xcol col vcm vrefp vrefn vcalp vcaln ibias clk sela cds shr shs first vcs caz cstb cconn cal
+ usedec fdl fdh zero c6 c5 c4 c3 c2 c1 c0 dech decl caldec vdd 0 column
