# vantage-notch

vantage-notch sizes Gm-C filter sections from targets and proves them on SKY130 layout. The first section is `biquad1m`, the 1 MHz noninvasive biquad of "A Low-Power 2.4-GHz Transmitter/Receiver CMOS IC" (Zolfaghari and Razavi, Section V), built from nfet_01v8 and pfet_01v8 at 1.8 V with MiM and res_xhigh_po passives. Every shape is drawn by the project's own gdstk generators.

## Set-up

```
make          # creates .venv, writes the schematics and layouts, runs signoff once
make test     # the same build, pytest, then signoff once
```

`make test` prints a `time:` line after each phase (`make netlists`, `make layout`, `pytest`, `signoff run`). CI runs `.ci/run`, which calls `make test`, gathers those lines at the end, fails if the build changed any committed file (a generated file that no longer matches its generator), and prints `signoff/pending`. Some tests read the runs that `make netlists` leaves under `build/size/` instead of simulating again, so `pytest` on its own needs that build first.

## What the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| ngspice 45, Magic, netgen, KLayout | called by `signoff`, and ngspice by the benches |
| the sky130A kit under `$PDK_ROOT` | layer table, device models and rule decks |
| Python 3.11 | the tool itself |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/notch1m.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of what is not built or not met yet.

Python packages, installed into `.venv` by `make`: numpy, scipy, sympy, gdstk, spicelib and matplotlib (the section bench's plots), with pytest and lcapy for the tests. All of them are served by the package index under those names. lcapy solves a netlist of the half circuit in the s-domain, and a test checks that its V(out)/V(in) equals the nodal analysis of equation (1) in `biquad.py` symbolically.

## Commands

| command | what it does |
|---|---|
| `vantage-notch tables` | sweeps nfet_01v8 and pfet_01v8 in ngspice at the seven corners of the specification into `tables/` |
| `vantage-notch size specs/notch1m.toml [--json]` | solves equation (1) for the section's values and sizes `gm_unit`, `bias` and `gm_in`, runs both common-mode loops on the sized cells at every corner, then writes the ideal netlist `cells/notch1m_ideal.spice`, the sizes `cells/notch1m_sizes.toml` and the report `doc/notch1m_sizing.txt` |
| `vantage-notch unitbench [--cell gm_unit_iso]` | `gm_unit`'s bench at one corner on a netlist of the cell and on its schematic, with their differences; `signoff` runs it on the extraction |
| `vantage-notch mirror CELL` | the capacitance of each net of `build/extracted/CELL.spice` against its mirror by name (a/b, p/n), summing the pieces of a net that RC extraction splits, and failing past 2 % or the fraction given by `--tolerance` (above 0 and at most 1) |
| `vantage-notch spread [SPEC]` | runs the `gm_unit` cell bench at the seven corners on the ideal bias law, then Gm1, Gm2 and Gm3 on the `bias` cell at every code tap with 30 mismatch samples at tt, and prints the Gm spread at the middle code, the noise current, the supply, Gm1/Gm2 and whether the code range covers every corner |
| `vantage-notch grade` | Gm1, Gm2 and Gm3 on the `bias` cell against the overdrive of `vctrl` above each replica gate, 0.12 to 0.25 V at T0 in 0.5 mV steps at the seven corners, and the 32 codes from code 0 to code 31 of `codes_v` placed so that the largest step of Gm2 over the corners is least; it prints the codes in the form of `codes_v` and says when the specification's differ |
| `vantage-notch gmin` | runs the `gm_in` cell bench at the seven corners on the `bias` cell from the committed sizes, and prints Gm0, the gain, the output noise by source, THD, every node voltage and saturation margin, and the design targets |
| `vantage-notch noise` | the section core on the real cells (`gm_in`, the three `gm_unit` instances at the middle code taps, both common-mode loops and the `bias` cell, C_F and C_L ideal) at the seven corners: response, notch at the middle code, and the output noise at 100 kHz split into the rows of the noise budget, against the budget |
| `vantage-notch cmfb` | both common-mode loops on the real `gm_unit` cells and `bias` cell at the seven corners: loop gain, crossover and phase margin, a step on each loop's `vcm`, and the loops' current and the sensing resistance, against the design targets of `[cmfb]` |
| `vantage-notch dac5` | both trees of `dac5` on the `bias` cell at the seven corners, every code in one ngspice run per corner: `vctrl` against its tap at DC, the resistance of the selected path and of the tap itself, and the settling across the string, against the design targets of `[dac5]` |
| `vantage-notch powerup --ramp SECONDS` | the power-up bench of `bias` at one corner or mismatch sample, for a ramp of 1 ns to 10 ms; `signoff` runs it on the extraction |
| `vantage-notch trim --corner NAME` | the trim code of the section core (`gm_in`, Gm1 to Gm3, both loops, `bias` and `dac5`, C_F and C_L on cap_mim_m3_1) at one corner or mismatch sample: the search on one ngspice process per code tried, and the 32-code sweep in a second process with its largest step and the code its notches give |
| `vantage-notch section --corner NAME` | the section bench of `biquad1m` at one corner or mismatch sample, in one ngspice process: the 32-code sweep, the code that `vantage_notch.trim` chooses from its notches, and at that code the supply, the response, the output noise at 100 kHz and THD; it prints every figure of the section rows and writes `bode.png`, `noise.png` and `sweep.png` into its run folder; `signoff` runs it as the bench `section` |
| `vantage-notch layout [CELL ...]` | writes `build/gds/CELL.gds` |
| `vantage-notch netlists [CELL ...]` | writes the schematics `cells/CELL.spice`, from the same generator and parameters as the layout and the sizes in `cells/notch1m_sizes.toml` |

Run them as `PYTHONPATH=src .venv/bin/python -m vantage_notch ...`, as the Makefile does, so that a patched copy of the project runs its own code. `--help` after a command lists its options with their defaults. Long commands print a progress line per corner or per attempt on stderr.

`size` starts the tune of M9 and M10 on the bias cell, and the tune of R_S for the pair choice that the sizes file holds, from the committed sizes file. A committed width or length is kept when it lands within a tenth of the tune's tolerance (0.2 % of the unit Gm or of Gm0), and otherwise the search goes on from it. Every other search starts from its first guess, and `--from-scratch` starts all of them there.

`--jobs` sets the ngspice processes run at a time, 1 to 64, and defaults to the processors that the tool may run on, so `taskset` limits it too. The Makefile passes `JOBS` on when it is set (`make JOBS=4`). `--corners` of `noise`, `cmfb` and `dac5` takes one or more corners of the specification, each once, and `noise` always adds the corners of the budget.

`signoff` runs `powerup`, `unitbench` and `section` with `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_SEED`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` set. Outside signoff they take `--corner NAME` instead, with `--seed N` for a mismatch sample, `--netlist PATH` (the cell's schematic `cells/CELL.spice` by default), `--work DIR` and `--vdd V`, which must be the corner's supply because the committed values were taken there. An unknown corner, a garbled number or a missing file ends the command before ngspice starts.

A command writes nothing until every step has succeeded, and then writes all its files together. When one of them cannot be moved into place, the files already moved are put back, so a failure or Ctrl-C leaves every file as it was and ends with one line on stderr (exit 2, or 130 for Ctrl-C). Files are named after the section, whose name must be a plain identifier.

## The specification file

`specs/notch1m.toml` holds the targets of the section and every design choice that the sizing and the studies take. No other file repeats them.

| table | holds |
|---|---|
| `[section]` | name, notch, cutoff (half power), the multiple of the notch at which the rejection is reported, unit Gm, passband, DC gain and supply |
| `[operating]` | common modes of X and Y and of the output |
| `[bias]` | the law that the bias cell must give a `gm_unit`: tail current and its temperature exponent, replica current, `vgate` overdrive and the `vctrl` codes |
| `[sizing]` | gm/ID and lengths of `gm_unit`, the current-source choices in order, the saturation margin and the tune limit |
| `[gm_in]` | the pair's gm/ID and length choices in order, its well, the resistor width, the tail's branches and stack, the tune of R_S and the design targets of `gm_in` |
| `[study]` | the MiM spread and the design targets of the spread study |
| `[cmfb]` | devices and compensation of the common-mode loops of X and Y, and the design targets of their bench |
| `[dac5]` | the transmission gates, the decoder's inverters and the filter capacitance of `dac5`, and the design targets of its pass bench |
| `[noise_budget]` | the noise budget of the section's output at 100 kHz for R_P, Gm2 and the rest; Gm0's own row is the noise target of `[gm_in]` |

Targets and derived values are refused, with a message naming the value and its range, when the kit cannot build them. Currents, frequencies, overdrives and step counts of the design choices are refused outside the range a designer would pick, with a message naming the table as well. The ranges live in `kit.py` and `design.py`.

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V (nfet_01v8 and pfet_01v8) |
| DC gain | −20 to 20 dB |
| unit Gm | 1 uS to 1 mS |
| R_P (res_xhigh_po) | 1 kOhm to 10 MOhm |
| C_F and C_L (MiM) | 10 fF to 1 nF |
| rejection | 1.5 to 100 times the notch |
| currents of `[bias]`, `[study]` and `[cmfb]` | 1 nA to 1 mA |
| `tail_exponent` of `[bias]` | −2 to 2 |
| overdrives of `[bias]` | 0 to 1 V |
| `noise_frequency_hz` of `[study]` | 10 Hz to 100 MHz |
| `tune_steps` of `[sizing]` and `[gm_in]` | 1 to 30 |
| widths and lengths of `[dac5]` | 0.42 to 20 um and 0.15 to 4 um |
| `filter_c_f` of `[dac5]` | 0.1 to 10 pF |
| `error_share` and `path_share` of `[dac5]` | 0.001 to 0.5 |
| `settle_s` and `leakage_a` of `[dac5]` | 1 ns to 1 ms and 1 pA to 1 uA |
| `noise_corner` of `[gm_in]` | a corner of `signoff/notch1m.limits.toml` |

## The section's values

`vantage-notch size` derives the half circuit of Fig. 10 by nodal analysis in sympy and solves it for the targets of `specs/notch1m.toml`. The notch fixes C_F C_L/(Gm2 Gm3), maximal flatness makes the ω² terms of the numerator and denominator of abs(H)² equal, and the cutoff is where abs(H)² is half its DC value. For the 1 MHz section:

| quantity | value |
|---|---|
| k = f_p/f_z | 0.43256 |
| f_p | 432.56 kHz |
| Q | 0.78428 |
| R_P | 173.78 kOhm |
| C_F | 2.6997 pF |
| C_L | 5.8642 pF |
| Gm0 | 5.7545 uS |
| abs(H) at 3 f_z (3 MHz) | −15.55 dB |

These come from `vantage-notch size specs/notch1m.toml`. The derived noise of Gm1 to Gm3 differs from the printed equation (2) in its last term, Gm3² Gm2/C_L² against Gm3² Gm1/C_L², and the two agree when Gm1 = Gm2, as here.

The ideal netlist maps the half circuit onto the differential section: a transconductance Gm puts Gm v_id/2 into each output, R_P and C_F are drawn per side, and C_L is one floating C_L/2 between yp and yn. Each transconductor carries a white noise current of 4kTΓGm between its outputs, copied from a shorted resistor by a current-controlled source. The half circuit's v_out is half the differential output, so the differential noise density is four times equation (2). Tests compare the netlist's AC response with (1) within 0.01 dB and its noise with (2) within 0.1 dB.

## gm_unit

`gm_unit` is the transconductor of Fig. 14(a): the pair `pair_cc`, a tail per side, M9 and M10 at `vctrl` in series between the sources with M7 and M8 at `vgate` in parallel, and PMOS loads whose gate comes from the common-mode loop. `vantage-notch size` sizes it for Gm2 first. The widths come from the gm/ID tables at tt, 27 °C, trying the current sources from the quietest up, and the width of M9 and M10 is then tuned by simulation to 25 uS at the middle code, within 2 %. The middle code is `middle_code` of `[bias]`, code 12 at 0.1608 V, where the studies hold the cell and the section core sits before trim. A size is accepted when every saturated device keeps 0.1 V of V_DS − V_DSAT at all seven corners. `doc/notch1m_sizing.txt` is the report of that run.

The benches bias the cell by the law that the bias cell must provide: a tail current proportional to absolute temperature, and `vctrl` and `vgate` an overdrive, also proportional to absolute temperature, above a replica of M9 whose source is held at the cell's own degeneration midpoint. `doc/gm_spread.rst` gives the spread, noise and supply over the corners.

## gm_in

`gm_in` is Gm0 with its loads. Each source of the NMOS pair reaches one shared tail through its own R_S, so the tail's noise is common mode, and R_P runs from each output to `vdd`. Each device of the pair sits in its own p-well tied to its source, so the body effect does not multiply R_S. Every res_xhigh_po is 0.69 um wide and drawn as equal bodies of at most 60 um. The tail is seven branches of four tail devices in series on `vbn`, which carry 2 I0 (4.08 uA at tt), so the output sits at VDD − I0 R_P, where the bias cell's replica of that node sits. `vantage-notch size` takes R_P's length from two bodies simulated at tt, sizes the pair from the gm/ID tables for each choice of `[gm_in]`, tunes the length of R_S by simulation until Gm0 at tt is within 2 % of its value. The cell bench runs on the `bias` cell with every res_xhigh_po restored, and the input common mode is set equal to the output's. `doc/gm_in_cmfb.rst` gives the figures at every corner.

## res_xhigh_po

The kit's ngspice model of res_xhigh_po has no body noise and ignores its temperature coefficient. `vantage_notch.restore` adds across every instance a noisy resistor of the nominal value scaled by the model card's tc1 and tc2, and a noiseless resistor of minus the nominal value, both with the heads included. Every coefficient and expression is read from the kit's model file, and the corner's sheet resistance stays a parameter, so one restored netlist holds at every corner. Every bench that simulates res_xhigh_po runs its netlist through this step: the `bias` operating point, the power-up bench (on the netlist that `signoff` hands it), the bench of the three `gm_unit` instances on `bias`, the `gm_in` cell bench, the bench of the common-mode loops and the pass bench of `dac5`.

## Cells

| cell | content | ports |
|---|---|---|
| `pair_cc` | NMOS input pair, ABBA over two rows, a dummy at each row end, inside a p+ ring that is its only substrate tie | `da db ga gb sa sb vss` |
| `pfet_pair` | test cell of the PMOS primitive, the same arrangement in an n-well with an n+ ring | `da db ga gb sa sb vdd` |
| `res_pair` | test cell of the res_xhigh_po primitive, two bodies in series side by side, inside a p+ ring that is its only substrate tie | `a mid b vss` |
| `iso_nfet` | test cell of the deep n-well primitive, one nfet_01v8 (W = 2 um, L = 1 um, two fingers) in an isolated p-well whose p+ ring ties the body to the source, the n-well ring of the deep n-well with its n+ tap, and a p+ substrate ring | `d g s vdd vss` |
| `gm_unit` | the transconductor of Fig. 14(a), drawn around an instance of `pair_cc` | `inp inn outp outn vctrl vgate vbn vbp vmid vdd vss` |
| `gm_unit_iso` | `gm_unit` for Gm1, with M7 to M10 in a p-well over a deep n-well, tied to `vmid` | as `gm_unit` |
| `bias` | tail reference, string reference, `vcm`, output common-mode replica and two replica chains with their graded 32-tap DAC strings, in four rows inside a p+ guard ring | see below |
| `gm_in` | Gm0, schematic only: an NMOS pair, R_S from each source to one shared tail, R_P from each output to `vdd`, and a tail of parallel stacks of tail devices on `vbn` | `inp inn outp outn vbn vdd vss` |
| `cmfb_x`, `cmfb_y` | common-mode loops of X and of Y from one generator, schematics only (`doc/gm_in_cmfb.rst`) | `inp inn vcm vbp vbn vdd vss` |
| `dac5` | the selecting half of the trim DAC, schematic only: a five-level tree of transmission gates on each chain's string of `bias`, one decoder for both trees and a MiM filter on each `vctrl` | `trim0` … `trim4`, `ctrl1_0` … `ctrl1_31`, `ctrl2_0` … `ctrl2_31`, `vctrl1 vctrl2 vdd vss` |
| `biquad1m` | the section, schematic only: `gm_in`, Gm1 (`gm_unit_iso`), Gm2 and Gm3 (`gm_unit`), `cmfb_x`, `cmfb_y`, `bias` and `dac5`, with C_F and each half of C_L as cap_mim_m3_1 arrays of one square unit (`doc/section.rst`) | `inp inn outp outn trim0 trim1 trim2 trim3 trim4 vdd vss` |

The sources of the pair stay separate because the degeneration of Fig. 14(a) sits between them. `pair_cc` is drawn at the size in `cells/notch1m_sizes.toml`, `pfet_pair` at W = 4 um and L = 1 um per device in four fingers, and `res_pair` at w = 0.69 um and l = 14 um per body, the width of every res_xhigh_po of the bias cell.

## Layout

The layer map `src/vantage_notch/layout/layers.py` takes every GDS number from the kit's layer properties for KLayout, and a test compares each entry with that table. The lower row of a pair is the upper row turned by half a turn with A and B exchanged, so the two halves are drawn and routed alike and share a centroid. Sources and drains reach met2 buses above and below the rows, which met3 straps join; the gates reach two met2 buses between the rows. Every joint in a pair is drawn with two cuts, so one open cut cannot disconnect the fingers behind it. Source and drain strips meet their buses through two via1 side by side, the buses meet the straps through two via2 on a locally widened strap, and each gate contact and gate wire holds two licon, mcon and via1 cuts.

A res_xhigh_po (`src/vantage_notch/layout/resistor.py`) is a poly body of width w and length l under the poly.res marker, with a head at each end. urpm, psdm and npc cover the body and both heads. Magic recognises the body as poly under urpm, poly.res and npc, and each head as poly under urpm outside poly.res. Every head holds licon slots of 0.19 um by 2 um whose inner edge lies on the marker's edge, so l is also the distance between the two heads' slots. A head narrower than 1.06 um has room for one slot across, so it takes two slots in line and is 4.43 um long. A wider head takes its slots side by side and is 2.08 um long. li1 and met1 cover each head, with a column of mcon over each column of slots. A group of resistors draws its urpm, psdm and npc once over the whole group, because separate urpm shapes would need 0.84 um between them.

| rule | value | use |
|---|---|---|
| P+ poly.1a | 0.35 um | smallest w |
| licon.1b, licon.1c | 0.19 um by at least 2.0 um | slot size |
| licon.2b | 0.35 um | slots in line |
| licon.8a | 0.08 um | poly around a slot |
| licon.1c + li.5 | 2.16 um | head beyond the body as Magic reads it |
| rpm.3, urpm.1a | 0.2 um, 1.27 um | urpm around the poly, and its smallest width |
| poly.2, poly.9 | 0.21 um, 0.48 um | body to body, and resistor to the ring's tap in `res_pair` |
| psdm.1 | 0.38 um | psdm of the resistors to that of the ring |

Slots side by side are 0.52 um apart and psdm encloses the poly by 0.11 um, as Magic writes them. Magic takes 0.08 um of the body into each head and adds 0.16 um back to l, so it extracts the drawn l. It checks the smallest width on the shortened body, however, and l must therefore be at least 0.51 um. At w = 0.35, 0.69, 1.41, 2.85 and 5.73 um Magic names the device after its width (`sky130_fd_pr__res_xhigh_po_0p69` with l only), and `signoff` reads w from that name. Any other w on the 5 nm grid extracts as `sky130_fd_pr__res_xhigh_po` with w and l. At w = 0.69 um and l = 14 um each body of `res_pair` is 44.16 kOhm at tt and 27 °C, in the schematic and in the extracted netlist alike.

### gm_unit

`gm_unit` holds `pair_cc` as an instance, so the layout has the same hierarchy as the schematic. The other devices are drawn in rows of two. M3 and M4, M9 and M10, and M7 and M8 are placed below the pair in that order from the bottom, and M5 and M6 above it in an n-well with an n+ ring tied to `vdd`.

In every row the device of side A is placed to the left of the cell's axis and that of side B to the right, one finger each on one diffusion whose middle is their common source. A dummy of the same size stands at each end of the row, with all its terminals on the row's supply. The rows are not interleaved, because fingers in ABAB order cannot be routed as their own mirror image. Every shape that the cell draws itself is its own mirror image about the axis, so each net of one half has its image in the other. The drain buses reach met3 straps that continue the pair's own, sa and sb downwards and the outputs upwards, and each strap is drawn over the pair's full span on both sides. One p+ ring around the cell is its substrate tie, and met1 bars join the pair's ring and the dummies of the degeneration rows to it. Every source and drain that carries a device's current holds at least two licon and two mcon, and every via1 and via2 is doubled. M7 and M8 are 0.5 um wide, which leaves room for one licon in a column. Each of their drains therefore takes a second column of licon and mcon beyond it, and their common source is drawn as two columns astride the axis, with a poly bar over it that joins the two gate pads.

The pair is symmetric under a half turn, not about the axis, so its outermost bus is sa at the top and sb at the bottom. Met2 tied to the pair's ring covers its top and bottom sides. Without it the rows above and below load sa and sb unequally, and their extracted capacitances differ by 1.2 %. The cell is 37.33 um by 30.52 um (1139.3 um²). The extraction has wire resistance, which splits a net into pieces, and `vantage-notch mirror` sums the pieces of each net. At commit e1d2c8a, `signoff extract signoff/notch1m.toml gm_unit gm_unit_iso` followed by `vantage-notch mirror gm_unit` gives the following totals.

| net | capacitance | mirror | capacitance | difference |
|---|---|---|---|---|
| sa | 20.845 fF | sb | 20.839 fF | 0.03 % |
| outn | 13.673 fF | outp | 13.672 fF | 0.01 % |
| inp | 10.693 fF | inn | 10.690 fF | 0.03 % |

`gm_unit_iso` is drawn by the same generator, with M7 to M10 in one isolated p-well. Both degeneration rows sit inside a p+ ring on `vmid`, which the vmid bus meets through two via1 at each side, and their dummies are tied to that ring instead of the outer one. The deep n-well under the ring is closed by its own n-well ring (see Deep n-well), whose n+ tap reaches the loads' ring on `vdd` through a met2 strap on each side of the pair. That n-well keeps 1 um from the tails and from the pair's ring, as the loads' well does, so the cell is 6.38 um taller than `gm_unit`, 37.33 um by 36.90 um (1377.5 um²). LVS fails on it when the deep n-well is left out, because `vmid` is then shorted to `vss` through the substrate. `vantage-notch mirror gm_unit_iso` on the same extraction gives the following totals.

| net | capacitance | mirror | capacitance | difference |
|---|---|---|---|---|
| sa | 22.523 fF | sb | 22.514 fF | 0.04 % |
| outn | 13.662 fF | outp | 13.658 fF | 0.03 % |
| inp | 10.701 fF | inn | 10.698 fF | 0.03 % |

### Deep n-well

`deep_nwell` in `primitives.py` draws the deep n-well under an isolated p-well, the n-well ring over its edge and an n+ tap ring along the middle of that n-well. The n-well covers the deep n-well's edge from 1.03 um inside (nwell.6) to 0.4 um outside (nwell.5), so the ring is 1.43 um wide. `iso_nfet` is its test cell, and `gm_unit_iso` uses it for M7 to M10. LVS fails on `iso_nfet` when the deep n-well is left out, because the body ring then ties `s` to the substrate.

### bias

`bias` (`src/vantage_notch/layout/bias.py`) is drawn in four rows of device groups, each with a routing channel below it. Source, drain and gate contacts run down in met1 to one met2 track per net, which they meet through two via1. A net with tracks in more than one channel joins them on a met3 trunk through two via2 at each track. The resistor row has a second channel above it for the upper heads. The two pfet rows share one n-well with an n+ ring, and everything sits inside one p+ guard ring, which is the cell's only substrate tie.

| row | groups, left to right |
|---|---|
| 1, n-well | tail mirror: MR1, MPC, MPVA, MPT, MPVB, MPN, MPVC, MSU and MR2, 3/20 stacks of three |
| 2, n-well | MP1, MPS, MPR and MP2, each 32/20 stack of two folded into four fingers of 16 um, then MS1 |
| 3 | tail pair (MN2 amid the MN1 units, between MT1 and MT2), string pair (MNR amid the MNS units, with MSN, MQ1, MQ2 and MNC), and the composite MCT and MCB as one diffusion |
| 4 | folded resistor bodies (RS, then RU and RL, then RO), string 1, string 2, the tail stacks MD, MO, MK1 and MK2, the start-up devices and followers, and MC1 in its own well |

- Each pass along the tail mirror row holds one device of every branch, in the order of the table, with the middle pass reversed. The three vbn branches then share the row's centroid.
- The reference pairs are common-centroid, with MN2 and MNR in the middle of their groups.
- The mirror and pair groups end in a dummy on each side tied to the rail. Every row of a resistor group is filled out to a dummy body at each end, tied to vss, and met1 over the dummies of each end column ties both their heads. signoff drops shorted dummies, so the schematic does not list them.
- Neighbouring bodies of a resistor chain meet at alternate ends on a met1 jumper over both heads. Each head holds two licon slots and its own mcon, so every jumper has at least two cuts at every head. A body is drawn at its length rounded to the 5 nm grid (44.335 um for RS1 to RS3), well within the 1 % of LVS.
- Each string is one chain of 35 bodies in one row, all 0.69 um wide and upright. From the left they are the three bodies from rg to vgate, the body from vgate to code 0 and the 31 graded steps. Where neighbours differ in length, the later body is raised or lowered until the two heads of their jumper are level, so every jumper is two heads side by side. The steps therefore sit above the foot of the long bodies, by 4.6 um at code 0 and by 2.4 um at the top. Both strings are drawn alike.
- A string that is wider than its share of the resistor row folds back and forth over more rows, each holding an odd number of bodies, so that a row ends on an upper head right under the first body of the next row. A row stands clear of the tallest body below it. At the present sizes the strings take one row each.
- The foot of each string (rg1, rg2) leaves the row for the channel below and its top (ctrl1_31, ctrl2_31) leaves it for the channel above. No other device reaches vgate and the other code taps, so each is labelled on the met1 of one of its heads and takes no track.
- Gate contacts hold two licon and two mcon, centred on a finger. A diffusion 0.42 um wide (MS2 and MSD) takes a second licon column beyond each terminal, so every terminal has two cuts.
- MC1 sits in a p-well over deep n-well, tied to rs1 by a p+ tap beside it. An n-well ring over the edge of the deep n-well closes the well. Its n+ tap on vdd runs along the left side only, so the wires leaving the well cross bare n-well.
- Magic's latch-up rules want every diffusion within 15 um of a tap contact. The guard ring and the n+ ring therefore carry tap bars across the cell inside the channels, one piece with the ring. A bar has licon and li1 but no metal, so the channel's met1 wires cross it.

| rule | value | use |
|---|---|---|
| LU.2, LU.3 | 15 um | diffusion to the nearest tap contact, met by the tap bars |
| nwell.6 | 1.03 um | deep n-well around the hole of MC1's n-well ring, drawn 1.1 um |
| Magic's nwell.5a | 0.4 um | n-well beyond the deep n-well, drawn 0.45 um |
| difftap.9 | 0.34 um | n+ diffusion to n-well, drawn 0.6 um in MC1's well |

The cell is about 618 um by 153 um (94,600 um²). Its width is that of the tail mirror row, 27 fingers of L = 20 um, and most of its height is the resistor row, whose longest bodies are 67 um long with their heads. Each string is 44 um wide and 56 um high, so it fits beside them.

GDS, waveforms and extraction output are built, never committed.

## bias

`bias` holds the references of the section and the two replica chains that set `vctrl` and `vgate` of Gm1 (chain 1) and of Gm2 and Gm3 (chain 2). Its layout is described under Layout, and `doc/bias.rst` gives its figures.

| port | direction | function |
|---|---|---|
| `vbn` | out | gate of every tail (the three `gm_unit` and Gm0), from a diode of tail devices in series |
| `vcm` | out | reference of the common-mode loops of X and Y, 1.25 V at 1.8 V from a res_xhigh_po divider, so it follows `vdd` by 0.69 V/V |
| `vgate1`, `vgate2` | out | gate of M7 and M8 of each chain's cells, a tap of the chain's string |
| `ctrl1_0` … `ctrl1_31`, `ctrl2_0` … `ctrl2_31` | out | the 32 code taps of each chain's DAC string, at the overdrives of `codes_v`, which `dac5` selects from |
| `vdd`, `vss` | supply | 1.8 V and ground |

The tail reference has no resistor. A weak-inversion pair with a ratio of 16 puts V_T ln 16 across the lower half of a self-cascode composite, so the current goes as μC_ox V_T² (about (T/T0)^0.54) and follows no resistor corner. The string reference is a ΔV_GS reference over res_xhigh_po of the strings' width, so every voltage on a string is V_PTAT times a ratio of like resistors. Each reference has a start-up branch that carries no current once the reference runs.

Each replica chain copies a cell's degeneration midpoint. A follower drawn like one finger of the pair, at one finger's current and with its gate at the cell's input common mode, holds the source of a diode copy of M9. The diode takes one branch of the tail reference, which a copy of that reference's diode returns at the follower's source. The string hangs on the diode's gate, fed from a copy of the string reference's mirror, and a copy of the string reference's diode takes its current back at the bottom, so neither current changes the follower's density. Chain 2's follower takes `vcm`. Chain 1's takes a replica of the output common mode, res_xhigh_po of 8 R_P carrying I0/8 from ten tail devices in series, and its diode sits in a p-well tied to its source, as Gm1's triode devices do in `gm_unit_iso`.

The device choices are in `[bias_cell]` of the specification file. `vantage-notch size` derives the `vbn` diode from the tail, the follower and the diode from `gm_unit`, and the divider from the common mode. It calibrates the strings and the output common-mode replica at tt, tunes M9 and M10 again so that Gm2 on the bias cell meets 25 uS at the middle code, and writes the operating values of every corner into `cells/notch1m_sizes.toml`. The sizing report prints every chain voltage, each code tap above its replica gate, the margin of every `vctrl`, `vgate` and string top to 0.15 V below VDD, and the headroom of every current source, at every corner at 1.8 V and at 1.62 V, and Gm1 and Gm2 at every code at tt, ss_cold and ff_hot.

The power-up benches `powerup_fast` and `powerup_slow` of `signoff/notch1m.toml` ramp `vdd` from 0 V with every node discharged, in 1 us and in 1 ms, and compare the tail copy current, the voltage across chain 2's string from `vgate2` to its highest code tap, and `vcm` 100 us after the ramp with those committed values. They run at the seven corners and for 10 mismatch samples at tt and ss_cold. Their rows are the project's own, and they run on the extraction of `bias`. That extraction holds capacitance only, because one power-up run on its RC extraction takes minutes (see `signoff/pending`). Magic names its 0.69 um bodies `sky130_fd_pr__res_xhigh_po_0p69`, and `vantage_notch.restore` reads the kit's fixed-width names and restores them at their width. `tests/test_powerup.py` runs the 1 ms ramp of a mismatch sample at ss_cold that once stopped ngspice.

## dac5

`dac5` selects one code tap of each chain's string in `bias` onto that chain's `vctrl`. Each string has its own tree of transmission gates, five levels and 62 gates deep, and level b of both trees switches on bit b of the code. `trim0` therefore picks between adjacent taps at the leaves, and `trim4` picks the half of the string at `vctrl`. One inverter per bit gives the complement, and the true level drives the gates straight from the input. A square cap_mim_m3_1 of about 1 pF from each `vctrl` to `vss` filters the string's noise and the switching. A gate is named after its chain, level and index, so `M1L0_7N` and `M1L0_7P` join tap 7 of chain 1 to the node above it, and the decoder's inverters are `MD0N`/`MD0P` to `MD4N`/`MD4P`.

The taps sit 1.3 to 1.6 V above `vss`, where the nfet_01v8 of a gate hardly conducts and the pfet_01v8 carries the path. `vctrl` drives only the gates of M9 and M10, so the tree carries no DC current. The decoder's devices are 0.5 um long, because an off pfet_01v8 of 0.15 um leaks about 0.1 uA at ff_hot.

`vantage-notch dac5` runs `bias`, every res_xhigh_po restored, together with `dac5` in one ngspice run per corner and steps the 32 codes with `alter` on the trim sources. Each `vctrl` carries, as a capacitor, the gates of M9 and M10 of the instances on its chain. At each code the bench records `vctrl` less the selected tap at the operating point. An AC current into each `vctrl` returns through the selected path and the tap, and gives the resistance of each at 10 Hz and the capacitance on `vctrl` at 1 GHz. The design targets of `[dac5]` are these:

- `error_share` bounds the DC error at every code against the least step of that string at that corner.
- `path_share` bounds the selected path against the tap's own resistance, so that the tree never sets the settling.
- `settle_s` is the time in which a jump from one end of the string to the other must shrink to `error_share` of the least step, with the path and the tap's own resistance charging the capacitance on `vctrl`.
- `leakage_a` bounds the static supply of `dac5` at every code.

Each operating point starts with gmin stepping and a relative tolerance of 1e-6. Newton from the nodeset alone found states of `bias` with a string reversed across volts at some codes, and the default tolerance left the taps 0.3 mV apart between two ways into the same state. The bench also requires `vgate` of each chain to read the same at every code within 10 uV, because a code whose operating point found another state would otherwise pass unseen.

## Faults

Each fault of the specification is a patch under `tests/faults/`, planted by `signoff` in a copy of the project. `tests/test_faults.py` applies every patch to a copy of the tracked tree with `patch --dry-run`, so a change that moves the lines a patch rewrites fails the tests at once.

A `spec:` fault runs the row it names once more, at that row's corners, on the planted copy. It can catch nothing while that row fails on the clean design, and `signoff` then asks for the fault's pending row.

| fault | patch | caught by |
|---|---|---|
| no_guard_ring | the p+ ring of `pair_cc` is drawn as metal only | `lvs:pair_cc`, whose body net is then untied |
| half_degeneration_w_thd, half_degeneration_w_notch | every reader of the sizes file takes M7 to M10 at half W/L (M9 and M10 at half width, M7 and M8 at twice their length, as half their width cannot be drawn) | `spec:notch_trimmed` catches it on the schematic: at the tt and ss corners the notch at code 31 reaches only 739 to 907 kHz, while the ff corners still land; `spec:thd` fails on the clean design until `biquad1m` is drawn, so that entry stays pending |
