INUWEL datasheet
================

INUWEL sets the level of a selected SRAM word line between the 1.0 V logic rail (VDD) and the 1.2 V array rail (VSM) in 16 steps, on IHP SG13G2. The pull-up is a ratio of fifteen equal pMOS units, each sourced from VDD or from VSM, so the level follows process and temperature only to second order. A process sensor of two ring oscillators is counted at test, you map the two counts to a 4-bit fuse code with ``inuwel::fuse_code``, and the fuses hold that code for the life of the part.

Every figure in this datasheet names its run and its view. "CI run" is the last run of ``.ci/run`` on a clean clone (``signoff run`` of signoff/inuwel.toml, signoff/inuwel_driver.toml and signoff/inuwel_sensor.toml). "Extracted" means a drawn block (the driver, the sensor) with its Magic capacitance extraction, "schematic" the hand-written netlist with estimated wire loads, and "model" the Verilog-A model in model/inuwel.va.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.0 V (0.95 to 1.05 V)
     - logic, sensor, counter, low rail of the driver
   * - VSM
     - supply
     - 1.2 V (1.14 to 1.26 V)
     - high rail of the driver and n-well of every driver pMOS
   * - VSS
     - ground
     -
     -
   * - clk
     - in
     - VDD
     - bench clock, 125 MHz (8 ns)
   * - rst_n
     - in
     - VDD
     - asynchronous reset, active low, released on clk
   * - start
     - in
     - VDD
     - starts a measurement, sampled on clk
   * - shift
     - in
     - VDD
     - shifts the count register by one bit a clock
   * - pd
     - in
     - VDD
     - sensor power-down request, active high
   * - sdo
     - out
     - VDD
     - serial counts, ring n first, MSB first
   * - done
     - out
     - VDD
     - counts held and ready to shift
   * - sync_n, sync_p
     - out
     - VDD
     - each ring's synchronised gate, for test observation
   * - sel
     - in
     - VDD
     - word-line select
   * - wid[3:0]
     - in
     - VDD
     - fuse code, wid[k] moves 2^k units from VDD to VSM
   * - wl
     - out
     - 0 to VSM
     - word line

The monitor (inuwel_array) has pins of its own. Its cells and precharge run from VSMA, which is kept apart from VSM so that the cells' read current is not counted in the controller's.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VSMA
     - supply
     - VSM voltage
     - cells, precharge, bit-line holds and the level shifters of the monitor
   * - wl
     - in
     - 0 to VSM
     - word line of the critical row, from the driver
   * - pre_n
     - in
     - VDD
     - precharge and equalise the critical column's bit lines, active low
   * - we
     - in
     - VDD
     - write enable of the critical column
   * - din
     - in
     - VDD
     - write data (din high writes a 1 into the shared cell: blb is pulled low and bl is held at VSMA)
   * - nbl
     - in
     - VDD
     - negative bit-line write assist, raised late in each write of the assist mode and tied low in the base mode (see "Write assist")
   * - bl, blb
     - inout
     - -0.2 V to VSMA
     - bit lines of the critical column, for observation

Operation
---------

**Select.** With sel low, wl is held at VSS. When sel rises, the pull-down lets go and the 15 enabled units pull wl to its level. Code 0 gives VDD, code 15 gives VSM, and the steps between are 12 to 15 mV at nominal supplies. The select time runs from sel's half point until wl stays within 5 mV of its level, and the deselect time from sel's half point on its fall until wl is below 50 mV. When sel falls, the VDD inverter of sel turns the pull-down on and, through the select buffer, turns the units off, so the deselect does not wait for the sel level shifter's slow edge. The table gives both times into the 16-cell monitor row, whose bit lines carry a column's load, at the code that each corner's part is trimmed to, with wl's level when pre_n falls 1 ns after sel and the charge that VSM delivers in the 2 ns after each of sel's edges above the draw at their end (system testbench, CI run, extracted driver and sensor, schematic monitor). The row deselect_time holds the deselect to 0.7 ns and precharge_clear holds wl below 50 mV when pre_n falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - Select
     - Deselect
     - wl when pre_n falls
     - VSM charge, select
     - VSM charge, deselect
   * - tt, 25 C, VDD 1.0 V, VSM 1.2 V
     - 11
     - 1.29 ns
     - 0.368 ns
     - 0.0 mV
     - 246.9 fC
     - 216.4 fC
   * - ss, -40 C, VDD 0.95 V, VSM 1.14 V
     - 13
     - 1.66 ns
     - 0.587 ns
     - 0.3 mV
     - 253.3 fC
     - 241.9 fC
   * - ff, -40 C, VDD 1.05 V, VSM 1.26 V
     - 10
     - 0.94 ns
     - 0.261 ns
     - 0.0 mV
     - 253.2 fC
     - 226.1 fC
   * - sf, 25 C, VDD 1.0 V, VSM 1.2 V
     - 15
     - 1.25 ns
     - 0.378 ns
     - 0.0 mV
     - 306.5 fC
     - 217.8 fC
   * - fs, 25 C, VDD 1.0 V, VSM 1.2 V
     - 7
     - 1.36 ns
     - 0.361 ns
     - 0.0 mV
     - 193.7 fC
     - 202.3 fC

