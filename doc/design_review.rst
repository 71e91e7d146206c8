Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. A second set of cases (S) came from a later reading of the plan and the specification, and a third (P) from a reading of the landed netlists, testbenches and waveforms. The sensor's power-down changed the architecture, so its plan (doc/notes/power_down.rst) was reviewed on its own before design by a reviewer who saw only the specification and that note (PD). That reviewer's hand runs used a ring of its own making, not the project's rings. The work beyond the specification was reviewed before design against a mismatch sweep of the cell (B), and the landed design was read again with a clean-clone CI run (Q). The sensor's matching was reviewed before design against draws of the first rings under the kit's mismatch models (C), and the limited rings that came of it were reviewed by a reviewer who saw only the specification and doc/notes/ring_matching.rst, with hand runs of its own in a folder of its own (M). The drawn sensor's findings (D) come from the runs that put it into signoff, read against the schematic's. A later reading of the landed design with a clean-clone CI run and short decks of its own found E1 to E5, the review of the write-assist plan found F1 to F5, and a reading of the landed netlists, testbenches and waveforms found G1 to G4 and H1. The negative bit-line write assist changed the architecture, so its plan (doc/notes/write_assist.rst) was reviewed before design by a reviewer who saw only the specification and that note, with hand runs on a cell of its own making in a folder of its own (N). The reviewer's cell (pull-down 0.3 um, access 0.2 um) was weaker in writing than the project's, so its figures show the mechanisms and not the project's margins. Each finding below gives the failing case, its severity, the fix (or the reason for none) and the test or run that covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The whole circuit as transistors (about 2,000 PSP devices over 400 ns) needs about an hour of CPU a corner, past signoff's 30 minute limit.
     - high
     - The system testbench is two runs with the counter's RTL in Icarus through d_cosim. Only the power testbench runs the counter as kit-cell transistors, at tt.
     - system and power benches, CPU times below
   * - R2
     - A counter clocked synchronously by the rings draws 280 to 350 uA, so the 500 uA supply row fails.
     - high
     - Ripple counts behind kit clock gates, a clock-gated shift register, rings at 300 to 400 MHz, and the array on its own supply pin (VSMA) with pre_n high.
     - power.supply_current_ua with its parts
   * - R3
     - A count cleared on the first enabled edge reads one less than the ring edges in the gate.
     - high
     - The ripple counts are cleared while the clock gates are closed, and every passed edge adds one. sync_n and sync_p are brought out, and the system testbench compares the shifted counts exactly with the edges while each is high.
     - system.errors at every corner
   * - R4
     - Counting at the corner's supply moves the count by about 3 and the code by 2 or 3.
     - medium
     - Every code-deriving testbench counts the rings at 25 C, VDD 1.0 V and VSM 1.2 V, and applies the corner's conditions only after the code is fixed.
     - margins bench log (counting conditions, counts, codes), tests/trim.test
   * - R5
     - A missing rail leaves the driver forward-biased or selected, and a VSM kit cell abutting a VDD cell shorts the rails.
     - high
     - The rail order is stated (VSM first up and last down). A VDD-loss detector on VSM deselects the sel shifter and turns on a second wl pull-down. VSM kit cells get an n-well island of their own in the layout.
     - powerup bench (own row powerup_wl), LVS of the drawn driver
   * - R6
     - Clamping to 0 to 15 turns a dead or saturated ring into a valid code.
     - medium
     - ``inuwel::fuse_code`` rejects a missing or non-integer count, 0, 255, a count outside the calibrated range and an n/p ratio outside its range.
     - tests/trim.test
   * - R7
     - A synchronous 8-bit count can't meet the ring period in the slow Liberty.
     - medium
     - The ripple counter of R2, whose longest ring-rate path is one toggle stage.
     - flow_setup and flow_hold (benches/flow.tcl)
   * - R8
     - The driver's settling into a full macro row is not stated.
     - medium
     - The datasheet will state settling into 64, 128 and 256-cell rows from a recorded make target.
     - make settling (doc/settling_record.txt), datasheet
   * - S1
     - The margin rows take VDD from the corner, but the fuse code is fixed while logic may run from 0.95 to 1.05 V, so the worst wl for the trimmed code is never tested.
     - high
     - With the code fixed, the margins testbench judges both margins at VDD 0.95 V and 1.05 V at every corner and temperature and reports the lower value of each.
     - margins bench
   * - S2
     - A ring reads either of two counts depending on its phase at the gate, so a part can be fused one code away from the code that was simulated.
     - high
     - The margins testbench measures both ring frequencies, forms every pair of rounded-down and rounded-up counts over 128 ns, maps each pair, and reports the worst margins over the resulting codes.
     - margins bench, ``inuwel::possible_counts`` in tests/trim.test
   * - S3
     - The level's error against its target before and after trim had no definition or figure.
     - medium
     - The calibration defines the target level of each corner. The margins testbench prints the level error at the typical code and the worst error over the codes that either ring phase can give.
     - margins bench (level_error_before_mv, level_error_after_mv), make calibrate
   * - S4
     - The extracted-level row could pass on the schematic, because no configuration of kind analog judges the drawn driver.
     - high
     - The driver is drawn (layout/inuwel_driver.py), and signoff/inuwel.toml gives it a layout key, so level_accuracy and every other row that uses the driver simulate the extracted netlist. signoff/inuwel_driver.toml, of kind analog, runs DRC, LVS and extraction on it.
     - level_accuracy, signoff/inuwel_driver.toml
   * - P1
     - With VDD off and VSM ramping at 1 V/us, wl reached 99 to 116 mV at -40 C at every corner, above the 100 mV of powerup_wl, which was judged at ff, 125 C alone. The units' n-well junctions couple a quarter of the ramp into wl while the det pMOS and the short hold nMOS are still below threshold.
     - high
     - A 4 um by 4 um pMOS gate from det to VSM carries det up with VSM, and the hold nMOS is 0.5 um by 2 um, which conducts at -40 C where a 0.13 um one does not. powerup_wl now holds at every corner at -40 and 125 C.
     - powerup_wl
   * - P2
     - The trim bought nothing in the worst case. The best fixed code kept both margins 72.0 mV above their limits, and the trimmed figure was 71.4 mV, because one count of ring phase moves the fused code by one step.
     - high
     - The calibration picks each corner's code for the largest worst margin over the code and its neighbours, and the margins testbench prints the margins of the best fixed code and of the typical code beside the trimmed ones.
     - margins bench (rsnm_fixed_mv, write_trip_fixed_mv, rsnm_typical_mv, write_trip_typical_mv), make calibrate (doc/calibration_record.txt), tests/trim.test
   * - P3
     - The power-up testbench drew 175 uA from VSMA at tt with wl low. Every schematic bit cell is exactly symmetric, so each followed its metastable point and conducted through both inverters. No circuit path carries it.
     - medium
     - The testbench starts each cell 20 mV off balance, as mismatch does in silicon, and prints the array's draw over the first ramp and with both rails up.
     - powerup bench (vsma_ramp_ua, vsma_steady_na)
   * - P4
     - In run A of the system testbench an ideal bridge drove osc_en and the rings drove no counter load, so the ring outputs overshot the rails by about 0.12 V at every edge at ss.
     - medium
     - Every bridge output of the counter passes a kit buffer, and each ring drives the counter's own clock pins (two sg13g2_dfrbpq_1 and one sg13g2_lgcp_1) and a 10 fF wire estimate, as in the ring frequency testbench.
     - system bench
   * - P5
     - wl dips about 130 mV below ground at select, because the pull-down lets go while the enabled units' gates fall and kick wl through their overlap.
     - low
     - No change to the circuit, because the dip stays far from a junction's forward bias. The system testbench prints it, and a row of the project's own holds it to 300 mV at every corner.
     - wl_undershoot
   * - P6
     - The read SNM holds the bit lines through the precharge devices, not at VSMA, so the figure is 2 to 4 mV above one with the bit lines clamped (3.6 mV at fs, -40 C, VDD 0.95 V, code 9, in a hand run of the margins deck).
     - low
     - No change. Every place that quotes the figure names this definition.
     - README, doc/notes/memory.rst
   * - PD1
     - The header was sized as one 40 um finger, outside the kit model's 10 um a finger. Drawn in fingers of 10 um, a 0.13 um header of the planned drop leaks about 0.4 uA at ff, 125 C, so the sensor in power-down would draw about 0.26 uA against a 0.3 uA budget and save only 40% (reviewer's hand run).
     - medium
     - The header is 60 um by 0.25 um in 6 fingers.
     - powerdown_current (ff, 125 C)
   * - PD2
     - A pd during a measurement dropped osc_en at once. The ring then makes at most one more edge, often a runt, so each ring's synchroniser and clock-gate enable could stay high through power-down and pass ring edges into the cleared count at the next start.
     - medium
     - An abort ends like a measurement, the gate first and osc_en 2 clocks later, then ro_hold and ro_off a clock apart. Every accepted start also clears each ring's synchroniser with its ripple count.
     - logic bench (pd during a measurement, then a measurement after wake)
   * - PD3
     - The in-rush into a discharged ring rail had no budget, and a fast header draws about 7 mA for about a nanosecond at ff, -40 C, 1.05 V.
     - low
     - The header's gate buffer ends in a weak long-channel nMOS, so the header turns on over several nanoseconds.
     - powerdown_inrush (ff, -40 C)
   * - PD4
     - With the pd synchroniser reset to 0, a reset released with pd high moves the counter to Waking for one clock, so the header pulses on.
     - low
     - Both pd synchroniser flops reset to 1.
     - logic bench (reset with pd held high, ro_off never falls)
   * - PD5
     - The wake latency was given as 56 ns, but with pd launched on a clock edge the first start is taken on the 8th edge, and an earlier start is ignored without a flag.
     - low
     - The latency is stated as 8 clocks in the note and the datasheet, and the testbenches start on the 8th edge.
     - logic bench (start on the 7th edge ignored, on the 8th taken), powerdown_wake
   * - B2
     - The read SNM is the smaller of two lobes that move against each other, so its spread is narrower than a lobe's and its left tail heavier. k taken on the smaller lobe overstates the margin (8.4 against 6.6 with the lobes' tails added, at fs, 125 C, wl 1.07 V, in the review's sweep).
     - high
     - k is taken for each lobe and the two tails are added, and likewise for writing a 0 into either side.
     - ``inuwel::sigma_margin`` in tests/sigma.test (drawn samples of known mean and sigma, unequal sides in both orders), read_sigma and write_sigma
   * - B3
     - 200 draws can't tell 6 sigma from 5.5. The standard error of k is 0.31 at k = 6, and the fixed seeds make it a fixed bias of every run.
     - medium
     - Every k is printed with its standard error, sqrt((1 + k^2 / 2) / n), and the rows hold the lower 95% bound, k less 1.645 standard errors, at 5 and (stretch) at 6.
     - margins bench log, read_sigma, write_sigma and their stretch rows
   * - B4
     - Either ring can read one count off with its phase, and when both push the same way a part is fused two codes from its corner's target. The calibration judged only the code and its two neighbours.
     - medium
     - The calibration judges each corner by the codes that the fitted map gives from both rounded counts of each ring, and fits again until those sets stop changing. Where the fits cycle, the state of the cycle with the largest worst k is kept (the fits of the CI calibration alternated between two states, with worst k 5.78 and 5.64).
     - make calibrate (doc/calibration_record.txt lists each corner's reachable codes), ``inuwel::best_code`` in tests/trim.test, the margin and sigma rows
   * - B5
     - The power testbench ran 145 ns of the counter as transistors in 18 to 24 CPU minutes and the whole CI took 25 minutes, before the sigma draws were added.
     - high
     - The draws of a sigma run share one ngspice session a kind, the calibration reads k from a grid of word-line levels, CI judges only the codes that the rings reach and the fixed and typical codes, and the full table of k over code is written by ``make calibrate`` (doc/sigma_table.txt). The power testbench's time step is set for the figure that it measures (Q3).
     - run times below
   * - Q1
     - CI can fail on a race in the kit's PCell library, which writes each preprocessed module to the temporary folder and deletes it after loading, so two KLayout runs at once (two fault builds) can delete each other's file. Four clones of 1bc8851 building the driver four at a time, 10 rounds, failed 1 build of 40 with FileNotFoundError on SVaricap_code_pre.py. Two clones of 1bc8851, 20 rounds, passed 40 of 40, so two at once did not show it in that run.
     - high
     - Every KLayout run that the Makefile starts has a TMPDIR of its own under build/tmp/.
     - two clones of ec4b476 building the layout at the same moment (``make -B layout``), 20 rounds: 40 of 40 builds passed. Four clones of ec4b476, 10 rounds: 40 of 40 passed.
   * - Q2
     - The trim balanced the nominal margins in millivolts, but a read lobe has a sigma of about 13 mV and the write trip about 20 mV at every corner, temperature and level (sigma bench, 200 draws). The codes of 1bc8851 kept a worst k of 4.41 (ff, -40 C, VDD 0.95 V, write, code 6, from doc/sigma_table.txt), below the best fixed code.
     - high
     - ``make calibrate`` picks each corner's code for the largest worst k over its reachable codes, -40 and 125 C and both VDD ends. The margins testbench judges the trimmed, the best fixed and the typical codes with 200 draws at the point of each set that sets each k.
     - margins bench (read_sigma, write_sigma), make calibrate
   * - Q3
     - The power testbench took 1,098 s on an idle machine and 1,418 s on a busy one against its ``minutes = 30``, and the whole CI 25.6 minutes on 8 cores. It simulated 145 ns with every step capped at 10 ps, because ngspice's largest step defaults to the smaller of TSTEP and TSTOP / 50, including the 75 ns of wake before osc_en where the rings stand still. Run A of the system testbench took 792 s of CPU at tt and 937 s at ff for the same reason (hand runs of ``signoff sim`` with ``/usr/bin/time``).
     - medium
     - Both testbenches lift the step limit while the rings stand still (ngspice's ``nostepsizelimit``, switched at a stop just before osc_en rises and, in run A, again after it falls) and keep every block in the figure. The power window steps at up to 15 ps. Run A sets ``xtrtol`` back to 7, because ngspice lowers the truncation tolerance to 1 in a deck with XSPICE devices, where the rings then rejected a quarter of their steps. supply_current_ua moved from 315.91 to 315.66 uA (rings 114.18 to 113.88 uA, ring frequencies 0.3% lower), and the system figures did not change at tt, ss, ff and sf. In hand runs the power run took 732 s of CPU and run A 520 s at tt, 442 s at ss, 472 s at ff and 481 s at sf.
     - run times below
   * - Q4
     - The ``.ci/run`` of 400c7d3 took 2877 s on 8 cores against the 25-minute budget, and its power run 1090 s against the 15 CPU minutes that one run may take. The ten sigma runs (5057 s in all) and the ten margins runs (1602 s) each simulated the rings at the test conditions again, about 95 s a run, and drew the cell at 8 to 12 word-line levels of which only the lowest margins set a k.
     - high
     - The sigma part moved into the margins testbench, which counts the rings once, takes every judged code's level and nominal margins from its own runs, and draws the cell only at the point of each set with the lowest nominal read SNM and write trip (doc/notes/memory.rst). The rings' runs end at 42 ns at the test conditions (52 ns in the model testbench), just past the ninth rising edge that they measure. The power deck solves with KLU at reltol 1e-3 and caps its step at 25 ps in the window (the supply current 0.2% below the 15 ps cap at tt). Run A of the system testbench holds the sensor and the counter of the top level with its wire loads, and leaves the driver and the monitor array, whose nodes stand still while the rings count, to run B, which holds the whole top level. The powerdown testbench lifts the step limit outside the wake and the count, and runs the count at ngspice's default trtol of 7 once the clamps let go. The wake keeps the trtol of 1 that ngspice sets for a deck with XSPICE devices, because 7 read the switched rail settled 1.3 ns early (5.9 against 7.2 ns) and the peak current 23% low at ss. The driver's level deck lifts the step limit throughout. The margins testbench takes the level errors at 25 C from one level deck of the driver. The rows of the project's own are ordered with the longest runs first, because signoff started the runs in row order. The swapped-leg fault is caught by level_step, a single run at tt, in place of model_agreement at five corners. power, system and powerdown have ``minutes = 15``.
     - run times below (hand runs at tt and ss), the CI run
   * - C1
     - The trim ignored the sensor's own mismatch. The first rings' count sigmas (100 draws a corner, behind the header and loaded by the counter) were 0.65 to 0.84 (n) and 0.43 to 0.65 (p), a code sigma of 0.60 to 0.81 at the upper bounds through the map then committed, and at the part that 0.135% of ring draws reach the worst k fell from the stated 5.78 to about 5.1, level with the best fixed code.
     - high
     - The calibration and the margins testbench judge the codes of the combined distribution of mismatch and phase, the map is searched for that part, and the rings are resized for matching (C2 to C5, M1).
     - ring mismatch testbench in ``make calibrate`` at every corner, own row ring_code_sigma at tt in CI, read_sigma and write_sigma on the widened code sets
   * - C2
     - The full adverse phase of both rings on top of 3 sigma of mismatch judges a part far rarer than 3 sigma (at ff, code 7, a 3.8-sigma part).
     - high
     - The codes between the 0.135% and 99.865% points of a fixed-seed Monte Carlo of both counts (normal errors at the bound sigmas, uniform phase, 100,000 draws) are judged (``inuwel::count_pairs``, ``inuwel::code_window``). The map's three coefficients are searched directly for the largest worst k of those codes (``inuwel::search_map``), in place of the fit to integer targets.
     - tests/trim.test (known windows, a zero sigma giving the phase-only codes, lopsided tails in both orders, a garbled or missing sigma, a search with a known answer and its mirror), doc/calibration_record.txt lists both code sets at every corner
   * - C3
     - Longer devices at the same W/L lose the process move that the rings measure.
     - high
     - Every weak-edge device stays at minimum length. The limiters are series-parallel groups of 0.13 um units.
     - own row ring_selectivity at tt (2.31 and 3.66 against 2.55 and 3.95 before), the corner run in doc/notes/sensor.rst
   * - C4
     - Resizing the slow stages alone falls short, because the fast stages' weak devices and the enable gate hold part of the variance. Resizing every weak-edge device as a group of units in place (attempts 1 and 2 in doc/notes/sensor.rst) loads the stage before it with the group's gate, so the rings slow down and the stages that are left average fewer draws.
     - medium
     - Every weak edge (slow stages, fast stages and the enable gate) passes through a switch into a limiter whose gate sits at the rail, so the limiter's area no longer loads the ring. The switches and pull-ups are budgeted against the counts and the selectivity.
     - ring mismatch testbench at every corner (make calibrate), startup, power and selectivity rows
   * - C5
     - 40 to 60 draws leave each count sigma uncertain by 9 to 11%, and fixed seeds keep that bias.
     - medium
     - Every count sigma is taken at the upper 95% bound of its estimate (Wilson and Hilferty's chi-square quantile, 1.134 times the estimate at 100 draws and 1.32 at 25), from 100 draws a corner in ``make calibrate`` and 25 in CI.
     - ``inuwel::sigma_bound`` in tests/sensor.test, the calibration record and the ring mismatch testbench's log print each sigma with its bound and draw count
   * - M1
     - The limiters are not the only mismatch term. Perturbing the threshold of one group of devices at a time (the reviewer's hand runs) put 44% of inuwel_ro_n's count variance in the limiters and 51% in the switches, and 7%, 38% and 54% of inuwel_ro_p's in the limiters, the switches and the strong nMOS pull-downs. The 16 times area therefore bought 3.1 and 2.0 times in sigma, not 4.
     - medium
     - Not changed in these rings. The code sigma at the bounds is 0.30 to 0.45 over the corners (make calibrate, 100 draws), so the 0.33 target is missed at tt, ff, sf and fs and stands on signoff/pending. Wider switches (about 4 um nMOS and 2.4 um pMOS) and more area in inuwel_ro_p's pull-downs are the next step, to be taken with the drawn sensor, whose calibration is redone anyway.
     - the reviewer's perturbation runs, ring mismatch testbench at every corner
   * - M2
     - The supply at which the rings are counted is not in the trim window. The counts move by 1.63 (n) and 1.28 (p) per 10 mV of VDD, so about 2 mV of tester error is worth one sigma of the rings' mismatch.
     - high
     - The counts are taken at VDD 1.0 V as the specification states, and the window does not widen for a supply error. The datasheet now states how far the count supply may stray: through the map's weights the code moves by about 0.43 code per 10 mV (the reviewer's count slopes), so VDD at the sensor must be held within 5 mV of 1.0 V, which is worth about a fifth of a code.
     - datasheet (trim procedure)
   * - M3
     - 500 draws of both rings at 30 s a draw take over 4 CPU hours, far past a CI run.
     - medium
     - The 100 draws a corner run in ``make calibrate`` as 20 runs of 25 draws, and CI runs 25 draws at tt only (own row ring_code_sigma).
     - run times of the ring mismatch testbench in the CI run
   * - M4
     - Many weight pairs tie on the worst k, and a tie-break inside one pair alone would let the grid's order pick the map.
     - low
     - ``inuwel::search_map`` already ranks every pair by its worst k and then by the width of the offsets that give it, across pairs, so a narrow stretch never wins over a wide one.
     - tests/trim.test (search-3b, two tied pairs fed in both orders)
   * - M5
     - The plan note claimed that the phase reaches no more codes than before. A reconstructed single-device ring suggested that ro_p's weight rises about 6%.
     - low
     - Corrected with the calibration's own figures. The ring counts' spread from ss to ff is 29.7 for both rings, against 27.7 and 30.1 before, and the codes that the phase alone reaches are as many at every corner as before (3, 2, 2, 1 and 2 from tt to fs).
     - doc/calibration_record.txt (codes by phase at every corner)
   * - D1
     - The drawn inuwel_ro_p runs at 76% of its schematic frequency (266.9 against 349.3 MHz at tt), because 2 fF of wire on each node and 9.5 fF on the closing node weigh about as much as the light gates it drives, so its count falls from 44.7 to 34.2 and its spread from ss to ff from 29.7 to 24.0 counts.
     - medium
     - None in this drawing: the calibration, the ring fit and the flow's ring clocks were redone on the drawn rings, which is what the trim rests on. The cost is a heavier weight of a p count in the map (the calibrated map now gives both rings 0.668 code a count, against 0.735 for ro_n and 0.598 for ro_p on the schematic rings) and the codes that the phase reaches (by phase 2, 2, 3, 1 and 2 from tt to fs, against 3, 2, 2, 1 and 2; by phase and mismatch 4, 3, 4, 2 and 4, against 3, 4, 4, 1 and 3). The calibration's worst k fell from 5.67 to 5.64, and the rows held in the CI run. A drawing with a shorter closing wire, or stronger p-ring stages sized for the wire, is the next step.
     - signoff/inuwel_sensor.toml (sensor_ring_frequency), doc/calibration_record.txt, doc/notes/sensor.rst
   * - D2
     - The drawn inuwel_ro_n's selectivity falls from 2.31 to 2.03, against the row at 2, because the wire slows the rising edges that its pMOS pull-ups drive.
     - medium
     - None: the row holds. Stronger pull-ups would raise it at the cost of the node load of the stage before.
     - ring_selectivity (CI run)
   * - D3
     - Magic gives each finger of the sensor a device of its own (452 against 143), so every ring run costs 2.7 times more (194 s against 72 s for the old ring deck at tt), and an estimate from hand runs at tt put the CI run several minutes past its 25-minute budget. The own rows' runs start after every run of the locked rows (signoff merges the specification's rows first, whatever the order of the includes), so the 25 ring mismatch draws (about 650 s) would have closed the run alone.
     - high
     - Ring frequencies from two periods after an enable on a settled rail at 10 ps steps (0.02% from a 2.5 ps reference, a quarter of the time); ring draws, run A's count and the old powerdown count at 20 ps steps, as they compare counts with their own waveforms or take a spread; the powerdown testbench ends after the wake, and run A of the system testbench wakes the sensor from power-down at every corner and takes the measurement after it; the ring mismatch and selectivity rows, which are about the rings alone, move to signoff/inuwel_sensor.toml, and the drawn blocks' configurations run beside the whole circuit's, so those runs start at once and no longer close the run.
     - run times below, CI run
   * - D4
     - With the extracted sensor the power run lost its step at 41 ns, in the long steps before its window.
     - high
     - Every node of the power deck is held to ground through 1 TOhm, at most 1.2 pA a node against a 306 uA figure.
     - supply_current (CI run), doc/notes/sensor.rst
   * - D5
     - The ring mismatch draws ended at 26 ns, before the drawn inuwel_ro_p's third rising edge at ss, so the ss draws lost their p periods.
     - medium
     - The draws end at 32 ns, and the calibration reran ss, sf and fs. A missing period already fails the reader of the period table.
     - make calibrate, tests/sensor.test (counts-5)
   * - F3
     - The write driver only pulls down, so the high bit line floats while the written cell's zero side reads it down. At tt, -40 C and wl 0.99 V a cell whose DC trip is 158 mV, which the 150 mV write row counts as written, stayed unwritten for 8 ns, and was written in 0.28 ns with the line held.
     - medium
     - The write driver holds the high line at VSMA through the write: a 4 um pMOS on each line, its gate shifted to VSMA by an inuwel_ls from a NAND of we and the data. The read path is unchanged, because both holds are off with we low.
     - own rows column_high_line (high line within 50 mV of VSMA, word line at VSMA) and column_weakest_write (DC trip at the lowest word line that still writes within the 2 ns write time, at most 150 mV), at every corner, -40 and 125 C; system.write_high_drop_mv
   * - G1
     - The whole-circuit read check took bl - blb 50 ps before the word line fell, when the low line was at ground, so it read VSMA plus the floating line's coupling at every corner and passed a read whose split 0.3 ns after the word line's half point was 9.2 mV.
     - medium
     - Each read is judged by the split 0.3 ns after the word line crosses half of its level, at least 100 mV, and the time for the split to reach 50 mV is printed. The column testbench reads the shared cell the same way at the driver's lowest level (VDD, code 0). A planted fault, the bl hold's gate wired to its shifter's inverted output so that the hold fights every read of a zero, brings the column's split to 65.7 to 87.7 mV at every corner and both temperatures (faults check of the CI run on 2ce2069), against 502.7 mV or more without it.
     - own rows read_split (system, every corner) and column_read_split (every corner, -40 and 125 C); the planted fault tests/faults/bl_hold_on_in_read.patch, which fails column_read_split
   * - G2
     - At ss, -40 C, VDD 0.95 V and code 13 the word line reached 50 mV 1.51 ns after sel's half point and was still at 0.65 V when the precharge opened, because the units turned off only after the sel level shifter's slow rising edge (its 0.3 um latch pMOS), the select buffer and the NAND2s, while the pull-down fought them. A deselect drew 382 fC from VSM.
     - medium
     - The select buffer is a NOR2 of sel_latchb and pd_gate, the VDD inverter of sel that also drives the early pull-down, so the deselect no longer waits for the shifter. The VSM twins' NAND2 pMOS on sel_vsm are three times wider, the pull-down is 4 um and its inverter 2 um / 4 um in the shifters' VDD well, and the VDD twins' gate clamps are 3 um, which keeps the power-up row (doc/notes/driver.rst). The driver was redrawn and signed off extracted (DRC, LVS, own rule check). In the CI run on b76c499 the longest deselect was 0.587 ns at the trimmed code (ss) and 0.589 ns at codes 15 and 0 (ss, -40 C), the word line was at most 0.27 mV when the precharge opened, a deselect drew 202 to 242 fC from VSM, and the power-up row held at 81.1 mV (ss, -40 C). At the crossings of the ranges the longest deselect was 0.589 ns (ac4b410).
     - own rows deselect_time (at most 0.7 ns) and precharge_clear (word line below 50 mV when pre_n falls, 1 ns after sel), system at every corner; driver_deselect (deselect testbench, codes 15 and 0, every corner at -40 and 125 C, and at the crossings of doc/crossings.rst); the select time and the VSM charges are printed by both testbenches and stated in the datasheet
   * - G3
     - With VSM alone ramping and VDD off, the word line peaked at 84.5 mV (ss, -40 C) for a 1 us ramp, 107.2 mV for 100 ns and 150.2 mV for 10 ns (205.2 mV at sf, 125 C), against the 100 mV row, and the datasheet stated no ramp.
     - low
     - The datasheet states that VSM takes at least 1 us from 0 V to its level, and the power-up testbench's VSM-alone sequence ramps in that time (``vsm_ramp``). A wider or shorter hold was tried and does not help, because nothing conducts before VSM reaches about 0.4 V. ``make ramps`` on ac4b410 gave 82.3, 104.3 and 146.7 mV at ss, -40 C and 48.2, 86.3 and 191.2 mV at sf, 125 C for ramps of 1 us, 100 ns and 10 ns (extracted driver).
     - own row powerup_wl at every corner, -40 and 125 C; ``make ramps`` (doc/powerup_ramp_record.txt)
   * - G4
     - Each row cell's bit lines carried only their precharge and 1 fF of wire, so they collapsed in about 60 ps and a half-selected cell saw about two thirds of a real column's stress.
     - low
     - Each row cell's bit lines carry the column's load: 5 fF of wire and the drains of 15 off access devices (one kit nMOS with m=15 a line).
     - function_typical and function_corners (the system run's disturb check on every row cell)
   * - E1
     - ``make run`` ran the system testbench for nine minutes and printed nothing until its end.
     - medium
     - The system testbench prints a line as each phase starts and ends (wake, count, shift, trim, drive, write, read) with the simulated time reached, and ``make run`` follows the run's log as it is written.
     - ``make run`` on a fresh clone (duration in the README)
   * - E2
     - The crossings of the ranges still held the first rings' runs after the sensor was resized and drawn.
     - medium
     - The crossings script reruns single groups and names each group's run. The startup testbench ran again on the extracted sensor, and the new column testbench ran at every crossing. Every row held: slowest start-up 9.24 ns at ss, -40 C, VDD 0.95 V, smallest column read split 502.7 mV, largest drop of the held line 28.3 mV and largest trip of the weakest written cell 97.4 mV.
     - doc/crossings.rst (sensor and column sections)
   * - E3
     - The level error after trim read worse than before trim, because "after" took the worst code of a part at 3 sigma of its sensor and "before" one code at the exact counts.
     - low
     - The margins testbench prints the level error at the code of the corner's exact counts beside the worst code's, and judges the plain word line at VSM (code 15) beside the best fixed and the typical code. The README gives both.
     - margins testbench (level_error_exact_mv and the _plain figures), README trim tables
   * - E4
     - The drawn inuwel_ro_p lost a quarter of its speed to wire.
     - medium
     - Deferred to the sensor's redraw, as recorded under D1.
     - sensor_ring_frequency, ring_selectivity
   * - E5
     - No planted circuit fault moved a figure of the model once the swapped-leg fault was aimed at level_step.
     - medium
     - The swapped-leg fault is aimed at model_agreement again: the model's fit at codes 5 and 10 misses the patched driver by 30.2 to 31.8 mV at the five corners (faults check of the CI run on 2ce2069).
     - the fault entry of tests/faults/swapped_leg.patch (fails model_agreement)
   * - F1
     - A bit line that is grounded, released and coupled below ground through a minimum MIM capacitor (2.1 fF) is recharged by the written cell's pull-up (about 26 uA) within about 80 ps, so at ff, -40 C it went only to -41 mV and was back above ground 20 ps later.
     - high
     - The pull-downs stay on and the step is coupled into their shared source after the footer lets go, from a 64 fF boost capacitor against a 296 fF depth capacitor on the shared source (doc/notes/write_assist.rst). The credited depth is the held-equivalent depth that a transient write delivers, 121.9 to 165.9 mV over every corner, -40 and 125 C, VDD 0.95 and 1.05 V and VSM 1.14 and 1.26 V (``make assist-depth``, schematic column, doc/assist_depth_record.txt).
     - own rows column_assist_depth (every corner, -40 and 125 C), column_assist_vdd_ends (tt, both VDD ends) and column_assist_writes; ``make assist-depth``
   * - F2
     - With the driver's lowest level at VDD, the plan's k of 8.2 at a 100 mV depth was overstated, because no depth changes a read and code 0 gives a read k of 7.01 at fs, 125 C, VDD 1.05 V.
     - medium
     - The plan states a ceiling of about 6.5 to 7 for the landed cell, set by the reads. The margins testbench states k in both modes at both VDD ends.
     - own rows read_sigma_assist and write_sigma_assist (margins, every corner, -40 and 125 C)
   * - F4
     - The hot leakage that bleeds a negative line (ff, 125 C, VSMA 1.26 V) was never simulated, because the whole-circuit corners take ff at -40 C.
     - medium
     - The column testbench runs every corner at -40 and 125 C, ff at VDD 1.05 V and VSMA 1.26 V, with a one beside the written line in every other cell and the longest write (nbl 1.1 ns before the word line falls). The written cell itself dominates the bleed (10 to 33 uA against under 1 uA of leakage).
     - own rows column_assist_hold (flipped cell, at least 50 mV below ground when the word line falls), column_assist_unflipped and column_function (every unselected cell's nodes)
   * - F5
     - "Margins in sigma" allowed a re-size while the nominal rows held, while the base mode's k rows leave only about 5 mV of write trip, so a re-size that cost 20 mV passed one clause and took the write k to about 4.7.
     - low
     - One clause: a re-size holds every base-mode row, the k rows included. The cell was not re-sized (doc/notes/write_assist.rst).
     - the base mode's k rows read_sigma and write_sigma in the same runs as the assist mode's
   * - H1
     - The trim counted the rings at exactly 25 C and VDD 1.0 V. A VDD error of 10 mV at test moves the code by about 0.35, as much as the sensor's own sigma, and the datasheet stated no tolerance.
     - low
     - The calibration's Monte Carlo adds a uniform VDD error within 10 mV and a uniform temperature error within 5 C to each draw of the rings' mismatch and phase, through each corner's count slopes from the ring fit record, and searches each mode's map over those codes. The calibration record gives each corner's codes with and without the tolerance, and the datasheet's trim procedure states it.
     - ``make calibrate`` (doc/calibration_record.txt), margins testbench (its codes include the tolerance), tests/trim.test (shift and slopes)
   * - N1
     - A cell that has not yet flipped drives its pull-up current (about 33 uA at VSMA 1.26 V, -40 C) into the boosted node, and with 30 fF and 150 fF the depth fell by about 80 mV in 0.4 ns. The review's own cell did not write at code 0 with VSMA 1.26 V in either mode.
     - high
     - The capacitors were sized for that charge (64 fF and 296 fF, about 1.8 times the total), and the assist mode's write k is also judged at VSM 1.26 V, with the depth recorded there. On the project's cell the held-equivalent depth at VSM 1.26 V is 135.9 to 165.9 mV (``make assist-depth``).
     - ``make assist-depth`` at both VSM ends; margins testbench and ``make calibrate`` (assist write k at VSM 1.26 V)
   * - N2
     - With nbl already high when we rises, the footer let go before the line reached ground, and the precharge could charge the floating source: the write failed at eight corner cases where the base mode wrote.
     - high
     - The boost is enabled by a NOR of we's inverse and a copy of we delayed by three long-channel inverters, so the footer holds until about 0.37 ns after we rises (ff, -40 C), and with nbl already high the plate falls 0.24 ns after a 20 fF line is below 50 mV (hand run of the write driver alone). A write with nbl high before we rises lands wherever the base mode writes.
     - own row column_assist_writes (the early-nbl write at the base mode's lowest level, every corner, -40 and 125 C)
   * - N3
     - Adding a depth to the bit-line trip would change the specification's write-margin row.
     - high
     - The specification's rows (write_margin, write_sigma) stay on the bare trip of the base mode's codes. The assist mode's credited figures are rows of the project's own, named as such, and the margins testbench prints the bare trip of the assist mode's setting point beside them (``assist_write_trip_bare_mv``).
     - own rows write_sigma_assist and read_sigma_assist; the specification's rows unchanged
   * - N4
     - The plan's held-equivalent depth came from 4 of 40 supply and corner cases, at one end of the window and one VSMA.
     - medium
     - ``make assist-depth`` runs all 40 cases (five corners, -40 and 125 C, both VDD ends, both VSM ends) at the short end of the window, which the hand runs showed is the shallower end. The record gives VSM beside each depth.
     - ``make assist-depth`` (doc/assist_depth_record.txt); own rows column_assist_depth and column_assist_vdd_ends
   * - N5
     - The longest-write row was planned only at ff, 125 C, VDD 1.05 V, and a cell that never flips can take a released line above ground.
     - medium
     - The longest write runs at every corner, -40 and 125 C, with a flipped cell at VSMA and with an unflipped cell 20 mV below the assist's lowest level, judged apart. The unflipped cell kept the line 27.1 mV below ground at worst (ff, -40 C, VDD 0.95 V, VSM 1.26 V, ``make assist-depth``).
     - own rows column_assist_hold (flipped, at least 50 mV) and column_assist_unflipped (below ground)
   * - N6
     - The footer turned off up to 0.22 ns before the plate fell, so the shared source floated while the cell drove current into it.
     - medium
     - The footer's gate and the plate are both inverted from one boost node, by a small and a large inverter, so the footer lets go as the plate starts to fall. The boost still takes about 0.3 ns from nbl to the plate at ss, -40 C, VDD 0.95 V, where a window from 0.6 ns gave 82 mV, so the window begins at 0.7 ns (121.9 mV).
     - own row column_assist_depth at the window's short end
   * - N7
     - The whole-circuit testbench timed nbl from sel, so the time from nbl's rise to the word line's fall that the cell sees included the driver's deselect delay.
     - medium
     - The whole-circuit testbench measures, in each assisted write, nbl's rise to the word line's half point on its fall, the word line below 50 mV to nbl's fall, and nbl's fall to we's fall, and counts an error outside 0.7 to 1.1 ns, at or before the word line's fall or within 0.1 ns of we.
     - function_typical and function_corners (system errors); ``inuwel::boost_timing`` in tests/signals.test
   * - N8
     - The end-of-write kick reached +72 to +76 mV, and the NAND's 0.6 um pull-up turned the footer on slowly.
     - low
     - The NAND's pMOS are 1 um and the footer's own inverter turns it on with the plate's rise. The kick lands after the word line is below 50 mV, which the whole-circuit testbench checks, and the precharge then restores the line.
     - function_corners (boost window and the data of every cell)
   * - N9
     - A precharge pMOS with a VDD-level gate leaks up to 1.77 uA into a negative line.
     - low
     - None needed. The precharge's gate comes from pre_n through its level shifter and swings to VSMA. The note and the datasheet say so.
     - column_assist_hold and column_assist_unflipped include the precharge's leakage
   * - N10
     - A -300 mV row on the shared source could not fail on the planned circuit.
     - low
     - The row holds the shared source above -250 mV, where the off devices' leakage into it is still under a microampere. A depth capacitor that was left out would take the source to about -0.8 V.
     - own row column_assist_source
   * - J1
     - Datasheet allowed pre_n 0.5 ns after sel, wl below 100 mV in either rail order, and a wake peak from a partly charged rail.
     - medium
     - 1 ns; VSM up before VDD; peak withdrawn.
     - precharge_clear, powerup_wl; none for the wake

Run times (R1)
--------------

These are the wall times of the single-threaded ngspice runs inside ``signoff run signoff/inuwel.toml`` on 8 cores, taken from the run folders' file times in a ``.ci/run``, with the driver extracted and the rings loaded by the counter's clock pins. Each run had a core of its own, so the wall time stands for its CPU time, except that eight runs shared the 8 cores with Icarus and the flow. Run A and the power run now take more than one and a half times the plan's estimate. Run A grew when the kit cells that load each ring and buffer the counter's outputs were added and the driver was extracted, and again when the counter began to wake the rings after reset, which added 56 ns to run A (411 ns) and 55 ns to the power run (145 ns). Those causes were not timed apart. Run A keeps its ``minutes = 25`` and the power run now has ``minutes = 30``, so the power run uses 79% of its limit.

.. list-table::
   :header-rows: 1

   * - Run
     - Estimate in the plan
     - First cut, schematic
     - Extracted driver
     - With the power-down
   * - system, run A at tt (counter in Icarus)
     - about 6 min
     - 450 s
     - 780 s
     - 945 s
   * - system, run B at tt (write and read, 43 ns)
     - about 4 min
     - 37 s
     - 51 s
     - 72 s
   * - system, run A at ff
     - about 6 min
     - 554 s
     - 916 s
     - 1122 s
   * - system, run B at ff
     - about 4 min
     - 41 s
     - 62 s
     - 55 s
   * - power at tt (counter as 172 kit cells)
     - about 13 min
     - 680 s
     - 802 s
     - 1418 s
   * - powerdown at tt, ss and ff (sensor, counter in Icarus, 500 ns)
     -
     -
     -
     - 381, 272 and 495 s
   * - model at tt, 16 codes of the driver
     - under 1 min
     -
     -
     - 21 s
   * - flow (counter through the OpenROAD flow, 2 threads)
     -
     -
     -
     - 126 s

``.ci/run`` on a clean clone with ../shared beside it and an empty HOME (package install, build, layout, tests, the own rule check, ``signoff run`` on both configurations with all four planted faults, and ``make plots``, on 8 cores) took 30 min 48 s of wall time and 175 min 12 s of user CPU time, against the 30 minutes that CI aims at. The run before the model, the logic and the power-down landed took 20 min 51 s and 113 min 50 s.

Run times with the sigma rows (Q3, B5)
--------------------------------------

The hand runs are ``signoff sim`` of one testbench at one corner under ``/usr/bin/time`` (user CPU seconds of the whole run), made while other runs shared the machine. The CI column gives the wall time of each run inside ``signoff run signoff/inuwel.toml`` in a ``.ci/run`` of fed706e on a clean clone, with a core a run, taken from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Run
     - Before, hand run of ec4b476
     - After, hand run
     - CI run of fed706e
   * - power at tt
     - 1161 s
     - 732 s
     - 697 s
   * - system at tt (runs A and B)
     - 792 s
     - 520 s
     - 458 s
   * - system at ff
     - 937 s
     - 472 s
     - 488 s
   * - system at ss, sf and fs
     -
     - 442 s and 481 s (ss, sf)
     - 445, 476 and 458 s
   * - sigma, each corner and temperature (200 draws at 4 to 8 levels)
     -
     -
     - 181 to 252 s
   * - powerdown at tt, ss and ff
     -
     -
     - 307, 232 and 414 s
   * - the calibration bench, each corner and temperature (``make calibrate``, outside CI)
     -
     - 464 s at tt, -40 C
     -

That ``.ci/run`` (package install, build, layout, tests, the own rule check, ``signoff run`` on both configurations with all four planted faults, and ``make plots``, on 8 cores) took 22 min 0 s of wall time and 141 min 34 s of user CPU time, against 25.6 minutes before the power and system testbenches were changed and the sigma rows were added. The longest single run was the power run, at 697 s.

Run times with the resized rings
--------------------------------

The limited rings have 136 devices against 80, and inuwel_ro_n runs about 16% faster, so every testbench that runs them grew. The table gives the wall times of single-threaded runs inside ``signoff run signoff/inuwel.toml`` in the ``.ci/run`` of 400c7d3 on a clean clone, a core a run, from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (fed706e)
     - Now
   * - power, tt
     - 697 s
     - 1090 s
   * - system, slowest corner
     - 488 s
     - 762 s (ff)
   * - sigma, slowest run
     - 252 s
     - 707 s (ff, -40 C)
   * - ring_mismatch, tt, 25 draws
     -
     - 274 s
   * - selectivity, tt
     -
     - 420 s

The power run is past the 15 CPU minutes that one run may take. Its 64 ns window holds the counter as kit-cell transistors clocked by the rings, and the faster inuwel_ro_n adds edges to every ripple stage. A hand run with the step limit lifted through the whole run (ngspice's ``nostepsizelimit``) was no faster over its first 13 minutes and was stopped. The power run keeps its ``minutes = 30`` and stands over the budget until the rings are redrawn (finding M1 moves the switches and pull-downs, which also sets the ring's speed).

That ``.ci/run`` (package install, build, layout, tests, the own rule check, ``signoff run`` on both configurations with all four planted faults, and ``make plots``) took 2877 s of wall time on 8 cores, against 22.0 minutes on fed706e, so the whole of CI is past its 25-minute budget as well. The power, system and sigma runs set the length, and they stand over the budget with the power run.

Run times within the budget (Q4)
--------------------------------

The table gives the wall times of the single-threaded runs inside ``signoff run signoff/inuwel.toml`` in two ``.ci/run`` on clean clones, a core a run, from the run folders' file times. The sigma runs of 400c7d3 are in the margins runs of 559fec7.

.. list-table::
   :header-rows: 1

   * - Run
     - 400c7d3
     - 559fec7
   * - power, tt
     - 1090 s
     - 573 s
   * - system, slowest corner
     - 762 s (ff)
     - 418 s (ff)
   * - margins and sigma, slowest run
     - 190 s and 707 s (ff)
     - 296 s (ff, -40 C)
   * - margins and sigma, all 20 (now 10) runs
     - 6659 s
     - 2640 s
   * - powerdown, slowest corner
     - 643 s (ff)
     - 468 s (ss)
   * - level, all 16 runs
     - 951 s
     - 488 s
   * - model, all 5 runs
     - 761 s
     - 724 s
   * - every run of the spec group
     - 16333 s
     - 9794 s
   * - spec group, wall
     - 2316 s
     - 1365 s
   * - planted faults, wall
     - 491 s
     - 39 s

The ``.ci/run`` of 559fec7 (package install, build, layout, tests, the own rule check, ``signoff run`` on both configurations with all four planted faults, and ``make plots``) took 1476 s of wall time on 8 cores, 24 s inside the 25-minute budget, and its longest run was the power run at 573 s. Two earlier runs of the same work were over the budget or wrong. 48fec90 took 1345 s, but its powerdown runs used trtol 7 through the wake and read the switched rail at ss 1.3 ns early. 2fb42ff kept trtol 1 through the whole powerdown run and took 1626 s, with a 630 s powerdown run at ff. The runs of the own rows' benches start after every run of the locked rows, about 15 minutes into the spec group, so the ring selectivity, ring mismatch and powerdown runs (440, 414 and 468 s) close it. A change that grows any of them by half a minute takes CI past its budget again. The extracted rings of a drawn sensor will do so, because Magic gives every finger a device of its own (452 devices against the schematic's 143 in a first drawing).

Run times with the drawn sensor (D3)
------------------------------------

The table gives the wall times of the single-threaded runs inside the ``signoff run`` of every configuration in two ``.ci/run`` on clean clones, from the run folders' file times: 559fec7 with the schematic sensor, and 8cafdbb with the sensor extracted in every ring run. In 8cafdbb the ring mismatch and selectivity runs belong to signoff/inuwel_sensor.toml, which ``make test`` runs beside signoff/inuwel.toml, so for their first 10 minutes ten or eleven runs shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - 559fec7
     - 8cafdbb
   * - system, slowest corner
     - 418 s (ff)
     - 616 s (ff: 465 s wake and measurement, 149 s write and read)
   * - system, all 5 runs
     - 2038 s
     - 2766 s
   * - power, tt
     - 573 s
     - 585 s
   * - margins, all 10 runs
     - 2640 s
     - 2389 s
   * - powerdown, all 3 runs
     - 1321 s
     - 324 s (ends after the wake)
   * - model, all 5 runs
     - 724 s
     - 377 s
   * - startup, all 5 runs
     - 254 s
     - 359 s
   * - ring_mismatch, tt, 25 draws
     - 414 s
     - 618 s
   * - selectivity, tt
     - 440 s
     - 307 s
   * - every run of the spec groups
     - 9794 s
     - 9331 s
   * - spec group of signoff/inuwel.toml, wall
     - 1365 s
     - 1065 s

The ``.ci/run`` of 8cafdbb (package install, build, layout, tests, the own rule check on both drawn blocks, ``signoff run`` on the three configurations with all five planted faults, and ``make plots``) took 1177 s of wall time on 8 cores, 5.4 minutes inside the 25-minute budget. Its longest run was the system run at ff (616 s). Two earlier runs of this work did not pass: e73fd79 took 1422 s, but its ring rows named cells without a layout in the sensor's configuration and its 25 ring draws ran into the 15-minute limit at 901 s, and the run of 23eafea was stopped part-way, because its ring rows started after every run of the locked rows and would have closed it late (doc/notes/sensor.rst, "Runs on the drawn sensor").

Run times with the column testbench
-----------------------------------

The ``.ci/run`` of 2ce2069 on a clean clone with an empty HOME (package install, build, layout, tests, the own rule check on both drawn blocks, ``signoff run`` on the three configurations with all six planted faults, and ``make plots``) took 887 s of wall time on 8 cores, and the same of b76c499, with the deselect testbench and the redrawn driver, 919 s. The table gives the wall times of their single-threaded runs, from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Run
     - 2ce2069
     - b76c499
   * - system, slowest corner
     - 365 s (ff)
     - 370 s (ff)
   * - power, tt
     - 374 s
     - 378 s
   * - margins, slowest run
     - 195 s (tt, -40 C)
     - 182 s (fs, -40 C)
   * - column, each of 10 runs
     - 29 to 32 s
     - 27 to 30 s
   * - model, each of 5 runs
     - 48 to 61 s
     - 45 to 50 s
   * - deselect, each of 10 runs
     -
     - 14 to 17 s
   * - faults of signoff/inuwel.toml, wall
     - 141 s
     - 150 s
   * - spec group of signoff/inuwel.toml, wall
     - 711 s
     - 728 s

The system runs are shorter than in the run of 8cafdbb (616 s at ff), although run B now holds the row cells' column loads and the write driver's holds. The two runs were not made under the same load, and the difference was not traced further. A hand run of the margins testbench at tt on one core took 237 s of CPU before the plain word line was added and 278 s after.

Run times with the write assist
-------------------------------

The ``.ci/run`` of 6dae3fd on a clean clone with an empty HOME (package install, build, layout, tests, the own rule check on both drawn blocks, ``signoff run`` on the three configurations with all seven planted faults, and ``make plots``) took 1107 s of wall time on 8 cores, 6.5 minutes inside the 25-minute budget. The system testbench now writes and reads in both modes, the column testbench bisects in both modes with the assist's extra writes, and the margins testbench draws the assist mode's codes at both VSM ends. An earlier run of this work (0ef0338, 1126 s) did not pass: the power testbench's transient stopped with 'timestep too small' at 41.8 ns on the counter's clock, which hand runs of its deck traced to the 55 mOhm contact resistor inside the kit's cap_cmim wrapper (the same deck ran with the MIM model card alone), and the regenerated bl hold fault had lost its header.

.. list-table::
   :header-rows: 1

   * - Run
     - b76c499
     - 6dae3fd
   * - system, slowest corner
     - 370 s (ff)
     - 398 s (ff)
   * - power, tt
     - 378 s
     - 308 s
   * - margins, slowest run
     - 182 s (fs, -40 C)
     - 240 s (sf, -40 C)
   * - column, each run
     - 27 to 30 s (10 runs)
     - 74 to 77 s (12 runs)
   * - model, each of 5 runs
     - 45 to 50 s
     - 38 to 47 s
   * - deselect, each of 10 runs
     - 14 to 17 s
     - 13 to 18 s
   * - faults of signoff/inuwel.toml, wall
     - 150 s
     - 198 s
   * - spec group of signoff/inuwel.toml, wall
     - 728 s
     - 872 s

