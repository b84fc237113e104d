# allset

allset is a column analog-to-digital converter for an always-on wake-up vision sensor on IHP SG13G2.
One column takes a 4T pixel's reset and signal levels and returns an 8-bit code at 250 kS/s.

The converter is cyclic. A 1.5-bit MDAC with Cs:Cf = 12:5 and two alternating capacitor sets (A and B)
sits around a fully differential single-stage OTA that is never allowed to settle fully. The amplify phase
ends at the edge of a 7-bit digital-to-time converter (DTC), where the tracking set's top-plate switch
opens. Calibration moves that edge until G_fix/(1 + 1/(A0 beta)) (1 - exp(-t/tau)) equals exactly 2, with
G_fix = 2.4. It reuses the column's own stage in the row blanking, with an input of +/-0.1 V from the vcal
references and a calibration comparator, so no replica can mismatch.

```
 pixel --col--+-- sink (local enable)
              +-- sampler --+
 vcalp/vcaln -(cal switches)+-- set A (Cs in halves, Cf) --+
                            +-- set B (Cs in halves, Cf) --+-- OTA + SC CMFB --outp/outn--+-- 2 StrongARM -> dech, decl
                                                                                          +-- (check-cycle switches) -- cal comparator -> caldec -> loop filter
 clk, row controls --> phase generator <--stop-- DTC <-- code[6:0] ------------------------------------------------------------------+
```

## Results

The figures come from a run of `.ci/run` in a clean clone of commit 9a2f99f (`signoff run
signoff/allset.toml`, SIGNOFF OPEN, exit 0, 56 minutes on 8 cores, 306 CPU-minutes by the shell's
`time`), and the twelve-crossing table from the same run; a second clean-clone run, of 4ad3f66,
printed the same figures in 41 minutes and 234 CPU-minutes. The stepped-row row and the front-end
row come from a clean-clone run of f5c80d8 (the same cells; the decks gained the held-code inputs and
the stepped-row bench), which ended SIGNOFF OPEN in 49 minutes and 310 CPU-minutes; its column and front-end figures equal
those of 9a2f99f. Each is a schematic figure (transistors with estimated wire loads), because no layout is
drawn yet. Every row not met, not measured or not built is listed in `signoff/pending`.

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|
| Largest code error of 16 conversions, reltol 3e-4 (column) | 1.0 LSB at tt, 1.5 LSB at every corner | 1.25 LSB | 1.38 LSB | 0.96 LSB |
| Largest code error of the brightest row and eleven dark rows stepped by 0.4 mV, rows after rows, held lock code, reltol 1e-4 (column_steps) | 1.0 LSB at tt, 1.5 LSB at ff | 1.50 LSB (code 58) | not run in CI | 2.09 LSB (code 74) |
| Column power (column) | 11 uW at tt (stretch 7 uW) | 12.33 uW | 10.29 uW (not the row's corner) | 16.36 uW (not the row's corner) |
| Trials to lock (column) | 40 | 8 (code 56) | 10 (code 64) | 10 (code 76) |
| Dither after lock (column) | 1 code | not measured: seven trials after lock, eight needed | same | same |
| Calibration range, margins at codes 111 and 16 (calrange) | 0 mV, four crossings a corner | see below | see below | see below |
| Transfer-0 error of a full-scale pixel, 1 pF (frontend) | 0.8 mV | 2.05 mV | 3.65 mV | 1.56 mV |
| Cal comparator offset after auto-zero, 3 sigma of 20 samples (calcomp) | +/-2 mV | -0.78 to 0.67 mV | -0.73 to 0.63 mV | -1.33 to 1.08 mV |
| MDAC loop phase margin (loop) | 55 deg | 90.7 deg | 91.9 deg | 90.7 deg |
| CMFB loop phase margin (cmfb) | 45 deg | 88.7 deg | 83.7 deg | 89.3 deg |
| Start-up to output common mode within 25 mV at the DTC edges (startup) | 2 us | 1.28 us | 1.28 us | 1.62 us |
| Column settling at 1 pF, full-scale pixel (cds) | 0.8 mV | 0.047 mV | 0.083 mV | 0.091 mV |
| Line excursion at the row start, sela left either way (phasegen) | 0.1 V | 4.4 mV | 3.6 mV | 4.9 mV |
| Input reset to amplify gap (phasegen) | 1 ns | 1.80 ns | 2.57 ns | 1.54 ns |
| Sink off after the signal top plate opens (phasegen) | 10 ns | 24.3 ns | 25.8 ns | 24.1 ns |
| DTC delay at code 127 (dtc) | 300 ns | 285 ns | 296 ns | 247 ns |
| Interstage gain at quarter and full scale (column) | 2.000 +/- 0.015 | not built | not built | not built |
| DNL, missing codes, SNDR, model agreement (model) | | not built | not built | not built |
| Loop filter bench and flow | | not built | | |