The table gives the base mode's codes. At the assist mode's codes (1 to 6 in the CI run) the select takes 1.03 to 1.90 ns (worst ss, code 4) and the deselect 0.259 to 0.571 ns, with wl at most 0.6 mV when pre_n falls (system testbench, CI run).

At the ends of the code range, codes 15 and 0, the deselect takes at most 0.589 ns (ss, -40 C, code 15) over every corner at -40 and 125 C, and the select at most 2.23 ns (ss, 125 C, code 0), where the last 5 mV come through the VDD twins alone (deselect testbench, CI run, extracted driver). At the crossings of the supply ranges the deselect takes at most 0.589 ns, at ss, -40 C, VDD 0.95 V and VSM 1.14 V (deselect testbench on ac4b410, doc/crossings.rst).

Longer rows take longer to select, as the table below gives for the far end of a row with 0.5 fF of wire a cell (``make settling`` on ac4b410, doc/settling_record.txt, ss, -40 C, VDD 0.95 V, VSM 1.14 V, extracted driver).

.. list-table::
   :header-rows: 1

   * - Cells in the row
     - Settling to 5 mV, code 8
     - Settling to 5 mV, code 15
   * - 64
     - 2.04 ns
     - 1.91 ns
   * - 128
     - 2.71 ns
     - 2.49 ns
   * - 256
     - 4.09 ns
     - 3.68 ns

**Measurement.** Raise start for one clock. The counter raises the rings' enable, waits 4 clocks, opens a gate of exactly 16 clocks (128 ns), waits 4 more clocks, copies both counts into the shift register and raises done, 24 clocks after start. Each count is the number of ring rising edges that arrive while that ring's synchronised gate (sync_n, sync_p) is high, and a count that wrapped reads 255. Then hold shift high for 16 clocks and sample sdo before each rising clk edge. A start during a measurement is ignored, and shift before done shifts out zeros.

.. image:: ring_counts.png

Trim
----

Trim each part once at test, at 25 C with VDD 1.0 V and VSM 1.2 V:

1. Hold rst_n low over at least one rising clk edge, then release it with pd low. The counter wakes the rings first and takes a start from the 10th rising clk edge after rst_n rises.
2. Raise start, wait for done, and shift the 16 bits out.
3. Call ``inuwel::fuse_code -mode base n_count p_count`` (package ``inuwel`` in tcl/) for a macro without the write assist, or ``inuwel::fuse_code -mode assist n_count p_count`` for one that writes with the negative bit line, and blow its result into wid[3:0]. Without ``-mode`` the base mode's map is used.

The procedure raises an error for a missing or non-integer count, a count of 0 or 255, a count outside the calibrated range and an n/p ratio outside its calibrated range, so that a defective part is never trimmed. Its coefficients come from ``make calibrate`` (doc/calibration_record.txt), which searches the map for the largest worst margin in sigma of the cell's mismatch over the codes that a part of each corner can be fused at, with the rings' phase at the gate and their own local mismatch counted (see "Margins in sigma"). The code then holds over temperature and supply.

