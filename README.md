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

The figures come from a run of `.ci/run` in a clean clone of commit 17dd305 (`signoff run
signoff/allset.toml`, 38 minutes on 8 cores, 148 CPU-minutes). Each is a schematic figure (transistors
with estimated wire loads), because no layout is drawn yet. The commits after it change only README,
notes and `signoff/pending` text. Every row not met, not measured or not built is listed in
`signoff/pending`.

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|
| Largest code error of 16 conversions (column) | 1.0 LSB at tt, 1.5 LSB at every corner | 1.47 LSB (0.65 LSB without the darkest row) | 1.71 LSB | not measured: ngspice stopped at 77.8 us |
| Column power (column) | 11 uW at tt (stretch 7 uW) | 9.68 uW (sink at 3.3 V: 2.64 uW) | 7.52 uW (not the row's corner) | |
| Trials to lock (column) | 40 | 9 (code 115) | 7 (code 117) | not measured |
| Dither after lock (column) | 1 code | not measured: three trials after lock, eight needed | same | same |
| Transfer-0 error of a full-scale pixel, 1 pF (frontend) | 0.8 mV | 3.03 mV | 1.25 mV | 3.87 mV |
| Cal comparator offset after auto-zero, mean and 3 sigma of 20 samples (calcomp) | +/-2 mV | within +/-2 mV | within +/-2 mV | -4.52 to 3.83 mV |
| MDAC loop phase margin (loop) | 55 deg | 90.7 deg | 91.6 deg | 90.7 deg |
| CMFB loop phase margin (cmfb) | 45 deg | 89.1 deg | 83.5 deg | 89.3 deg |
| Start-up to output common mode within 25 mV (startup) | 2 us | 1.72 us | 1.04 us | 1.72 us |
| Column settling at 1 pF, full-scale pixel (cds) | 0.8 mV | 0.17 mV | 0.24 mV | 0.20 mV |
| Line excursion at the row start, sela left either way (phasegen) | 0.1 V | 4.5 mV | 3.6 mV | 5.0 mV |
| Input reset to amplify gap (phasegen) | 1 ns | 1.79 ns | 2.56 ns | 1.53 ns |
| Sink off after the signal top plate opens (phasegen) | 10 ns | 24.3 ns | 25.8 ns | 24.1 ns |
| DTC delay at code 127 (dtc) | 300 ns | 253 ns | 263 ns | 220 ns |
| Interstage gain at quarter and full scale (column) | 2.000 +/- 0.015 | not built | not built | not built |
| DNL, missing codes, SNDR, model agreement (model) | | not built | not built | not built |
| Loop filter bench and flow | | not built | | |

In the same run the MDAC loop gain is 39.1, 39.0 and 36.0 dB at the three corners, with an OTA gain of
51.9, 51.6 and 51.5 dB; the common-mode loop gain is 50.7, 48.0 and 47.3 dB. The DTC's t0 is 124.9,
127.8 and 114.2 ns, with 1.010, 1.064 and 0.831 ns a code and a DNL within 0.09 LSB. The phase generator
draws 1.44, 1.13 and 2.03 uW with its switch loads (0.54, 0.38 and 0.98 uW without), against a budget of
1 uW. In the front-end bench vbn is 4.3 to 6.2 mV low at the start of transfer 0 because of the sink's
turn-off, and the transfer-0 gain at the DTC's reset code is 0.916, 0.927 and 0.837.

The column converts at tt_1v20_27c and ss_1v08_0c. At tt fifteen of the sixteen codes are within
0.65 LSB; the darkest row (CDS 25 mV, 7.97 LSB) reads 6, 1.47 LSB off, about the 3.0 mV transfer-0
error that the front-end bench shows (doc/notes/sink-own-bias.md). At ss the codes drift from +1.5 LSB
at the dark end through 0.1 LSB to -1.6 LSB at the bright end, a slope of about 1.3 %. The installed
ngspice still stops the ff run (77.8 us, in the conversion rows); the diagnostic build counted 3 failed
Newton attempts in the first 28 us of the tt deck, against about one a microsecond at the first landing
(doc/notes/column-timestep.md). Two changes made the column convert: the CMFB now refreshes in the
amplify phase (doc/notes/cmfb-refresh-phase.md), so the sub-ADC thresholds are back at +/-0.094 V, and
the StrongARM's output latch is slow enough for the simulator (doc/notes/column-timestep.md).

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
replica diodes, fed through a resistor from vcm, hold vcmi for the window (OTA port `hold`, driven by cds),
so the top-plate reference does not move between the two sampling edges while the column swings. Cycle 0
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
| 7 | 1 | the loop filter takes the decision; the new DTC code settles |

r(+) - r(-) = 0.1 V [G_Bc (G_At - 2) + G_Ac (G_Bt - 2)], so the loop locks where the transfer gains of both
sets average 2 and the OTA offset cancels. The loop filter (`rtl/loop_filter.sv`) starts at code 64 with a
step of 32, moves against the decision, halves the step at each reversal and, at a step of 1, moves only
after four net equal decisions.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, in sg13_lv MOS and cap_cmim, with the reason
for each size beside the device. `cells/column.spice` instantiates them with a wire-load subcircuit.

| Cell | Ports | Content |
|---|---|---|
| bias | ibias vbn vbp vdd vss | 200 nA into a cascoded NMOS diode (vbn) and a PMOS diode (vbp) |
| sink | col en vbp vdd vss | 16 units, 3.2 uA, on in the CDS window only, on a bias line of its own (two diode units at 400 nA and 12 x 12 um of cap_cmim) |
| sampler | col, set bottom plates, vcalp vcaln, shr_b shs_b cala calb | column and vcal transmission gates |
| mdac_caps | top and bottom plates of each half, set and side | 68 unit cap_cmim of 3 x 3 um |
| mdac_switches | plates, OTA inputs and outputs, vcmi vcm vrefp vrefn, decisions, phases | DAC, reset, tracking and amplify switches and the DAC decoder |
| ota | inp inn outp outn cmfb vcmi vcm hold vbn vbp vdd vss | telescopic, degenerated NMOS pair, PMOS loads (three small units on cmfb), vcmi and cascode replicas, vcmi hold for the CDS window |
| cmfb | outp outn vcm cmfb rst stop vbn vbp vdd vss | switched-capacitor CMFB: the refresh capacitors sense from the end of the reset to the DTC edge and are charged to vcm - vbp otherwise |
| strongarm | inp inn refp refn zero stb dec decb vdd vss | sub-ADC comparator with a slow output SR latch, used twice; zero opens the reference pair for the last cycle |
| calcomp | inp inn conn az stb en dec vbn vbp vdd vss | two auto-zeroed gain stages with output offset storage, a PMOS latch whose inputs are clamped one long diode below vdd |
| dtc | start c6..c0 stop vbn vbp vdd vss | current-starved coarse ramp (t0) and fine ramp with binary cap_cmim loads, starved from a filtered copy of vbn |
| phasegen | clk and row controls, stop, all phases | non-overlapping phases, DTC start, strobes, sink enable |

The sub-ADC thresholds are +/-0.1 V differential: the upper StrongARM takes refp = vcalp and
refn = vcaln, the lower one the same pair crossed.

## Benches

The benches are plain ngspice decks in `benches/`, listed in `signoff/allset.toml`. The column benches load
one Verilator model through d_cosim that holds the bench's row timing generator (`benches/row_timing.sv`)
and the loop filter, because ngspice cannot hold two Verilator models in one run. The loop filter's code
reaches the DTC through dac_bridges and the DTC's own input inverters.

| Bench | Deck | Runs in CI | CPU in the CI run | Prints |
|---|---|---|---|---|
| column | `benches/column.sp`, `scripts/column_post.py` | 3 corners | about 37 min (tt), 35 min (ss), 36 min (ff, stopped at 77.8 us) | code_NN, max_error_lsb, power_uw, sink_power_3v3_uw, lock_trials, lock_code |
| frontend | `benches/frontend.sp` | 3 corners | about 9 min each (reltol 1e-4) | t0_error_mv, t0_gain, droop and vbn figures |
| calcomp | `benches/calcomp.sp` | 20 samples at 3 corners | about 23 min in all | offset_mv (worst of the three stored inputs) |
| loop | `benches/loop.sp` | 3 corners | about 0.1 min each | phase_margin_deg, a0_db, loop_gain_db |
| cmfb | `benches/cmfb.sp` | 3 corners | under 0.1 min each | phase_margin_deg |
| startup | `benches/startup.sp` | 3 corners and the planted fault | 0.2 min each | settle_us |
| cds | `benches/cds.sp` | 3 corners | under 0.1 min each | settle_error_mv, settle_error_1pf_mv |
| phasegen | `benches/phasegen.sp` | 3 corners | about 3 min each | rsti_to_amp_ns, sink_delay_ns, row_start_glitch_v, power_uw |
| dtc | `benches/dtc.sp` | 3 corners | 0.9 min each | t0_ns, tlsb_ns, range_ns, dnl_max |
| cal, ota_step, strongarm, lf_cosim | `benches/*.sp` | not in CI (no row); `make cal` and `signoff sim` | | lock_trials, tau_ns, trip_mv |

CPU times are read from the run folders' time stamps: the column's from the CI run of 17dd305 (38 minutes
and 148 CPU-minutes in all, on 8 cores), the others from the run of 8ef7b7c (55 minutes, 172
CPU-minutes), whose benches were not timed again. The column run simulates about 95 us of a
circuit of about 560 transistors at about 30 CPU-s a simulated microsecond with reltol=3e-4, close to
its 60-minute budget. reltol=1e-4 would cost 2.2 times as much, and 3e-4 moves the residues by 0.35 to
0.8 LSB against it (doc/notes/column-simulation-time.md). The front-end bench runs three rows of the
column in its own mode of the row timing (mode 2), cut after transfer 0.

## Open items

Everything that is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. The design review of the plan and where each finding is covered are in `doc/design_review.rst`.
Each design failure met so far has a short note in `doc/notes/`.