The column power is counted at the supplies that deliver it: at tt_1v20_27c 9.36 uW come from the
1.2 V supply and the references and 2.97 uW from the 3.3 V pixel supply through the sink, over the
trial before the ramp, the 16 rows and the ramp's trial.

The held-code bench gives the calibration margins below at the crossings of 1.08 and 1.32 V with 0 and
70 C, in mV, as r(+) - r(-) at code 111 over r(-) - r(+) at code 16. Both are positive where a gain of 2
lies between the two codes.

| Corner | 1.08 V 0 C | 1.32 V 0 C | 1.08 V 70 C | 1.32 V 70 C |
|---|---|---|---|---|
| tt | 34.9 / 51.3 | 67.8 / 17.3 | 9.6 / 69.4 | 43.6 / 38.4 |
| ss (wcs passives) | 35.7 / 47.1 | none: code 111 ends after its cycle | 7.5 / 69.5 | none: code 111 ends after its cycle |
| ff (bcs passives) | 34.8 / 48.8 | 62.4 / 19.9 | 4.1 / 73.1 | 26.9 / 51.9 |

The column calibrates and converts at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. At the crossings of
supply and temperature a gain of 2 lies between codes 16 and 111 in ten of twelve cases. At slow process
and 1.32 V the DTC's upper codes run past the cycle, because the DTC's delay grows with the supply while
the OTA's does not (doc/notes/calibration-range.md). The stepped-row bench, which holds the
code where calibration settles and converts rows that follow rows at reltol 1e-4, reads 1.50 LSB at
tt_1v20_27c and 2.09 LSB at ff_1v32_70c: the dark end's transitions come 1.05 and about 1.5 LSB early,
because vcmi rises 0.15 to 0.72 mV between the two sampling edges as the hold current follows vbn and
vbp, an offset of x, and because transfer 0 settles less than the residue cycles (its DTC ramp ends
1.4 to 2.1 ns early after the window's rest). These misses are the circuit's, not numerical scatter;
the column run's reltol 3e-4 adds up to 0.8 LSB of numerical error on single rows besides
(doc/notes/vcmi-hold-drift.md). The
DTC still grows with the supply, so at tt the lock code falls from about 72 at 1.08 V to about 35 at
1.32 V (0 C). In the front-end bench vbn is 0.70, 0.20 and 0.76 mV from its quiet level at the start
of transfer 0 and the transfer-0 gain at the DTC's reset code is 1.014, 1.010 and 0.997. The phase
generator draws 1.45, 1.13 and 2.03 uW with its switch loads, against a budget of 1 uW.

## Getting started

You need the tools of the chip machine: ngspice 45 with its XSPICE code models and `vlnggen`, Verilator,
Python 3, GNU make, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

```
make typ     # the whole column at tt_1v20_27c: calibration, then 16 codes along the pixel ramp
make test    # the measurement tests, then signoff run signoff/allset.toml
```

`make corners CORNER=ss_1v08_0c` runs the column at one corner (all three without CORNER), and `make cal`
runs the calibration loop alone.

## Operation

A row lasts 3.62 us: a CDS window of 0.9 us and 8 cycles of 340 ns. In the CDS window the OTA inputs are
held at vcmi and set A's Cs half 1 samples the column, the reset level on the negative side and the signal
level on the positive side, by bottom-plate sampling. Set A's half 2 samples vrefp and vrefn. Twelve more
replica diodes hold vcmi for the window (OTA port `hold`, driven by cds), so the top-plate reference does
not move between the two sampling edges while the column swings; eight PMOS units on a line of their own,
whose diode carries a copy of the bias current, feed them, so the hold level tracks vcmi's at every
corner, 31 to 39 mV under its quiet level, where transfer 0 gives half the residue gain
(`doc/notes/transfer0-gain.md`). Cycle 0
(transfer 0) amplifies with the two CDS-half bottom plates
shorted together and half 2 crossed, which puts x = 0.4 V - CDS on the OTA output. Seven residue cycles of
gain 2 follow, each with the DAC set from the previous decision. In the last cycle the row control `zero`
opens the upper StrongARM's reference pair, so it decides at zero. The seven 1.5-bit decisions d, weighted
64, 32, ... 1 LSB, and the last bit give the code 128 - sum(w d) - last (`scripts/measure.py`,
`assemble_code`), so every code transition falls on a whole LSB of CDS.

Each cycle starts with a reset of 20 ns (clk high). Both sets leave the OTA, the inputs are shorted to
vcmi for about 5 ns and the outputs to each other, the DAC plates are set, and the amplifying set is
connected 1.5 ns after the input reset ends. Amplification starts when clk falls, which also starts the
DTC. At the DTC edge the tracking set's top plates open, 3 ns later its bottom plates, and 1.7 ns after
that the sub-ADC strobes. From the fall of cds the phase generator holds the resets and keeps every
tracking, sampling and amplify line off until the input reset of cycle 0 ends, whatever sela held before,
and it latches sela only while neither set is connected.

After every 8th row a calibration trial of 7 cycles (2.38 us) runs, so 8 rows and a trial take 31.3 us.

| Trial cycle | sela | Content |
|---|---|---|
| 1 | 1 | set B samples -0.1 V from vcal, crossed |
| 2 | 0 | B amplifies with d = 0, A samples |
| 3 | 1 | A amplifies with d = -1; the cal comparator is connected and auto-zeroes until the DTC edge, r(-) |
| 4 | 0 | set A samples +0.1 V from vcal |
| 5 | 1 | A amplifies with d = 0, B samples |
| 6 | 0 | B amplifies with d = +1; the cal comparator is connected and strobes at the DTC edge, r(+) |
| 7 | 1 | the loop filter takes the decision in the reset (clk high), before this cycle's DTC ramp starts, because the first ramp after a code change that turns a code bit off ends late; the new code then settles |

r(+) - r(-) = 0.1 V [G_Bc (G_At - 2) + G_Ac (G_Bt - 2)], so the loop locks where the transfer gains of both
sets average 2 and the OTA offset cancels. The loop filter (`rtl/loop_filter.sv`) starts at code 64 with a
step of 32, moves against the decision, halves the step at each reversal and, at a step of 1, moves only
after four net equal decisions.

The control inputs take the levels below, as `benches/row_timing.sv` drives them (1 high, 0 low). In a
row, cds rises at the start of the row, shr falls at 350 ns, the pixel transfer starts at 400 ns, shs
is high from 450 ns to 880 ns, and cds falls at 890 ns, where cycle 0 starts. The column settling and
transfer-0 figures hold for this timing. In every cycle clk is high from 10 ns to 30 ns after the cycle
starts. The forced decisions of a trial need usedec low.

| Slot | cds | shr | shs | first | sela | vcs | cal | cconn | caz | cstb | usedec | fdl | fdh | zero |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Row, CDS window (0 to 890 ns) | 1 | 1 to 350 ns | 450 to 880 ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| Row, cycle 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Row, cycles 1, 3, 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| Row, cycles 2, 4, 6 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| Row, cycle 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 |
| Trial, cycle 1 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Trial, cycle 2 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Trial, cycle 3 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| Trial, cycle 4 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Trial, cycle 5 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Trial, cycle 6 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 1 | 0 |
| Trial, cycle 7 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |

With usedec low, fdh and fdl force d: d = +1 with both high, 0 with fdl alone high, and -1 with both low.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, in sg13_lv MOS and cap_cmim, with the reason
for each size beside the device. `cells/column.spice` instantiates them with a wire-load subcircuit.

| Cell | Ports | Content |
|---|---|---|
| bias | ibias vbn vbp vdd vss | 200 nA into a cascoded NMOS diode (vbn) and a PMOS diode (vbp) |
| sink | col en vbp vdd vss | 15 units, 3.0 uA, on in the CDS window only, on a bias line of its own (two diode units at 400 nA and 12 x 12 um of cap_cmim) |
| sampler | col, set bottom plates, vcalp vcaln, shr_b shs_b cala calb | column and vcal transmission gates |
| mdac_caps | top and bottom plates of each half, set and side | 68 unit cap_cmim of 3 x 3 um |
| mdac_switches | plates, OTA inputs and outputs, vcmi vcm vrefp vrefn, decisions, phases | DAC, reset, tracking and amplify switches and the DAC decoder |
| ota | inp inn outp outn cmfb vcmi hold vbn vbp vdd vss | telescopic, NMOS pair degenerated by a poly resistor (rppd, about 62 kOhm), PMOS loads (three small units on cmfb), vcmi and cascode replicas, vcmi hold for the CDS window fed from a PMOS line of its own |
| cmfb | outp outn vcm cmfb rst stop vbn vbp vdd vss | switched-capacitor CMFB: the refresh capacitors sense from the end of the reset to the DTC edge and are charged to vcm - vbp otherwise |
| strongarm | inp inn refp refn zero stb dec decb vdd vss | sub-ADC comparator with a slow output SR latch, used twice; zero opens the reference pair for the last cycle |
| calcomp | inp inn conn az stb en dec vbn vbp vdd vss | two auto-zeroed gain stages with output offset storage, a PMOS latch whose inputs are clamped one long diode below vdd |
| dtc | start c6..c0 stop vbn vbp vdd vss | current-starved coarse ramp (t0) and fine ramp with binary cap_cmim loads, starved from a filtered copy of vbn |
| phasegen | clk and row controls, stop, all phases | non-overlapping phases, DTC start, strobes, sink enable |

The sub-ADC thresholds are +/-0.1 V differential: the upper StrongARM takes refp = vcalp and
refn = vcaln, the lower one the same pair crossed. With its tail at 1u x 0.5u the StrongARM bench trips
at 101.7 mV at tt_1v20_27c and 103.2 mV at ss_1v08_0c (scratch runs of the committed cell).

## Benches

The benches are plain ngspice decks in `benches/`, listed in `signoff/allset.toml`. The column benches load
one Verilator model through d_cosim that holds the bench's row timing generator (`benches/row_timing.sv`)
and the loop filter, because ngspice cannot hold two Verilator models in one run. The loop filter's code
reaches the DTC through dac_bridges and the DTC's own input inverters.

| Bench | Deck | Runs in CI | CPU in the CI run | Prints |
|---|---|---|---|---|
| column | `benches/column.sp`, `scripts/column_post.py` | 3 corners | 50 min (tt), 50 min (ss), 53 min (ff) | code_NN, max_error_lsb, power_uw, power_1v2_uw, sink_power_3v3_uw, lock_trials, lock_code |
| column_steps | `benches/column_steps.sp`, `scripts/column_steps_post.py` | tt_1v20_27c, ff_1v32_70c | 28 min a corner (reltol 1e-4, 1 ns steps) | max_error_lsb, held_code, vcmi_step_mv |
| calrange | `benches/calrange.sp`, `scripts/calrange_post.py` | 3 corners at the four crossings of 1.08 and 1.32 V with 0 and 70 C | 4.5 to 5.4 min | gain_margin_top_mv, gain_margin_bottom_mv |
| frontend | `benches/frontend.sp` | 3 corners | 4.3 to 4.6 min each (reltol 1e-4) | t0_error_mv, t0_gain, droop and vbn figures |
| calcomp | `benches/calcomp.sp` | 20 samples at 3 corners | 14 to 40 s a sample | offset_mv (worst of the stored inputs 0 and +/-95 mV), decision_ns |
| loop | `benches/loop.sp` | 3 corners | 9 to 21 s each | phase_margin_deg, a0_db, loop_gain_db |
| cmfb | `benches/cmfb.sp` | 3 corners | under 0.1 min each | phase_margin_deg |
| startup | `benches/startup.sp` | 3 corners and the planted fault | 2.1 to 2.3 min each | settle_us |
| cds | `benches/cds.sp` | 3 corners | 17 to 19 s each | settle_error_mv, settle_error_1pf_mv |
| phasegen | `benches/phasegen.sp` | 3 corners | 2.3 to 2.6 min each | rsti_to_amp_ns, sink_delay_ns, row_start_glitch_v, power_uw |
| dtc | `benches/dtc.sp` | 3 corners, and the four crossings at each | 47 to 62 s each | t0_ns, tlsb_ns, range_ns, dnl_max |
| cal, ota_step, strongarm, lf_cosim | `benches/*.sp` | not in CI (no row); `make cal` and `signoff sim` | | lock_trials, tau_ns, trip_mv |

The loop, cds, startup and ota_step benches instantiate the column's own cells (sampler, capacitor sets,
MDAC switches, OTA, CMFB and both StrongARMs) with its wire loads, and drive every control through 1 kOhm
with 1 ns edges. The startup bench reads the output common mode just before each DTC edge, because the
reset and the strobes move it by design in between (doc/notes/startup-bench-column-loads.md).