Hold VDD at the sensor's pins within 10 mV of 1.0 V and the part within 5 C of 25 C during the count. The calibration counts these bounds as uniform errors of the test conditions, on top of the rings' own mismatch and phase, through each corner's count slopes (about 1.5 for ro_n and 1.0 for ro_p per 10 mV of VDD at tt, and under 0.2 per 5 C, from the rings testbench of ``make ring-fit``, doc/ring_fit_record.txt). doc/calibration_record.txt gives each corner's codes with and without that tolerance. A wider tolerance widens the codes that a part can be fused at, and the stated margins no longer hold.

Rail order
----------

Every driver pMOS has its n-well on VSM, so VSM must rise before VDD and fall after it, and VDD must never exceed VSM by more than 0.3 V. While VDD is below about 0.5 V, a detector on VSM deselects the row and holds wl low. With sel low, wl stays below 100 mV when VSM reaches its level before VDD starts to rise, and with VDD off (figure in the table below), as long as VSM takes at least 1 us to rise from 0 V to its level. If VDD rises while VSM is below its level (both together, VSM only partly up, or VDD first), wl rises above 100 mV. Just above the detector's trip the detector has let go and the VDD-side pull-down does not conduct yet, so nothing holds wl, and it follows VSM through the units' junctions and overlaps, or VDD through the VDD twins.

That ramp is the fastest that the power-up testbench runs. With VDD off, the units' n-well junctions lift wl with VSM until the detector's hold conducts near VSM 0.4 V, so a faster ramp lifts wl further. The table gives the highest wl while VSM and VSMA rise alone (``make ramps`` on ac4b410, doc/powerup_ramp_record.txt, extracted driver). A wider or shorter hold does not help, because nothing conducts before VSM reaches about 0.4 V (doc/notes/driver.rst).

.. list-table::
   :header-rows: 1

   * - VSM ramp from 0 V to its level
     - ss, -40 C, VSM 1.14 V
     - sf, 125 C, VSM 1.2 V
   * - 10 ns
     - 146.7 mV
     - 191.2 mV
   * - 100 ns
     - 104.3 mV
     - 86.3 mV
   * - 1 us (allowed)
     - 82.3 mV
     - 48.2 mV

Sensor power-down
-----------------

Raise pd to power the rings down. The counter clamps both ring outputs low and, one clock later, turns off the header in the rings' supply. A measurement that runs is ended first in the order of a normal end, and its counts are dropped (done stays low). In power-down start is ignored, and shift still shifts the register.

Lower pd to wake the rings. The header turns on, the counter waits 4 clocks for the switched rail and then releases the clamps. With pd changed just after a clk edge, the counter takes a start on the 8th rising clk edge after pd falls, and a start before that is ignored. Reset also leaves the sensor powered down, and its synchroniser adds 2 clocks, so after reset the first start is taken on the 10th rising clk edge after rst_n rises. The counts of a measurement started at once are valid.

Monitor write and read
----------------------

With we high, the write driver pulls one bit line of the critical column to ground through a stacked pair of nMOS devices and holds the other at VSMA through a 4 um pMOS, whose gate is shifted to VSMA from the data and we. The held line keeps the written cell's zero side from reading it down, so a weak cell is written in the word line's pulse rather than left half-flipped. With we low both holds are off and the read path is the precharge and the cell alone.

Drive the column in this order (the figures below were simulated with these times):

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - raise pre_n, and set din and we for a write
     - at least 1 ns before sel rises
   * - keep sel high in a write (the write time)
     - at least 2 ns
   * - lower we after sel falls
     - 0.3 ns or more
   * - lower pre_n after sel falls
     - 1 ns or more (at 0.5 ns the word line is still high at ss, -40 C), and we low for at least 1 ns before the next read's sel rises, because the hold's gate takes about 0.5 ns to return to VSMA

pre_n may rise together with we, as it does in the whole-circuit testbench. The precharge's equaliser is then still on for about 0.1 ns while the low line starts to fall, and it pulls the high line down by up to about 110 mV (ff) before the hold takes it back to VSMA. The word line is still low then, so no cell sees the dip, and the high-line figures below are taken while the word line is above half of its level.

A read is judged by the bit-line split 0.3 ns after the word line crosses half of its level, which a sense amplifier with an offset below 50 mV would read correctly at 100 mV.

Write assist
------------

