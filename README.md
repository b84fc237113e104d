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

Every figure below comes from the schematic (transistors with estimated wire loads), not from an
extracted layout, because no layout is drawn yet. The run that made each figure is named.

RESULTS_TABLE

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
level on the positive side, by bottom-plate sampling. Set A's half 2 samples vrefp and vrefn. Cycle 0
(transfer 0) amplifies with the two CDS-half bottom plates shorted together and half 2 crossed, which puts
x = 0.4 V - CDS on the OTA output. Seven residue cycles of gain 2 follow, each with the DAC set from the
previous decision. The eight decisions, weighted 64, 32, ... 1 and 1/2 LSB, give the code
(`scripts/measure.py`, `assemble_code`).

Each cycle starts with a reset of 20 ns (clk high). Both sets leave the OTA, the inputs are shorted to
vcmi for about 5 ns and the outputs to each other, the DAC plates are set, and the amplifying set is
connected. Amplification starts when clk falls, which also starts the DTC. At the DTC edge the tracking
set's top plates open; 3 ns later its bottom plates open and the sub-ADC strobes.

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
| sink | col en vbn vdd vss | 13 units, 2.6 uA, on in the CDS window only |
| sampler | col, set bottom plates, vcalp vcaln, shr_b shs_b cala calb | column and vcal transmission gates |
| mdac_caps | top and bottom plates of each half, set and side | 68 unit cap_cmim of 3 x 3 um |
| mdac_switches | plates, OTA inputs and outputs, vcmi vcm vrefp vrefn, decisions, phases | DAC, reset, tracking and amplify switches and the DAC decoder |
| ota | inp inn outp outn cmfb vcmi vbn vbp vdd vss | telescopic, degenerated NMOS pair, PMOS loads, vcmi and cascode replicas |
| cmfb | outp outn vcm cmfb rst rstb vbn vbp vdd vss | switched-capacitor CMFB, refreshed in reset |
| strongarm | inp inn refp refn stb dec decb vdd vss | sub-ADC comparator with output latch, used twice |
| calcomp | inp inn conn az stb en dec vbn vbp vdd vss | two auto-zeroed gain stages with output offset storage, StrongARM |
| dtc | start c6..c0 stop vbn vbp vdd vss | current-starved ramp with binary cap_cmim loads, starved from vbn |
| phasegen | clk and row controls, stop, all phases | non-overlapping phases, DTC start, strobes, sink enable |

The sub-ADC thresholds are +/-0.1 V differential: the upper StrongARM takes refp = vcalp and
refn = vcaln, the lower one the same pair crossed.

## Benches

The benches are plain ngspice decks in `benches/`, listed in `signoff/allset.toml`. The column benches load
one Verilator model through d_cosim that holds the bench's row timing generator (`benches/row_timing.sv`)
and the loop filter, because ngspice cannot hold two Verilator models in one run. The loop filter's code
reaches the DTC through dac_bridges and the DTC's own input inverters.

BENCH_TABLE

## Open items

Everything that is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. The design review of the plan and where each finding is covered are in `doc/design_review.rst`.
Each design failure met so far has a short note in `doc/notes/`.
