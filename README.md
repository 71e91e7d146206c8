# INUWEL

INUWEL is a word-line underdrive controller for the SRAM of an automotive microcontroller on IHP SG13G2. It sets the level of a selected word line between the 1.0 V logic rail (VDD) and the 1.2 V array rail (VSM) in 16 steps. A ratioed pull-up of fifteen equal pMOS units, each sourced from VDD or from VSM, sets the level, so the level is a ratio of matched devices and tracks process and temperature. A process sensor (an nMOS-weighted and a pMOS-weighted ring oscillator) is counted at test by a SystemVerilog counter, a Tcl procedure maps the two counts to a 4-bit fuse code, and the fuses hold that code for the life of the part.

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
 pre_n, we, din ------------------------------------------------> critical column (16 cells),
                                                                   precharge, write driver (VSMA)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this repository with an empty HOME, that is `signoff run signoff/inuwel.toml` and `signoff run signoff/inuwel_driver.toml`, over the five corners of the locked limits (tt, ss at 0.95 V and -40 C, ff at 1.05 V and -40 C, sf and fs) and each row's own temperatures and supplies. The driver and its level shifters are drawn (layout/inuwel_driver.py), and every row that uses the driver simulates its extracted layout (Magic, capacitance only). The sensor, the bit cells, the precharge, the write driver and the array stay schematics with estimated wire loads, so signoff's status for the rows of signoff/inuwel.toml reads "on the schematic" even where the driver in them is extracted. The View column says which. Rows still on `signoff/pending` show no figure. The supply current counts the driver's VSM current and its return into VDD each by magnitude.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| word-line level against typical, every code | at most 15 mV | 1.08 mV | ff, 125 C | extracted driver |
| span, code 15 less code 0 | at least 150 mV | 200.0 mV | tt | extracted driver |
| largest step | at most 20 mV | 15.4 mV | tt | extracted driver |
| smallest step (monotonic) | at least 0.1 mV | 11.7 mV | tt | extracted driver |
| current from VSM into VDD, worst code | at most 150 uA | 86.3 uA | ff, -40 C, VDD 0.95 V | extracted driver |
| read static noise margin, trimmed code, VSM 1.14 V | at least 120 mV | 202.7 mV | ff, 125 C | extracted driver, schematic cells |
| write trip, trimmed code, VSM 1.14 V | at least 150 mV | 237.7 mV | fs, -40 C | extracted driver, schematic cells |
| sensor, counter and driver current | at most 500 uA | 307.5 uA (rings 118.5, counter 99.5, driver 89.5) | tt | extracted driver, schematic rings, counter as kit cells |
| whole circuit, errors (measure, trim, write and read) | 0 | 0 at every corner | tt, ss, ff, sf, fs | extracted driver, schematic rest, counter RTL |
| ring start-up after osc_en | at most 10 ns | 3.3 ns | ss | schematic |
| word line with sel low through power-up (own row) | at most 100 mV | 87.6 mV | sf, 125 C | extracted driver |
| word line's dip below ground at select (own row) | at most 300 mV | 154.7 mV | ff | extracted driver |
| level sigma under mismatch, code 8 (stretch) | at most 3 mV | 0.22 mV | tt, 30 samples | extracted driver |
| span of the drawn driver alone (own row, signoff/inuwel_driver.toml) | at least 150 mV | 200.0 mV | tt | extracted driver |
| DRC (kit deck), LVS (Magic and netgen) of the drawn driver | 0 errors, match | 0, match (111 devices) | | layout |
| LU.b and wide-metal spacing, own check (`make rules`) | 0 violations | 0 (farthest N+ 11.9 um from a tie) | | layout |
| Verilog-A model against transistors | at most 5 mV | not built | | |
| counter logic bench and reset test | 0 | not built | | |
| counter flow: routing, setup and hold slack | 0, at least 0 ns | not built | | |

The read SNM is Seevinck's square with the bit lines held by the precharge devices, not clamped at VSMA, which reads 2 to 4 mV higher (doc/notes/memory.rst). The margin rows judge every code that either ring phase can give (both rounded counts of each ring) at VDD 0.95 V and 1.05 V. The planted faults are caught in the same run: a VDD twin unit sourced from VSM in schematic and layout alike fails level_monotonic, and a unit drain left off wl in the layout fails LVS. Each block's shortest testbench was also run once at the crossings of the ranges (ss cold at low supply, ff hot at low supply, and the widest and narrowest rail gap at sf and fs, both temperatures), outside CI, and every row held there except the span and step rows, which are stated at nominal supplies only (doc/crossings.rst).

## Trim