The monitor's write driver has a second mode, the negative bit-line write assist. In the assist mode the written bit line is pulled below ground for the last part of the write, so a cell whose write trip lies below ground is still written, while the word line keeps the fused code and the other cells of the row see an ordinary read. The trim then moves the code down for the reads (``inuwel::fuse_code -mode assist``). A macro either uses the assist in every write or never does, and is trimmed with that mode's map. Tie nbl low for the base mode, in which the driver writes as described above.

Both pull-downs share one source, held to ground by a footer. When nbl rises during a write, the footer lets go and a plate falls from VDD, which couples a 64 fF MIM capacitor's step into the shared source against a 296 fF MIM capacitor to ground. The pull-down of the written line stays on, so the line follows the source below ground, and the written cell's current is drawn from the capacitors, not from a floating line. The design (doc/notes/write_assist.rst) was reviewed before it was built (findings F1 to F5 and N1 to N10 in doc/design_review.rst).

Drive nbl in this order:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time
   * - nbl rises
     - 0.7 to 1.1 ns before the word line falls through half its level, with the word line at its level (in the whole-circuit testbench, 0.45 ns before sel falls)
   * - nbl falls
     - after the word line is below 50 mV, and at least 0.1 ns before we falls
   * - we, din, pre_n
     - as in the base mode; hold we low while the supplies ramp

nbl is ignored while we is low and for about 0.37 ns after we rises (ff, -40 C), so a write with nbl already high still lands where the base mode writes. The depth lasts about a nanosecond, because the written cell drives its current into the line, so nbl must not rise earlier than the window allows.

The stated depth is 100 mV, credited as the held-equivalent depth: the difference of the half cell's DC write trips at the lowest word-line levels at which a 2 ns write of the shared cell lands in each mode, with nbl at the short end of its window. The table gives it over the corners, -40 and 125 C, and both ends of VDD and VSM (``make assist-depth``, doc/assist_depth_record.txt, schematic column).

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Most
   * - held-equivalent depth, VDD 0.95 V
     - 121.9 mV (ss, -40 C, VSM 1.14 V)
     - 151.9 mV (sf, -40 C, VSM 1.26 V)
   * - held-equivalent depth, VDD 1.05 V
     - 153.9 mV (fs, 125 C, VSM 1.14 V)
     - 165.9 mV (tt, -40 C, VSM 1.26 V)
   * - shared source's lowest level below ground
     - 155.0 mV
     - 181.6 mV (ss, -40 C, VDD 1.05 V, VSM 1.14 V)
   * - written line below ground when the word line falls, longest write (nbl 1.1 ns before), flipped cell
     - 68.5 mV (ff, -40 C, VDD 0.95 V, VSM 1.26 V)
     - 112.8 mV
   * - the same for a cell that does not flip
     - 27.1 mV (ff, VDD 0.95 V, VSM 1.26 V)
     - 122.8 mV

The column testbench of the CI run gives the same figures at each corner's own supplies (held-equivalent depth 121.9 to 161.9 mV, at tt, -40 C 147.8 mV at VDD 0.95 V and 161.9 mV at 1.05 V, schematic column).

With the rings' phase, 3 sigma of their mismatch and the test tolerance counted, the assist mode's map gives a worst lower bound of k of 6.13 for the read (fs, 125 C) and 6.69 for the write (ss, -40 C, VSM 1.26 V), against 5.16 and 5.24 in the base mode, and 5.85 and 6.06 with the assist mode's best fixed code (4). "Margins in sigma" gives the table.