CPU times are read from the run folders' time stamps in the CI run of 9a2f99f, on 8 cores shared by
all benches; every bench took 35 to 45 % longer than in the CI run of eca46c8, the unchanged dtc bench
among them. The column run simulates about 100 us at tt (15 calibration trials, 16 rows and the ramp's
trial) at about 30 CPU-s a simulated microsecond with reltol=3e-4, within its 60-minute budget, but the
whole CI takes 306 CPU-minutes against its 220 (`signoff/pending`, column_cpu). reltol=1e-4 would cost
2.2 times as much, and 3e-4 moves the residues by 0.35 to 0.8 LSB against it
(doc/notes/column-simulation-time.md); the stepped-row bench (mode 4 of the row timing, the DTC code
held by the deck's parameter heldcode) converts the brightest row and eleven dark rows stepped by an
eighth of an LSB at 1e-4 with 1 ns steps at tt_1v20_27c and ff_1v32_70c. The front-end bench runs three rows of the
column in its own mode of the row timing (mode 2), cut after transfer 0. The calibration-range bench
runs the column in mode 3, where the bench's logic holds the DTC code at 111 for one calibration trial
and at 16 for the next, after the twelve idle cycles of the start.

## Open items

Everything that is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. The design review of the plan and where each finding is covered are in `doc/design_review.rst`.
Each design failure met so far has a short note in `doc/notes/`.