At test the rings are counted at 25 C, VDD 1.0 V and VSM 1.2 V, and `inuwel::fuse_code` maps the two counts to the fuse code. `make calibrate` picks each corner's code for the largest worst margin over that code and its two neighbours, because one count of ring phase moves the fused code by one, and fits the map to those codes (record in doc/calibration_record.txt, extracted driver). The target level of a corner is the 25 C, nominal-supply level of its picked code.

| Corner | n count | p count | Code | Level error before trim | Level error after trim |
|---|---|---|---|---|---|
| tt | 47 | 48 | 10 | 0 mV | 0 mV |
| ss | 34 | 34 | 13 | -24.6 mV | 11.9 mV |
| ff | 63 | 64 | 7 | 39.0 mV | 0 mV |
| sf | 44 | 52 | 15 | -60.9 mV | 0 mV |
| fs | 50 | 43 | 5 | 66.0 mV | 0 mV |

The counts and codes are those that the system testbench shifted out and mapped at each corner in the CI run. "Before trim" is the level at the code that typical silicon takes (10), and "after trim" the level at the corner's fused code, both against the corner's target. The margins testbench also prints the level error of the worst code that either ring phase can give (level_error_after_mv), between -14.0 mV (fs) and 13.2 mV (ff) in the CI run.

The trim pays for itself in the worst case. The table gives the lower of the two margins over their limits (read SNM less 120 mV, write trip less 150 mV), worst over -40 and 125 C and VDD 0.95 and 1.05 V at VSM 1.14 V, from the margins testbench in the CI run (extracted driver). "Trimmed" takes every code that either ring phase gives, "fixed" is the best single code for every corner (11), and "typical" is the code of typical silicon (10).

| Corner | Trimmed | Fixed code 11 | Typical code 10 |
|---|---|---|---|
| tt | 99.2 mV | 97.1 mV | 99.2 mV |
| ss | 113.4 mV | 113.9 mV | 106.0 mV |
| ff | 82.7 mV | 76.8 mV | 78.7 mV |
| sf | 113.9 mV | 83.2 mV | 71.8 mV |
| fs | 83.7 mV | 72.0 mV | 73.9 mV |
| worst | 82.7 mV | 72.0 mV | 71.8 mV |

## Getting started

You need the tools of the IHP SG13G2 open PDK flow on the machine (ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, and Magic and netgen for signoff's extraction) with the PDK under `$PDK_ROOT`, gnuplot for the datasheet curves, and `signoff`, the sign-off command that judges the project. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job at the typical corner (measure both rings, shift the counts out, trim, drive the word line, then write and read the monitor row):

    make run

Run the tests (the Tcl unit tests, the counter's RTL testbench, the own rule check on the drawn driver, then `signoff run` on every configuration in `signoff/`):

    make test

doc/datasheet.rst is the user guide: pins, operation and timing, the trim procedure, the rail order, the sensor's power-down and the electrical table.

The other targets write records that are too long for CI, and each rewrites a committed file:

| Target | What it runs | What it rewrites |
|---|---|---|
| `make layout`, `make screenshot` | the driver's KLayout script | build/layout/inuwel_driver.gds, doc/inuwel_driver_layout.png |
| `make model` | OpenVAF on model/inuwel.va | build/model/inuwel.osdi |
| `make ring-fit` | the rings testbench at 5 corners, 3 temperatures and 3 supplies, then a fit | model/ring_fit.vams, doc/ring_fit_record.txt |
| `make calibrate` | the calibration sweep at the five corners | tcl/calibration.tcl, doc/calibration_record.txt |
| `make settling` | word-line settling into 64, 128 and 256-cell rows at ss, -40 C | doc/settling_record.txt |
| `make plots` | gnuplot on the last `signoff run` and the ring fit record | doc/level_curves.png, doc/margins.png, doc/ring_counts.png |
| `make crossings` | each block's shortest testbench at the crossings of the ranges (about 40 minutes on 8 cores) | doc/crossings.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (inuwel_array.spice is typed out by scripts/array_netlist.tcl) |
| model/ | the Verilog-A model and its generated ring coefficients |
| layout/ | the KLayout script that draws the driver, its picture script and the own rule check |
| rtl/ | the counter in SystemVerilog, its testbench, the logic testbench and the reset test |
| benches/ | ngspice decks and Tcl command testbenches |
| tcl/ | the `inuwel` Tcl package (trim, measurements, simulation helpers) |
| scripts/ | synthesis, netlist conversion, calibration, ring fit, settling, crossing and plot scripts |
| signoff/ | the sign-off configurations (inuwel.toml for the whole design, inuwel_driver.toml for the drawn driver), the locked limits and the pending list |
| tests/ | Tcl tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and records |