In the assist mode the read k is that of the base mode at the same code, and the write k adds the held-equivalent depth of its corner, temperature and supplies to both sides' trips over the same draws of the cell. The assist mode's low codes keep the word line near VDD while a higher VSM strengthens the cell's pull-up, so its write k is taken at VSM 1.14 and 1.26 V. Without the depth, the trip at the assist mode's codes is below the specification's 150 mV at the cold corners (141.3 mV at tt, -40 C, VDD 0.95 V, VSM 1.26 V). The specification's margin rows are judged in the base mode, and a macro that uses the assist relies on the negative bit line for its writes.

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the specification (tt, ss at -40 C and 0.95 V, ff at -40 C and 1.05 V, sf, fs) and each row's own temperatures and supplies. Typical is tt, 25 C, VDD 1.0 V, VSM 1.2 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Conditions
     - Run and view
   * - Word-line level span, code 15 less code 0
     -
     - 200.0 mV
     -
     - tt, nominal supplies
     - level, CI run, extracted
   * - Span over both supply ranges
     - 90 mV
     -
     - 310 mV
     - every corner, -40 to 125 C, VDD 0.95 to 1.05 V, VSM 1.14 to 1.26 V
     - make model-curves, model fitted to the extracted driver
   * - Largest step between codes
     -
     - 15.3 mV
     -
     - tt, nominal supplies
     - level, CI run, extracted
   * - Smallest step between codes
     -
     - 11.7 mV
     -
     - tt, nominal supplies
     - level, CI run, extracted
   * - Level against typical, every code
     -
     - 0 mV
     - 1.10 mV
     - nominal supplies, -40 to 125 C (worst ff, 125 C)
     - level, CI run, extracted
   * - Level sigma under mismatch, code 8
     -
     - 0.29 mV
     -
     - tt, 30 samples
     - mismatch, CI run, extracted
   * - Current from VSM into VDD, worst code
     - 43.9 uA
     - 44.7 uA
     - 86.3 uA
     - ff, -40 and 125 C, VDD 0.95 and 1.05 V, VSM 1.26 V (typical: tt, code 8)
     - crowbar and power, CI run, extracted
   * - Select time, sel's half point to wl within 5 mV of its level, 16-cell row
     - 0.93 ns
     - 1.29 ns
     - 1.90 ns
     - trimmed code of either mode (worst ss, the assist mode's code 4; 1.66 ns at the base mode's code 13)
     - system, CI run, extracted
   * - Select time at codes 15 and 0
     - 1.09 ns
     -
     - 2.23 ns
     - every corner at -40 and 125 C (worst ss, 125 C, code 0)
     - deselect, CI run, extracted
   * - Deselect time, sel's half point to wl below 50 mV, 16-cell row
     - 0.261 ns
     - 0.368 ns
     - 0.587 ns
     - trimmed code (worst ss)
     - system, CI run, extracted
   * - Deselect time at codes 15 and 0
     - 0.263 ns
     -
     - 0.589 ns
     - every corner at -40 and 125 C (worst ss, -40 C, code 15)
     - deselect, CI run, extracted
   * - wl when pre_n falls, 1 ns after sel
     -
     - 0.0 mV
     - 0.6 mV
     - trimmed code of either mode (worst ss)
     - system, CI run, extracted
   * - Charge from VSM in the 2 ns after sel rises, above the draw at its end
     - 193.7 fC
     - 246.9 fC
     - 306.5 fC
     - trimmed code (highest sf, code 15)
     - system, CI run, extracted
   * - Charge from VSM in the 2 ns after sel falls
     - 202.3 fC
     - 216.4 fC
     - 241.9 fC
     - trimmed code (highest ss)
     - system, CI run, extracted
   * - wl dip below ground at select
     - 145.8 mV
     - 159.6 mV
     - 175.2 mV
     - trimmed code of either mode (worst ff)
     - system, CI run, extracted
   * - Read split 0.3 ns after wl crosses half its level, shared cell
     - 582.3 mV
     - 876.8 mV
     - 1222.4 mV
     - trimmed code, 16-cell column (worst ss)
     - system, CI run, extracted driver and sensor, schematic monitor
   * - The same at the assist mode's code
     - 332.5 mV
     - 615.5 mV
     - 1072.7 mV
     - assist map's code (worst ss, code 4)
     - system, CI run, extracted driver and sensor, schematic monitor
   * - Read split's time to 50 mV from wl's half level
     -
     - 0.073 ns
     - 0.128 ns
     - either mode's code (worst ss, the assist mode's code 4)
     - system, CI run, extracted driver and sensor, schematic monitor
   * - Read split 0.3 ns after wl's half level, wl at VDD (code 0)
     - 504.5 mV
     -
     - 1222.2 mV
     - every corner at -40 and 125 C, wl through the driver's output resistance of 832 to 1568 Ohm (worst ss, -40 C)
     - column, CI run, schematic column
   * - High bit line's drop below VSMA while wl is up in a write
     - 12.9 mV
     - 15.5 mV
     - 16.3 mV
     - trimmed code of either mode (worst ff)
     - system, CI run, extracted driver, schematic monitor
   * - High bit line's drop below VSMA, wl at VSMA
     - 18.7 mV
     -
     - 26.1 mV
     - every corner at -40 and 125 C (worst fs, 125 C)
     - column, CI run, schematic column
   * - Lowest wl at which a 2 ns write lands, base mode
     - 771.1 mV
     -
     - 950.4 mV
     - every corner at -40 and 125 C (highest sf, -40 C)
     - column, CI run, schematic column
   * - DC write trip of that weakest written cell
     - 37.4 mV
     -
     - 57.7 mV
     - same (worst ff, 125 C), so every cell with a trip of 150 mV is written
     - column, CI run, schematic column and half cell
   * - wl with sel low through power-up
     - 30.6 mV
     -
     - 81.1 mV
     - VSM up before VDD, and VDD off, rails ramping in 1 us, -40 and 125 C (worst ss, -40 C)
     - powerup, CI run, extracted
   * - Read SNM, trimmed code, VSM 1.14 V
     - 195.8 mV
     -
     - 277.6 mV
     - -40 and 125 C, VDD 0.95 and 1.05 V (worst fs, 125 C)
     - margins, CI run, extracted driver and sensor, schematic cells
   * - Write trip, trimmed code, VSM 1.14 V
     - 260.9 mV
     -
     - 354.7 mV
     - same (worst ff, -40 C)
     - margins, CI run, extracted driver and sensor, schematic cells
   * - Sensor, counter and driver current during a measurement
     -
     - 305.8 uA
     -
     - tt, wl selected at code 8 (rings 109.5, counter 106.8, driver 89.5 uA)
     - power, CI run, extracted driver and sensor, counter as kit cells
   * - Ring frequency
     -
     - 391.2 and 266.5 MHz
     -
     - tt, during a measurement (ro_n and ro_p)
     - power, CI run, extracted sensor
   * - Ring count over the 128 ns gate
     - 19.2
     - 50.2 and 34.2
     - 74.8
     - every corner, -40 to 125 C, VDD 0.95 to 1.05 V
     - make ring-fit, extracted sensor
   * - Ring start-up after osc_en
     - 2.10 ns
     - 4.91 ns
     - 9.24 ns
     - osc_en 1 ns after VDD, so the switched rail is still rising (worst ss)
     - startup, CI run, extracted sensor
   * - Sensor current in power-down
     -
     -
     - 153.5 nA
     - ff, 125 C, VDD 1.05 V, after 1.5 us in power-down
     - leakage, CI run, extracted sensor
   * - Peak sensor current at wake
     -
     -
     - not stated
     - the peak at wake from a discharged rail is not stated (the runs at tt and ff started with the rail partly charged)
     - powerdown, CI run, extracted sensor
   * - Switched rail within 1% of VDD after ro_off falls
     -
     -
     - 7.97 ns
     - ss, rail discharged; the runs at tt and ff started with the rail partly charged
     - powerdown, CI run, extracted sensor
   * - pd falling to done of the first measurement
     -
     - 255.6 ns
     -
     - start on the 8th clock (32 clocks in all)
     - system (run A), CI run, extracted sensor, counter RTL
   * - Counter setup and hold slack, 5% derate
     - 0.41 ns setup, 0.12 ns hold
     -
     -
     - worst of the slow and fast Liberty corners, clk 8 ns, ring clocks 1.54 and 2.07 ns (the drawn rings' fastest less 10%), 0 routing violations
     - flow, CI run, routed counter

Level before and after trim
---------------------------

The target level of a corner is the 25 C, nominal-supply level of the code at the corner's exact counts under the calibrated map. Before trim is the level at the code that typical silicon takes (11), after trim the level at the worst code that a part of the corner can be fused at, with the rings' phase and 3 sigma of their own mismatch counted, both against that target (margins testbench, CI run, extracted driver and sensor). The counts and codes come from the system testbench in the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counts shifted out
     - Fused code
     - Error before trim
     - Error after trim, worst code
   * - tt
     - 50 and 34
     - 11
     - 0.0 mV
     - 24.4 mV
   * - ss
     - 37 and 24
     - 13
     - -35.9 mV
     - -11.8 mV
   * - ff
     - 66 and 48
     - 10
     - 12.6 mV
     - -25.8 mV
   * - sf
     - 47 and 37
     - 15
     - -48.3 mV
     - -11.8 mV
   * - fs
     - 53 and 31
     - 7
     - 38.1 mV
     - -26.6 mV

The trim cuts the worst level error from 48.3 mV to 26.6 mV over every code that a part can be fused at. The calibration picks the map for the cell's margin in sigma, not for the level, so the level can sit a code or two from its target. In the nominal cell margins, the lower of the read SNM less 120 mV and the write trip less 150 mV is at least 75.8 mV with the trimmed codes, against 68.3 mV with the best fixed code (13) and 72.0 mV with the typical code (11). What the trim buys in sigma is given under "Margins in sigma".

.. image:: level_curves.png

Cell margins
------------

The read static noise margin is Seevinck's square on the monitor cell with its bit lines held by the precharge devices, at VSM 1.14 V, and the write margin is the bit-line trip voltage. Both are judged with the code that the rings give at test, at -40 and 125 C and VDD 0.95 and 1.05 V, for every code that a part of the corner can be fused at. The curves compare the trimmed codes with the best fixed code and with the code of typical silicon (margins testbench, CI run, extracted driver and sensor, schematic cells).

.. image:: margins.png

Margins in sigma
----------------

A cell fails by the local mismatch of its own six devices, so each margin is also given in units of the cell's local sigma over its limit, k = (mean - limit) / sigma. The read SNM has two lobes, and k adds the tails of both (k = -Phi^-1(Phi(-k_1) + Phi(-k_2))). The write trip adds the tails of writing a 0 into either side. Each figure below is the lower 95% bound of k, k less 1.645 standard errors (sqrt((1 + k^2 / 2) / n)), from 200 fixed-seed draws of the cell's devices under the kit's mismatch models, worst over -40 and 125 C and VDD 0.95 and 1.05 V at VSM 1.14 V, and for the assist mode's writes also at VSM 1.26 V. Each set of codes is drawn at the word-line level of its lowest nominal read SNM for the read k and of its lowest nominal write trip for the write k. k assumes normal lobes and trips. The word-line level of each code comes from the extracted driver, the codes from the extracted sensor's counts, and the cell is the schematic (margins testbench, CI run).

.. list-table::
   :header-rows: 1

   * - Codes
     - Read k, lower bound
     - Write k, lower bound
     - Worst
   * - trimmed (every code that the rings' phase and 3 sigma of their mismatch give)
     - 5.16
     - 5.24
     - read at fs, 125 C (k 5.64), write at tt, -40 C (k 5.73)
   * - best fixed code 13
     - 4.63
     - 5.01
     - read at fs, 125 C (k 5.06)
   * - typical code 11
     - 4.89
     - 3.81
     - write at sf, -40 C (k 4.18)
   * - assist mode, trimmed with its own map
     - 6.13
     - 6.69
     - read at fs, 125 C (k 6.69), write at ss, -40 C, VSM 1.26 V (k 7.30)
   * - assist mode, best fixed code 4
     - 5.85
     - 6.06
     - read at fs, 125 C (k 6.38)

The calibration searches the map for the largest worst k over the codes that a part of each corner can be fused at, so the trimmed part keeps a lower bound above 5 where the best fixed code and the code of typical silicon fall below it. The curves give the worst k of every code at each corner, from the calibration's grid of word-line levels (``make calibrate``, doc/sigma_table.txt, extracted driver levels and rings, schematic cell, 200 draws a level), with those codes marked. In the base mode the stretch figure of 6 is missed at fs and tt, because the driver's range leaves no code that serves both the cold write and the hot read there. The assist mode reaches it: its write k adds the held-equivalent depth of its corner and supplies (``make assist-depth``), its write is judged at VSM 1.14 and 1.26 V, and its own map moves the codes down for the reads. Its stretch figure of 7 is missed, because the read k does not depend on the bit line and the driver's lowest level is VDD, where code 0 gives k 7.01 at fs, 125 C, VDD 1.05 V (see "Write assist"). The curves show the assist mode's write k dashed, and its codes as open dots.

.. image:: sigma_curves.png

Model
-----

model/inuwel.va gives the word-line level as a function of code, VDD and VSM, and each ring's count over the gate as a function of nMOS and pMOS strength, temperature and VDD. Compile it with ``make model`` and load build/model/inuwel.osdi into ngspice. Its level parameters are fitted to the driver at two codes at each corner, and its ring coefficients over the five corners, three temperatures and three supplies (doc/ring_fit_record.txt). Use ``make ring-fit`` to fit them again after a change to the rings.

The table gives the fitted parameters and the model's worst level error over the 16 codes at each corner's own temperature and supplies, and each ring's count from the transistors and from the model (model testbench, CI run, extracted driver and sensor). vt0 and gamma move the curve in nearly the same way, so only their pair is meaningful.

.. list-table::
   :header-rows: 1

   * - Corner
     - vt0
     - gamma
     - beta (uA/V2)
     - Level error
     - ro_n count, rings / model
     - ro_p count, rings / model
   * - tt
     - 363.2 mV
     - 0.050
     - 78.1
     - 0.02 mV
     - 50.1 / 49.7
     - 34.2 / 34.5
   * - ss
     - 419.9 mV
     - 0.130
     - 91.0
     - 0.02 mV
     - 27.6 / 27.8
     - 19.2 / 19.1
   * - ff
     - 315.6 mV
     - -0.006
     - 95.5
     - 0.01 mV
     - 73.3 / 73.7
     - 53.7 / 53.5
   * - sf
     - 343.9 mV
     - 0.024
     - 80.8
     - 0.02 mV
     - 47.3 / 46.9
     - 37.4 / 37.7
   * - fs
     - 382.2 mV
     - 0.076
     - 76.2
     - 0.02 mV
     - 52.4 / 52.1
     - 31.2 / 31.6

``make model-curves`` fits the model at each corner and at -40, 25 and 125 C with nominal supplies and runs it over VDD 0.95 to 1.05 V and VSM 1.14 to 1.26 V (doc/model_curves_record.txt). The span follows the rail gap, from 90 mV at VDD 1.05 V and VSM 1.14 V to 310 mV at VDD 0.95 V and VSM 1.26 V. The steps scale with it, from 5.6 mV at the narrowest gap to 26.9 mV at the widest (ss, -40 C), so the 20 mV step of the specification, which is stated at nominal supplies, is exceeded at the widest gap. The model's fit left at most 0.025 mV at the two fit codes.

``make calibration-check`` maps the model's counts over a grid of nMOS and pMOS strength from -1.2 to 1.2 in steps of 0.1, at -40, 25 and 125 C, through ``inuwel::fuse_code`` (doc/calibration_check.txt). No part inside the five corners is refused at any of the three temperatures. At 25 C, 114 of the 625 grid points can be fused a code more than one away from the code of their nearest counts when each ring reads one count off, because one count of either ring moves the code by 0.668 (the drawn rings' map). The margin rows judge every code that the rings' phase and 3 sigma of their own mismatch give at the five corners.

Layout
------

The driver with its level shifters is drawn by layout/inuwel_driver.py from the kit's cells (60.6 um by 71.5 um, 120 devices as Magic extracts them). The 30 units sit in one n-well on VSM with a dummy at each end, and each leg's two twins share a centroid.

.. image:: inuwel_driver_layout.png

The process sensor is drawn by layout/inuwel_sensor.py from the kit's PCells (50.7 um by 53.9 um, 452 devices as Magic extracts them, one a finger, 64 of them dummies). Both rings lie in parallel bands, stage after stage in the same order, so that each stage's wiring is the same in both. Each limiter is four stacked actives whose fingers share one poly bar, all in one orientation, with a dummy stack at each end of its row. Both ring outputs leave the block at its left edge on Metal2. The wiring slows the rings: at tt, 25 C and 1.0 V the drawn ro_n runs at 391.9 MHz and ro_p at 266.9 MHz, against 418.5 and 349.3 MHz on the schematic (``signoff run signoff/inuwel_sensor.toml``, extracted, and ``signoff sim`` of its testbench on the schematic). The counts, the map, the model's ring fit and the counter's clock constraints all come from the drawn rings.

.. image:: inuwel_sensor_layout.png
