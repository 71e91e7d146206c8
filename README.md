# INUWEL

INUWEL is a word-line underdrive controller for the SRAM of an automotive microcontroller on IHP SG13G2. It sets the level of a selected word line between the 1.0 V logic rail (VDD) and the 1.2 V array rail (VSM) in 16 steps. A ratioed pull-up of fifteen equal pMOS units, each sourced from VDD or from VSM, sets the level, so the level is a ratio of matched devices and tracks process and temperature. A process sensor (an nMOS-weighted and a pMOS-weighted ring oscillator) is counted at test by a SystemVerilog counter, a Tcl procedure maps the two counts to a 4-bit fuse code, and the fuses hold that code for the life of the part. Outside test the rings can be powered down through pd. The monitor's write driver has a second mode, a negative bit-line write assist (pin nbl), which pulls the written bit line below ground late in each write, so that the trim can move the code down for the reads, with a fuse map of its own. A Verilog-A model (model/inuwel.va) gives the word-line level against code and supplies and both ring counts against process, temperature and VDD, for simulations of a larger system.

```
          VDD 1.0 V                                   VSM 1.2 V
             |                                            |
 start ---->+-----------+  osc_en  +----------------+     |
 clk ------>|  counter  |--------->|  sensor        |     |
 rst_n ---->|  (SV RTL, |<---------|  ro_n, ro_p    |     |
 shift ---->|  kit      |  ro_n,   |  behind a      |     |
 pd ------->|  cells)   |  ro_p,   |  power header  |     |
 sdo <------|           |  ro_off, +----------------+     |
            |           |  ro_hold                        |
 done <-----+-----------+                                 |
                                                          |
 sel ------>+--------------------------------------------+|
 wid[3:0] ->|  driver: 5 level shifters, 8 VSM NAND2,    |+---> wl ---> critical row (16 cells)
            |  15 VDD twins + 15 VSM twins, nMOS pull-down|         |
            +--------------------------------------------+         shared cell
                                                                    |
 pre_n, we, din, nbl -------------------------------------------> critical column (16 cells),
                                                                   precharge, write driver (VSMA)
                                                                   with the negative bit-line boost
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this repository (commit 6dae3fd) with an empty HOME, which took 1107 s (18.5 minutes) on 8 cores. The runs were: `signoff run` of signoff/inuwel.toml, signoff/inuwel_driver.toml and signoff/inuwel_sensor.toml, over the five corners of the locked limits (tt, ss at 0.95 V and -40 C, ff at 1.05 V and -40 C, sf and fs) and each row's own temperatures and supplies. The driver with its level shifters and the process sensor with both rings are drawn (layout/inuwel_driver.py, layout/inuwel_sensor.py), and every row that uses either simulates its extracted layout (Magic, capacitance only). The bit cells, the precharge, the write driver, the column and the array stay schematics with estimated wire loads, as do the wires between the blocks, so signoff's status for the rows of signoff/inuwel.toml reads "on the schematic" even where the driver and the sensor in them are extracted. The View column says which. The rows on `signoff/pending` are the four missed stretch rows (two a mode) and the missed code sigma under the rings' own mismatch. The supply current counts the driver's VSM current and its return into VDD each by magnitude.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| word-line level against typical, every code | at most 15 mV | 1.10 mV | ff, 125 C | extracted driver |
| span, code 15 less code 0 | at least 150 mV | 200.0 mV | tt | extracted driver |
| largest step | at most 20 mV | 15.3 mV | tt | extracted driver |
| smallest step (monotonic) | at least 0.1 mV | 11.7 mV | tt | extracted driver |
| current from VSM into VDD, worst code | at most 150 uA | 86.3 uA | ff, -40 C, VDD 0.95 V | extracted driver |
| read static noise margin, trimmed code, VSM 1.14 V | at least 120 mV | 195.8 mV | fs, 125 C | extracted driver and sensor, schematic cells |
| write trip, trimmed code, VSM 1.14 V | at least 150 mV | 260.9 mV | ff, -40 C | extracted driver and sensor, schematic cells |
| read SNM in sigma of the cell's mismatch, trimmed code, lower 95% bound of k (own row) | at least 5 | 5.16 (k 5.64) | fs, 125 C | extracted driver levels and sensor, schematic cell, 200 draws |
| write trip in sigma, trimmed code, lower 95% bound of k (own row) | at least 5 | 5.24 (k 5.73) | tt, -40 C | extracted driver levels and sensor, schematic cell, 200 draws |
| the same two figures held at 6 (own stretch rows) | at least 6 | missed, 5.16 and 5.24 | fs, 125 C and tt, -40 C | as above |
| sensor, counter and driver current | at most 500 uA | 305.8 uA (rings 109.5, counter 106.8, driver 89.5) | tt | extracted driver and sensor, counter as kit cells |
| whole circuit, errors (wake from power-down, measure, trim, write and read in both modes, the boost's window) | 0 | 0 at every corner | tt, ss, ff, sf, fs | extracted driver and sensor, schematic rest, counter RTL |
| whole circuit, bit-line split 0.3 ns after the word line crosses half its level, smaller read (own row) | at least 100 mV | 582.3 mV (50 mV after at most 0.128 ns, either mode) | ss | extracted driver and sensor, schematic monitor |
| column, bit-line split 0.3 ns after the word line crosses half its level, word line at VDD (code 0) (own row) | at least 100 mV | 504.5 mV | ss, -40 C | schematic column, word line through the extracted driver's output resistance |
| column, held high bit line's drop below VSMA in a write, word line at VSMA (own row) | at most 50 mV | 26.1 mV | fs, 125 C | schematic column |
| column, DC write trip of the weakest cell that a 2 ns write still writes (own row) | at most 150 mV | 57.7 mV | ff, 125 C | schematic column and half cell |
| column, writes of both modes, low line at ground in the base mode and no other cell disturbed, errors (own row) | 0 | 0 | every corner, -40 and 125 C | schematic column |
| column, assist mode: held-equivalent depth, difference of the DC write trips at each mode's lowest writing word line (own row) | at least 80 mV | 121.9 mV | ss, -40 C | schematic column and half cell |
| column, assist mode: the same at both ends of VDD (own row) | at least 80 mV | 147.8 mV (VDD 0.95 V) | tt, -40 C | schematic column and half cell |
| column, assist mode: shared source's lowest level below ground (own row) | at most 250 mV | 174.0 mV | ff, -40 C | schematic column |
| column, assist mode: writes where the base mode writes, with nbl in its window and already high when we rises, misses (own row) | 0 | 0 | every corner, -40 and 125 C | schematic column |
| column, assist mode: written line below ground when the word line falls, longest write, flipped cell, a one beside the line in every other cell (own row) | at least 50 mV | 72.6 mV | ff, -40 C | schematic column |
| column, assist mode: the same for a cell that never flips (own row) | at least 0 mV | 44.8 mV | ff, -40 C | schematic column |
| assist mode: read SNM in sigma, assist map's codes, lower 95% bound of k (own row) | at least 6 | 6.13 (k 6.69) | fs, 125 C | extracted driver levels and sensor, schematic cell, 200 draws |
| assist mode: write trip plus held-equivalent depth in sigma, VSM 1.14 and 1.26 V, lower 95% bound of k (own row) | at least 6 | 6.69 (k 7.30) | ss, -40 C, VSM 1.26 V | extracted driver levels and sensor, schematic cell, 200 draws, depth record |
| the same two figures held at 7 (own stretch rows) | at least 7 | missed, 6.13 and 6.69 | fs, 125 C and ss, -40 C | as above |
| whole circuit, assist mode's code, bit-line split 0.3 ns after the word line crosses half its level, smaller read (own row) | at least 100 mV | 332.5 mV | ss | extracted driver and sensor, schematic monitor |
| ring start-up after osc_en | at most 10 ns | 9.24 ns | ss | extracted sensor |
| model against transistors, word-line level, every code | at most 5 mV | 0.05 mV | tt | model, extracted driver |
| model's ring counts against the rings (own row) | at most 3% | 1.24% | fs | model, extracted sensor |
| counter logic testbench, failures | 0 | 0 (45 ring corners from the model) | | RTL, model |
| counter reset test, unknown outputs | 0 | 0 | | RTL |
| counter flow, routing violations | 0 | 0 | slow and fast Liberty | routed counter |
| counter flow, setup slack with 5% derate | at least 0 ns | 0.41 ns | slow and fast Liberty | routed counter |
| counter flow, hold slack with 5% derate | at least 0 ns | 0.12 ns | slow and fast Liberty | routed counter |
| word line with sel low through power-up, VSM up before VDD, and VDD off, rails ramping in 1 us (own row) | at most 100 mV | 81.1 mV | ss, -40 C | extracted driver |
| whole circuit, sel's half point to the word line below 50 mV, longest of four deselects at the trimmed code (own row) | at most 0.7 ns | 0.587 ns | ss | extracted driver and sensor, schematic monitor |
| whole circuit, word line when pre_n falls 1 ns after sel (own row) | at most 50 mV | 0.63 mV | ss | extracted driver and sensor, schematic monitor |
| driver into the critical row, deselect at codes 15 and 0 (own row) | at most 0.7 ns | 0.589 ns | ss, -40 C | extracted driver |
| word line's dip below ground at select (own row) | at most 300 mV | 175.2 mV | ff | extracted driver |
| sensor current in power-down (own row) | at most 300 nA | 153.5 nA | ff, 125 C | extracted sensor |
| peak sensor current at wake (own row) | at most 2000 uA | the peak at wake from a discharged rail is not stated (the runs at tt and ff started with the rail partly charged) | ff, -40 C | extracted sensor |
| switched rail within 1% after the header turns on (own row) | at most 10 ns | 7.97 ns | ss, rail discharged | extracted sensor |
| pd falling to done of the first measurement (own row, whole-circuit run) | at most 260 ns | 255.6 ns | tt | extracted sensor, counter RTL |
| power-down and wake, errors (own row) | 0 | 0 | tt, ss, ff | extracted sensor, counter RTL |
| level sigma under mismatch, code 8 (stretch) | at most 3 mV | 0.29 mV | tt, 30 samples | extracted driver |
| span of the drawn driver alone (own row, signoff/inuwel_driver.toml) | at least 150 mV | 200.0 mV | tt | extracted driver |
| lower ring frequency of the drawn sensor as a fraction of the schematic's (own row, signoff/inuwel_sensor.toml) | at least 0.7 | 0.764 (ro_p 266.9 MHz against 349.3; ro_n 0.936) | tt | extracted sensor |
| fuse-code sigma under the rings' own mismatch, both count sigmas at their upper 95% bound (own row, signoff/inuwel_sensor.toml) | at most 0.33 | missed, 0.428 | tt, 25 draws | extracted sensor |
| ring selectivity, own move over the other type's move (own row, signoff/inuwel_sensor.toml) | at least 2 | 2.03 (ro_n; ro_p 3.23) | tt | extracted sensor |
| DRC (kit deck), LVS (Magic and netgen) of the drawn driver and sensor | 0 errors, match | 0, match (120 and 452 devices) | | layout |
| LU.b and wide-metal spacing, own check (`make rules`) | 0 violations | 0 (farthest N+ 16.0 um from a tie in the driver, 5.2 um in the sensor) | | layout |

signoff/inuwel.toml and signoff/inuwel_driver.toml ended in SIGNOFF PASS, and signoff/inuwel_sensor.toml in SIGNOFF OPEN, with its one failure on signoff/pending (the missed code sigma under the rings' mismatch, 0.428 at tt from 25 draws of the extracted sensor). The base mode's two stretch rows of k at 6 are missed at fs and tt, where the driver's range leaves no code that serves both the cold write and the hot read. The assist mode meets 6 with its own map (6.13 and 6.69), and its stretch rows at 7 are missed, because the read does not depend on the bit line and the driver's lowest level is VDD (doc/notes/write_assist.rst). All four stand on `signoff/pending` as 'tool:' rows, because signoff fails a plain pending row under a stretch row. The ring start-up row grew from 3.3 ns to 7.8 ns when the rings moved behind the power-down header, to 8.8 ns with the rings resized for matching, and to 9.24 ns with the drawn sensor, whose wiring slows the rings. The startup testbench raises osc_en 1 ns after VDD, while the header's weak gate buffer is still turning the switched rail on. A hand run of the same deck at ss with osc_en 30 ns after VDD on the schematic sensor, when the rail stood at 0.95 V, gave 3.4 ns, which is the case in operation, because the counter raises osc_en only after the wake wait. The testbench was left as it is.

The drawn sensor is slower than its schematic: ro_n by 6% and ro_p by 24% at tt, from the wire on each ring node (doc/notes/sensor.rst, review finding D1 in doc/design_review.rst). The calibration, the model's ring fit and the counter's ring clock constraints were all redone on the drawn rings. The read SNM is Seevinck's square with the bit lines held by the precharge devices, not clamped at VSMA, which reads 2 to 4 mV higher (doc/notes/memory.rst). The margin rows judge every code that a part of the corner can be fused at, with the rings' phase and their own mismatch counted (see Trim), at VDD 0.95 V and 1.05 V. The code sigma under the rings' mismatch is 0.27 to 0.46 over the corners in `make calibrate` on the drawn rings (0.30 to 0.45 on the schematic rings, 0.60 to 0.81 before the rings were resized), so the row at 0.33 stays open (doc/notes/sensor.rst). The longest single run was the system testbench's at ff, at 398 s with both modes' writes and reads, and every run stayed under its 15-minute limit (run times in doc/design_review.rst). The planted faults are caught in the same run: a VDD twin unit sourced from VSM in schematic and layout alike fails level_monotonic, the fuse pins of legs 1 and 2 swapped at their level shifters fail model_agreement (30.2 to 31.8 mV at the five corners), the gate of the write driver's bl hold wired to its level shifter's inverted output, so that the hold fights every read of a zero, fails column_read_split (65.7 to 87.7 mV), the boost capacitor of the write driver wired to ground instead of the shared source fails column_assist_vdd_ends (the write with nbl already high when we rises no longer lands, so no depth is measured, and the longest write holds the line only 2.2 mV below ground), a count cleared on the first enabled ring edge fails logic_bench, a unit drain left off wl in the driver's layout fails LVS, and a ring stage whose gates are cut off the stage before in the sensor's layout fails LVS. Each block's shortest testbench was also run once at the crossings of the ranges (ss cold at low supply, ff hot at low supply, and the widest and narrowest rail gap at sf and fs, both temperatures), outside CI, and every row held there except the span and step rows, which are stated at nominal supplies only (doc/crossings.rst). The driver's testbenches (level, crowbar, powerup and deselect) ran there again on commit ac4b410 with the driver redrawn for the deselect: the longest deselect was 0.589 ns (ss, -40 C, VDD 0.95 V, VSM 1.14 V), the highest word line through power-up 81.1 mV (same crossing) and the largest current from VSM into VDD 83.8 uA (sf, -40 C, VDD 0.95 V, VSM 1.26 V). The array's testbenches ran there on commit 8b20feb, before the sensor was drawn and the driver redrawn. The startup testbench ran again on commit d2e6618 with the extracted sensor, and its slowest start-up was 9.24 ns at ss, -40 C and VDD 0.95 V, against the 10 ns limit. The column testbench ran there on commit e6a93a5, and every one of its rows held: the smallest read split was 502.7 mV (ss, -40 C, VDD 0.95 V), the largest drop of the held line 28.3 mV (fs, 125 C, VDD 0.95 V, VSM 1.26 V) and the largest trip of the weakest written cell 97.4 mV (sf, -40 C, VDD 0.95 V, VSM 1.26 V).

## Trim

At test the rings are counted at 25 C, VDD 1.0 V and VSM 1.2 V, and `inuwel::fuse_code` maps the two counts to the fuse code, with the map of the base mode or, given `-mode assist`, of the write-assist mode. A cell fails by the mismatch of its own six devices, so the map is chosen for the largest worst margin in sigma of that mismatch (k, below). A part's code can differ from its corner's code for two reasons: either ring can read one count off with its phase at the gate, and the part carries one sensor, whose own local mismatch moves every cell of the part by the same code error. `make calibrate` therefore draws both rings of the extracted sensor 100 times at every corner under the kit's mismatch models, takes each count sigma at the upper 95% bound of its estimate, and judges each corner by the codes between the 0.135% and 99.865% points of a fixed-seed Monte Carlo of both counts (normal count errors at the bound sigmas, a uniform phase, and a uniform error of the test conditions within 10 mV of VDD and 5 C, through each corner's count slopes from the ring fit record). With that tolerance every corner's codes are the same as without it, in both modes (doc/calibration_record.txt). It searches each mode's three coefficients directly for the largest worst k of those codes over the five corners (record in doc/calibration_record.txt, the table of k over every code in doc/sigma_table.txt, extracted driver levels and rings, schematic cell). The margins testbench judges the same codes, so every k below is what a part at 3 sigma of its sensor gets. The target level of a corner is the 25 C, nominal-supply level of the code at its exact counts.

| Corner | n and p count (exact) | Codes by phase | Codes by phase and mismatch | Shifted counts and fused code | Level error before trim | Level error after trim, exact counts | Level error after trim, worst code at 3 sigma |
|---|---|---|---|---|---|---|---|
| tt | 50.15 and 34.16 | 11 12 | 10 11 12 13 | 50, 34, code 11 | 0.0 mV | 0.0 mV (code 11) | 24.5 mV |
| ss | 36.42 and 23.97 | 13 14 | 13 14 15 | 37, 24, code 13 | -35.9 mV | 0.0 mV (code 14) | -11.7 mV |
| ff | 66.23 and 47.99 | 8 9 10 | 8 9 10 11 | 66, 48, code 10 | 12.6 mV | 0.0 mV (code 10) | -25.8 mV |
| sf | 47.31 and 37.38 | 15 | 14 15 | 47, 37, code 15 | -48.3 mV | 0.0 mV (code 15) | -11.8 mV |
| fs | 52.45 and 31.19 | 7 8 | 6 7 8 9 | 53, 31, code 7 | 38.1 mV | 0.0 mV (code 8) | -26.6 mV |

The exact counts, the code sets and the levels come from `make calibrate` (calibration bench, extracted rings and driver; 100 draws of the rings a corner, count sigmas in doc/calibration_record.txt), and the shifted counts and fused codes from the system testbench in the CI run. "Before trim" is the level at the code that typical silicon takes (11). "After trim, exact counts" is the level at the code that the map gives at the corner's exact counts, the part with no sensor mismatch and no phase error, which is the target by definition, so the column shows only that the testbench's levels agree with the calibration's within 0.03 mV. "After trim, worst code at 3 sigma" is the level of the worst code that a part at 3 sigma of its sensor's mismatch and phase can be fused at. All three are against the corner's target (margins testbench, CI run). The trim is chosen for k, not for the level, so the level can sit a code or two from the target.

k is (mean - limit) / sigma of a margin under the kit's mismatch models, from 200 fixed-seed draws of the cell's devices at a word-line level. The read SNM adds the tails of both lobes and the write trip those of both sides, and k assumes normal lobes. The rows hold the lower 95% bound of k, k less 1.645 standard errors. The table gives the lower bounds of read and write k, worst over -40 and 125 C and VDD 0.95 and 1.05 V at VSM 1.14 V, from the margins testbench in the CI run (extracted driver levels, schematic cell, 200 draws), which draws each set of codes at its point of lowest nominal read SNM and of lowest nominal write trip (doc/notes/memory.rst). "Trimmed" takes every code that a part of the corner can be fused at, with the rings' phase and 3 sigma of their own mismatch counted, "fixed" is the best single code for every corner (13), "typical" is the code of typical silicon (11), and "plain" is code 15, the word line at VSM that a macro without underdrive drives, judged from the same runs. The plain word line writes best and reads worst, so its hot reads at ff and fs set its worst k.

| Corner | Trimmed, read and write | Fixed code 13 | Typical code 11 | Plain word line at VSM, code 15 |
|---|---|---|---|---|
| tt | 6.29 and 5.24 | 6.29 and 6.94 | 6.56 and 5.82 | 6.02 and 8.02 |
| ss | 7.39 and 6.46 | 7.67 and 6.46 | 7.95 and 5.34 | 7.39 and 7.53 |
| ff | 5.19 and 5.31 | 4.91 and 8.28 | 5.19 and 7.11 | 4.64 and 9.36 |
| sf | 7.68 and 5.57 | 7.97 and 5.01 | 8.26 and 3.81 | 7.68 and 6.13 |
| fs | 5.16 and 5.46 | 4.63 and 9.55 | 4.89 and 8.46 | 4.37 and 10.64 |
| worst | 5.16 (k 5.64) | 4.63 (k 5.06) | 3.81 (k 4.18) | 4.37 (k 4.79) |

The assist mode has its own map (`inuwel::fuse_code -mode assist`), which moves the codes down for the reads, because its write k gains the held-equivalent depth of the negative bit line (121.9 to 165.9 mV over every corner, temperature and both ends of VDD and VSM, `make assist-depth`, doc/assist_depth_record.txt). Its write k is judged at VSM 1.14 and 1.26 V, because its low codes keep the word line near VDD while the pull-up grows with VSM. The table gives the lower bounds of k from the same CI run (margins and system testbenches, extracted driver levels and sensor, schematic cell, 200 draws, depth from the schematic column), worst over both temperatures.

| Corner | Assist codes by phase, mismatch and test tolerance | Fused code | Read and write, trimmed | Best fixed code 4 |
|---|---|---|---|---|
| tt | 3 4 | 3 | 7.57 and 6.92 | 7.57 and 8.05 |
| ss | 4 5 | 4 | 8.83 and 6.69 | 8.98 and 6.69 |
| ff | 2 3 4 | 3 | 6.19 and 7.30 | 6.19 and 9.57 |
| sf | 5 6 7 | 6 | 8.86 and 7.15 | 9.33 and 6.06 |
| fs | 1 2 | 1 | 6.13 and 7.05 | 5.85 and 10.63 |
| worst | | | 6.13 (k 6.69) and 6.69 (k 7.30) | 5.85 and 6.06 |

With the rings' mismatch counted, the trim keeps a worst k of 5.64 on the drawn rings (calibration grid, make calibrate), against 5.67 on the schematic rings. The earlier map, judged at the same 3-sigma part of the first rings, fell to about 5.1 (review finding C1, arithmetic on the earlier table of k).

The trim also pays in millivolts. This table gives the lower of the two nominal margins over their limits (read SNM less 120 mV, write trip less 150 mV), worst over the same conditions, from the margins testbench in the CI run (extracted driver, schematic cells).

| Corner | Trimmed | Fixed code 13 | Typical code 11 | Plain, code 15 |
|---|---|---|---|---|
| tt | 93.2 mV | 93.2 mV | 97.1 mV | 89.2 mV |
| ss | 109.4 mV | 113.4 mV | 117.4 mV | 109.4 mV |
| ff | 76.8 mV | 72.9 mV | 76.8 mV | 69.1 mV |
| sf | 113.9 mV | 109.8 mV | 83.2 mV | 113.9 mV |
| fs | 75.8 mV | 68.3 mV | 72.0 mV | 64.6 mV |
| worst | 75.8 mV | 68.3 mV | 72.0 mV | 64.6 mV |

The model's own records, `make model-curves` and `make calibration-check`, are described in doc/datasheet.rst with their results.

## Getting started

You need the tools of the IHP SG13G2 open PDK flow on the machine (ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, and Magic and netgen for signoff's extraction) with the PDK under `$PDK_ROOT`, gnuplot for the datasheet curves, and `signoff`, the sign-off command that judges the project. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job at the typical corner (wake the sensor from power-down, measure both rings, shift the counts out, trim, drive the word line, then write and read the monitor row):

    make run

It builds what it needs and runs the system testbench at tt on one core (the write and read run once at the base mode's code and once at the assist mode's code with nbl), with the drawn driver and sensor extracted, which took 300 s of wall time on a fresh clone of commit 471cba8 with an empty HOME, build included (204 s for the wake and the measurement, 88 s for the write and read). While it runs, it prints a line as each phase starts and ends (wake, count and shift in the first run, trim, then drive, write and read in the second) with the simulated time reached. At the end it prints the run's figures and its rows (errors, shifted counts, fused code, word-line level, select and deselect times, the word line when the precharge opens and the VSM charge of a select and a deselect, the reads' bit-line split at the sense time, and the high bit line's lowest level in the writes).

Run the tests (the Tcl unit tests, the counter's RTL testbench, the own rule check on the drawn driver and sensor, then `signoff run` on every configuration in `signoff/`, the drawn blocks' beside the whole design's):

    make test

doc/datasheet.rst is the user guide: pins, operation and timing, the trim procedure, the rail order, the sensor's power-down and the electrical table.

The other targets write records that are too long for CI, and each rewrites a committed file:

| Target | What it runs | What it rewrites |
|---|---|---|
| `make layout`, `make screenshot` | the driver's and the sensor's KLayout scripts | build/layout/inuwel_driver.gds, build/layout/inuwel_sensor.gds, doc/inuwel_driver_layout.png, doc/inuwel_sensor_layout.png |
| `make model` | OpenVAF on model/inuwel.va | build/model/inuwel.osdi |
| `make ring-fit` | the rings testbench at 5 corners, 3 temperatures and 3 supplies, then a fit | model/ring_fit.vams, doc/ring_fit_record.txt |
| `make assist-depth` | the column testbench at the five corners, -40 and 125 C, VDD 0.95 and 1.05 V and VSM 1.14 and 1.26 V (about 7 minutes on 8 cores) | tcl/assist_depth.tcl, doc/assist_depth_record.txt |
| `make calibrate` | the calibration bench at the five corners, -40 and 125 C (with the write side drawn again at VSM 1.26 V for the assist mode), and the ring mismatch bench at the five corners, 100 draws each (about an hour on 8 cores); it reads the depth record, so run `make assist-depth` first | tcl/calibration.tcl, doc/calibration_record.txt, doc/sigma_table.txt |
| `make model-curves` | the model, fitted to the driver at each corner and temperature, over both supply ranges | doc/model_curves_record.txt |
| `make calibration-check` | `inuwel::fuse_code` on the model's counts over a fine grid of process and temperature | doc/calibration_check.txt |
| `make settling` | word-line settling into 64, 128 and 256-cell rows at ss, -40 C | doc/settling_record.txt |
| `make ramps` | the word line while VSM ramps alone in 10 ns, 100 ns and 1 us, at ss, -40 C and sf, 125 C | doc/powerup_ramp_record.txt |
| `make plots` | gnuplot on the last `signoff run`, the ring fit record and the calibration's records | doc/level_curves.png, doc/margins.png, doc/sigma_curves.png, doc/ring_counts.png |
| `make crossings` | each block's shortest testbench at the crossings of the ranges (about 40 minutes on 8 cores), or some groups alone with `tclsh scripts/crossings.tcl GROUP` | the groups' sections of doc/crossings.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (inuwel_array.spice is typed out by scripts/array_netlist.tcl) |
| model/ | the Verilog-A model and its generated ring coefficients |
| layout/ | the KLayout scripts that draw the driver and the sensor, the picture script and the own rule check |
| rtl/ | the counter in SystemVerilog, its testbench, the logic testbench and the reset test |
| benches/ | ngspice decks and Tcl command testbenches |
| tcl/ | the `inuwel` Tcl package (trim, measurements, simulation helpers) |
| scripts/ | synthesis, netlist conversion, calibration, ring fit, settling, power-up ramp, crossing and plot scripts |
| signoff/ | the sign-off configurations (inuwel.toml for the whole design, with inuwel_driver.toml for the drawn driver and inuwel_sensor.toml for the drawn sensor), the locked limits and the pending list |
| tests/ | Tcl tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and records |
