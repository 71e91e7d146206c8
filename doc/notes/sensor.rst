Sensor and counter notes
========================

Every figure in these notes comes from a run of the named testbench (``signoff sim`` or a hand run of the same deck) made while the block was designed, on the schematic unless the entry names the extracted driver or sensor.

The rings alternate slow and fast inverting stages behind an enable NAND. In
inuwel_ro_n every stage pulls down through a 1 um nMOS switch into a limiter,
an nMOS whose gate sits at the ring's supply, against a strong pMOS pull-up.
The limiter of a slow stage has the W/L of one 0.15/0.13 um device, built as
4 in series of 4 fingers of 0.15 um (16 times the area), and that of a fast
stage the W/L of one 0.3/0.13 um device, built the same way. inuwel_ro_p is
the mirror image with pMOS switches and limiters. inuwel_ro_n has 8 stages and
inuwel_ro_p 10, so that both count about 45 to 55 at tt. The output is taken at
the NAND through three inverters, so the ring rests with its output low.

Because the limiter's gate is held at the rail, its area can grow for matching
without loading the stage before it, which only sees the switch and the
pull-up. A limiter in series with a switch keeps its process move, so the
period still follows the nMOS (or pMOS) corner.

Results
-------

The rings before the matching resize had a single 0.15 um (slow stage) or
0.3 um (fast stage) device on each weak edge and 16 stages each. The table
below comes from runs of the startup testbench at each condition, made in a
configuration that is no longer in the repository, before the rings moved behind
the power-down header. The selectivity below it comes from hand
runs with one device type set to its skewed-corner parameters and the other
left typical.

======================== ========== ========== ========== =============
Condition                f_n (MHz)  f_p (MHz)  start (ns) current (uA)
======================== ========== ========== ========== =============
tt 25 C, 1.0 V           369        371        1.94       145
ss -40 C, 0.95 V         214        215        3.30       79
ss 125 C, 0.95 V         244        240        3.08       89
ff -40 C, 1.05 V         545        556        1.31       231
sf 25 C, 1.0 V           343        404        1.82       146
fs 25 C, 1.0 V           392        336        2.12       147
======================== ========== ========== ========== =============

The current is for both rings with their clock loads. Moving only the nMOS
from its sf to its fs values moves inuwel_ro_n by 21.7 % and inuwel_ro_p by
6.8 %. Moving only the pMOS moves inuwel_ro_p by 25.2 % and inuwel_ro_n by
8.4 %, so the selectivity is 2.6 for inuwel_ro_n and 3.7 for inuwel_ro_p.

With the counter in Icarus through d_cosim at tt, both shifted counts are 48,
equal to the ring edges that arrive while sync_n and sync_p are high.


Matching
--------

A part carries one sensor, so the rings' local mismatch moves the code of every cell on that part by the same amount. The ring mismatch testbench (benches/ring_mismatch.tcl) draws both rings under the kit's mismatch sections at the test conditions (25 C, VDD 1.0 V), behind the header and loaded by the counter's clock pins, one draw a seed in one ngspice session, and takes each ring's count from its second period after osc_en. The code sigma carries both count sigmas, each at the upper 95% bound of its estimate, through the map's weights.

The rings before the resize gave these figures (``signoff sim`` of the testbench at each corner, 100 draws, seeds 1 to 100, schematic). The code sigma uses the map that was then committed (-0.739 and 0.522 code a count).

====== ============= ========================= ============= ========================= ====================
Corner n count mean   n sigma (upper bound)     p count mean   p sigma (upper bound)     code sigma (bounds)
====== ============= ========================= ============= ========================= ====================
tt     45.90         0.726 (0.823)             46.15         0.539 (0.611)             0.687
ss     33.28         0.650 (0.737)             32.85         0.432 (0.489)             0.602
ff     61.06         0.843 (0.956)             62.93         0.653 (0.740)             0.805
sf     42.53         0.773 (0.877)             50.30         0.532 (0.603)             0.721
fs     48.58         0.742 (0.842)             41.66         0.509 (0.577)             0.691
====== ============= ========================= ============= ========================= ====================

These agree with the earlier draws of the rings on the rail alone (0.65 to 0.83 and 0.41 to 0.63) to within their spread.

The resized rings (the design above) gave these figures in ``make calibrate`` (the same testbench, 100 draws a corner as four runs of 25, seeds 1 to 100, schematic). The code sigma uses the map that this calibration searched (-0.735 and 0.598 code a count).

====== ============= ========================= ============= ========================= ====================
Corner n count mean   n sigma (upper bound)     p count mean   p sigma (upper bound)     code sigma (bounds)
====== ============= ========================= ============= ========================= ====================
tt     53.49         0.378 (0.429)             44.69         0.314 (0.356)             0.380
ss     39.44         0.305 (0.346)             31.80         0.221 (0.251)             0.295
ff     69.61         0.430 (0.487)             61.57         0.400 (0.453)             0.449
sf     50.10         0.369 (0.418)             48.85         0.350 (0.397)             0.388
fs     56.16         0.353 (0.400)             40.64         0.286 (0.324)             0.352
====== ============= ========================= ============= ========================= ====================

The resize cut the count sigmas as a fraction of the count by about 2.4 times for ro_n (from 1.4 to 2.0% down to 0.62 to 0.77%) and 1.7 times for ro_p (from 1.0 to 1.3% down to 0.65 to 0.72%), and the code sigma fell from 0.60 to 0.81 to 0.30 to 0.45. The target of 0.33 is met at ss only, and the row stands on signoff/pending with the attempts below. The remaining sigma sits in the switches and in inuwel_ro_p's strong pull-downs as much as in the limiters (review finding M1 in doc/design_review.rst).

The resized rings keep the counts and the corner moves that the trim rests on. In the calibration bench at 25 C and 1.0 V the counts are 53.4 and 44.7 (tt), 39.5 and 31.8 (ss), 69.2 and 61.5 (ff), 50.1 and 48.9 (sf) and 56.0 and 40.6 (fs), so the spread from ss to ff is 29.7 counts for both rings, against 27.7 and 30.1 before. The codes that the phase alone reaches are as many at each corner as before (3, 2, 2, 1 and 2 from tt to fs, doc/calibration_record.txt). The selectivity testbench gives 2.31 for inuwel_ro_n and 3.66 for inuwel_ro_p (2.55 and 3.95 before, ``signoff sim`` at tt). The startup testbench gives 8.80 ns at ss against the 10 ns limit (7.8 ns before), and a hand run of the power testbench at tt gave 317.4 uA in all (rings 111.6 uA), against 315.7 uA before.

Attempts
^^^^^^^^

Each attempt below was a hand run of the rings at tt (and at the skewed corners for the counts and the selectivity), with the kit's models, the header and the counter's loads, outside signoff. The mismatch figures are count sigmas from fixed-seed draws (seeds from 1), 10 ps steps, schematic.

1. Series-parallel groups in the weak edges, same W/L. Every weak device became 3 in series of 3 fingers of its own width (9 times the area). With 16 stages the counts fell to 33 and 28 at tt, because each group's gate loads the stage before it 9 times as much. With 12 stages the counts were 42.2 and 36.5, the selectivity 2.14 and 3.95, and 40 draws gave sigmas of 0.254 (0.60%) and 0.213 (0.58%). The counts' spread from ss to ff fell from 27.8 and 30.0 to 22.4 and 22.6, so the phase would reach more codes than before. Groups of 2 by 2 in the fast stages and the enable gate kept the counts at 48.5 and 43.8 but gave 0.92% and 0.72% (20 draws).
2. Larger groups on fewer stages. 4 by 4 groups in the slow stages and 3 by 3 elsewhere, 10 stages, gave counts of 46.1 and 39.8, a selectivity of 2.08, and sigmas of 0.68% and 0.61% (40 draws). Fewer stages average fewer draws, so the larger area did not pay.
3. Limited stages (the design above). The weak edge passes through a switch into a limiter whose gate sits at the rail, so the limiter's area no longer loads the stage before. With 4 by 4 limiters, a 1 um nMOS switch and 10 stages in both rings, the counts were 51.7 and 44.8 but the selectivity of inuwel_ro_n only 2.03. Smaller switches (0.6 um) raised it to 2.42 but the n sigma to 0.78% at tt and 0.90% at ff, because the switch's own mismatch then counts. 6 by 6 limiters did not lower the sigma measurably in 20 draws, so the limiter is no longer the main term. The chosen rings keep the 1 um switch and restore the selectivity with stronger pull-ups (4 and 3 um) and 8 stages in inuwel_ro_n: counts 53.5 and 44.7, selectivity 2.30 and 3.59, and 40 draws gave 0.361 and 0.257 (0.68% and 0.58%) at tt and 0.417 and 0.337 at ff.

4. Wider switches and pull-downs (review finding M1), not adopted. The switches grew to 3 um (ro_n, 3 fingers) and 5.4 um (ro_p, 9 fingers), ro_n's pull-ups to 8 and 6.5 um, ro_p's pull-downs to 6 and 4.5 um, and the limiters to 6 in series of 12 fingers (ro_n) and 5 in series of 21 (ro_p), with the group W/L raised to hold the counts (165 devices against 136). With 25 draws (seeds 1 to 25, ``signoff sim`` of the ring mismatch testbench in a development configuration) the code sigma at the bounds was 0.292 at tt (0.446 for today's rings in the same run) but 0.383 at ff. The counts stayed within 1.1% of today's at the five corners, the selectivity was 2.22 and 3.73 and the start-up 9.18 ns at ss, but the sensor's current in the startup testbench at tt doubled, from 142 to 287 uA, and each ring run took 21% longer. Between intermediate sizes the n sigma stopped falling at about 0.26 although the limiters' area grew by 60%, and two instances in place of one switch or pull-down changed nothing measurable. The kit's mismatch sections draw a width and a length offset for each instance with a fixed sigma (4 nm and 2 nm), which fingers do not average, so the next resize counts instances rather than area.

Drawn sensor
------------

layout/inuwel_sensor.py draws inuwel_sensor from the kit's PCells in 50.7 by 53.9 um (2731 um2). The two rings lie in parallel bands, stage after stage in ring order from the output buffer at the left edge, inuwel_ro_p above and inuwel_ro_n below, so that the wiring of one stage is the wiring of the same stage in the other ring. Each stage's strong device sits over or under its switch in one column, and its limiter, four in series of four fingers, is a stack of four actives whose fingers share one poly bar on the gate rail, every stack in the same orientation, with a dummy stack at each end of the row. The header, its gate buffer and the output clamps lie in a third band. Both ring outputs leave the block at its left edge on Metal2, where the counter's clock pins will sit, and every port is labelled on metal in the top cell. ``signoff run signoff/inuwel_sensor.toml`` checks DRC, LVS and the frequencies of the extracted sensor alone, and ``make rules`` runs the own LU.b and wide-metal check on it.

Magic extracts each finger as a device of its own: 452 devices, 64 of them dummies with all terminals on one net, against 143 instances in the schematic. The extracted rings cost 2.7 times the schematic's CPU time in the old ring deck (194 s against 72 s for six periods at 5 ps steps, hand runs at tt), so the ring measurements were made cheaper before the sensor went into signoff/inuwel.toml (below).

Frequencies at tt, 25 C, 1.0 V, with the counter's clock loads, from the second and third periods after an enable at 15 ns (``signoff sim signoff/inuwel_sensor.toml sensor_rings --corner tt``, with and without ``--schematic``):

=========== ================ ================ ========
Ring        schematic (MHz)  extracted (MHz)  fraction
=========== ================ ================ ========
inuwel_ro_n 418.5            391.9            0.936
inuwel_ro_p 349.3            266.9            0.764
=========== ================ ================ ========

The shift is the wiring of the ring nodes. In the extracted netlist each inner node of inuwel_ro_n carries 2.9 to 3.1 fF of wire and each of inuwel_ro_p 2.0 to 2.1 fF, counting coupling to every neighbour, and the closing nodes, which run back along the band to the enable gate, 8.9 fF (node8 of inuwel_ro_n) and 9.5 fF (node10 of inuwel_ro_p). A node of inuwel_ro_n drives a 4 or 3 um pMOS pull-up and a 1 um switch, so its wire adds a small part to its load. A node of inuwel_ro_p drives a 0.6 um pMOS switch and a 1.5 or 1 um nMOS pull-down, about half that gate area, so the same wire adds about as much as the gates, and inuwel_ro_p has two more stages and a longer closing wire.

Selectivity on the drawn rings (``signoff sim`` of the selectivity testbench at tt, extracted sensor): inuwel_ro_n moves 39.7% with the nMOS and 19.6% with the pMOS (2.03), inuwel_ro_p 53.1% with the pMOS and 16.5% with the nMOS (3.23), against 38.8%, 16.8% (2.31) and 51.8%, 14.2% (3.66) on the schematic. The row at 2 still holds, with little to spare. The wire slows the rising edges of inuwel_ro_n, which its pMOS pull-ups drive, so the pMOS share of its period grows.

Counts in the calibration bench at 25 C and 1.0 V, extracted (schematic in brackets): tt 50.15 and 34.16 (53.40 and 44.65), ss 36.42 and 23.97 (39.45 and 31.83), ff 66.23 and 47.99 (69.17 and 61.50), sf 47.31 and 37.38 (50.05 and 48.88), fs 52.45 and 31.19 (56.02 and 40.58). The spread from ss to ff is 29.8 counts for inuwel_ro_n, as before, but 24.0 for inuwel_ro_p against 29.7, so a count of inuwel_ro_p weighs more in the map.

The drawn rings' own mismatch in ``make calibrate`` (100 draws a corner, seeds 1 to 100, extracted sensor), with the code sigma through the map that this calibration searched (-0.668 and 0.668 code a count):

====== ============= ========================= ============= ========================= ==========
Corner n count mean  n sigma (upper bound)     p count mean  p sigma (upper bound)     code sigma
====== ============= ========================= ============= ========================= ==========
tt     50.06         0.385 (0.436)             34.22         0.259 (0.293)             0.351
ss     36.40         0.305 (0.346)             24.04         0.179 (0.203)             0.268
ff     66.08         0.501 (0.568)             47.88         0.345 (0.392)             0.461
sf     47.18         0.408 (0.463)             37.35         0.294 (0.333)             0.381
fs     52.25         0.368 (0.417)             31.17         0.244 (0.276)             0.334
====== ============= ========================= ============= ========================= ==========

As a fraction of the count the sigmas are about what the schematic gave (0.77% against 0.71% for ro_n and 0.76% against 0.70% for ro_p at tt), although Magic makes every finger an instance with its own width and length offset. The map's search on the drawn rings gave a worst k of 5.64 over the five corners, against 5.67 on the schematic rings (doc/calibration_record.txt).

Measurement changes for the drawn rings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each change below was checked in hand runs of the extracted sensor at tt before it went into the testbenches.

- ``inuwel::ring_frequencies`` enables the rings at 15 ns, once the header's weak gate buffer has charged the switched rail, takes long steps until then and steps of up to 10 ps after, and measures the second and third periods after the enable. It read 391.89 and 266.93 MHz, against 391.81 and 266.88 MHz from six periods after an enable at 1.5 ns at 2.5 ps steps, in 58 s for a 40 ns run against 194 s for six periods at 5 ps steps. Two periods after an enable at 5 ns, before the rail had settled, read 0.7% and 0.4% low. Steps of up to 20 ps in the old window read 0.3% and 0.14% low, and the trapezoidal rule at 20 ps read within 0.09% but lost its step in two of four ring mismatch draws, so the gear rule stays.
- The ring mismatch draws take steps of up to 20 ps after the enable, in place of 10 ps. Four draws read each period 0.1 to 0.3% longer, with each draw's departure from the first within 2 ps of the 10 ps figure, in 86% of the time.
- The system testbench's run A and the count of the powerdown testbench's old run take steps of up to 20 ps while the rings run, because both compare the shifted counts with the ring edges of their own waveform. Steps of 30 and 40 ps took longer than 20 ps in the ring deck, from rejected steps.
- The startup testbench takes steps of up to 10 ps, a thousandth of the start-up time that its row holds, and runs to 32 ns, past the extracted p ring's fourth rising edge at ss.
- The ring draws take steps of up to 20 ps for the first 5 ns, while the header turns on, then long steps until the enable, and hold every node to ground through 1 TOhm. Each draw ends soon after the p ring's third rising edge: at 24 ns at tt, 26 ns at ff and sf and 32 ns at ss and fs. ``make calibrate`` ran every corner's draws to 32 ns, before the ends were set by corner; a draw that ends later takes longer steps before the enable, and the periods of the same seed agreed to six digits.

Failures met
------------

Uniformly skewed ring not selective
   A ring of equal inverters with a weak nMOS (0.15 um against 1.5 um) moved
   only 1.5 times as much with the nMOS as with the pMOS. The slow falling
   edge crosses the next stage's switching point, which a strong pMOS sets,
   so the pMOS threshold decided the period too. Slow stages now alternate
   with fast stages that have a weak pull-down of their own and a strong
   pull-up, which brought the selectivity above 2.

Operating point fails at ss -40 C
   ngspice returned NaN and stopped with "timestep too small" in the
   transient operating point of the rings. The startup testbench ramps VDD
   from zero in 0.5 ns, so that the operating point is the trivial one at
   0 V, and enables the rings at 1.5 ns.

Icarus rejects the kit's cell models
   Icarus stops on the ``ifnone`` specify paths of the kit's Verilog. The
   Makefile extracts the sg13g2_lgcp_1 and sg13g2_buf_1 modules alone into
   build/kit_cells.v and compiles them with the kit's UDP file.

Cosimulated count 8 too high
   With rst_n released before the first clk edge, Icarus saw no falling edge
   on rst_n and the synchronisers stayed unknown, so the clock gates passed
   edges before the gate opened (56 counted against 48 edges). The reset
   synchroniser also resets on a clk edge while rst_n is low, so you must hold
   rst_n low over at least one rising clk edge in every testbench that runs
   the counter through d_cosim.

Time reversal error from the Icarus shim
   With a 2 ps output delay on d_cosim, ngspice printed "Error: time reversal
   ... in Icarus Shim VPI!" at the clk edge that loads the counts. The output
   change most likely made ngspice reject a step that began before the clk input, which
   Icarus had already taken. An output delay of 30 ps keeps that step after
   the input, and the message is gone. The bridges keep their 2 ps delays.

Power-down header
-----------------

Since the power-down landed, both rings run from a switched rail behind a
60 um by 0.25 um pMOS header (doc/notes/power_down.rst). In hand runs of the
sensor schematic alone with a 10 fF load on each output, the header moved both rings
by about 2.4 % at tt (361.8 MHz against 370.5 MHz without it), drew
0.15 uA in power-down at ff, 125 C, 1.05 V, and let the switched rail reach
1 % of VDD 3.4 to 6.6 ns after ro_off fell (ff -40 C to ss -40 C). The
calibration was run again with the header in place.

Operating point fails at ss -40 C with the header
   A hand run of the sensor at ss, -40 C with VDD at its full value from the
   start lost its operating point at the header's gate buffer. The
   power-down testbench ramps every supply from zero, as the startup
   testbench does.

Counter logic and flow
----------------------

Count one off at 1 ps resolution
   The logic testbench's ring models first ran with a 1 ps time precision.
   Rounding the half periods moved the count at fs, 125 C, 0.95 V just outside
   one of 128 ns / period. The testbench now resolves time to 1 fs.

Unconstrained port passed the flow
   With the new ``pd`` input not yet in the SDC, the flow still reported
   passing slack, because an unconstrained path is not timed. The flow
   testbench now fails when check_setup prints anything in the floorplan
   log, such as a port without a delay or an unconstrained endpoint, and
   tests/flow.test holds that case.

Ring draws while the rail settled
   The first ring mismatch deck raised osc_en 1.5 ns after VDD, while the
   header's weak gate buffer was still charging the switched rail, so the
   period grew over the first cycles (2.4% between the periods from the
   second rising edge to the fourth and to the fifth at tt). The testbench
   now raises osc_en at 15 ns, when the rail stands within 0.02% of VDD,
   and takes the second period, which is within 0.05% of the fourth.

Shorter ring window moved the counts
   Measuring the rings from their third to their sixth rising edge, in place
   of the third to the ninth, read the tt counts 0.44% low (53.17 against
   53.40), because the switched rail is still settling in the first periods,
   and that moved the codes that the margins testbench judges
   (``signoff sim`` of the margins testbench at tt). The window stays at the
   third to the ninth edge, which the calibration used, and only the run's
   end moved up to just past the ninth edge.

Mismatch switched off per device crashes ngspice
   Setting the kit's instance parameter mm_ok=0, to find which devices
   carry the rings' mismatch, made ngspice stop after reading the circuit,
   with no result and no error line. The kit's model then passes a sigma of
   zero to agauss, which is the likely cause. The contributions were found
   by resizing one group of devices at a time instead.

Runs on the drawn sensor
------------------------

Ring draws ended before the p ring's third edge
   The first ``make calibrate`` on the extracted sensor ended each ring
   mismatch draw at 26 ns, as on the schematic. At ss the extracted
   inuwel_ro_p made its third rising edge after that, so every ss draw wrote
   a period table line without its p period, and the calibration stopped on
   the garbled table. The draws now end at 32 ns. The tt and ff draws of
   that run, whose third edges came before 26 ns, were kept, and ss, sf and
   fs were run again with the new end.

Selectivity's slow-pMOS run ended before the fourth edge
   With the new ring measurement ending at 30 ns, the selectivity run with
   the ss pMOS section made its fourth rising edge after the enable at
   30.4 ns, and the measure failed. The measurement ends at 34 ns.

Power run lost its step at 41 ns with the extracted sensor
   The power testbench, which takes steps of up to TSTOP/50 (2.9 ns) before
   its window, stopped with "timestep too small" at the clock input at
   41.15 ns once the sensor was extracted, with and without KLU, at
   reltol 1e-3, and with 30 in place of 10 iterations a step. A run with
   steps of up to 1 ns passed the same point. Every node is now held to
   ground through 1 TOhm (rshunt), which passed and moves the supply
   current by at most a few nA.

Ring draws lost their step before the enable
   The long steps before the enable stopped with "timestep too small" at
   the enable buffer's inner node between 3 and 4 ns, and the draw wrote no
   periods: seeds 21, 78 and 89 of 100 at ss and four of 25 at sf with the
   draws ending at 26 ns, and seeds 78, 81 and 93 at ss with the end at
   32 ns and 1 TOhm from every node to ground, which had saved seed 21.
   Steps of up to 20 ps for the first 5 ns passed seeds 21, 78, 81, 89 and
   93 at ss, and a draw that had passed read the same periods.

Ring rows judged without a layout in the sensor's configuration
   The first CI run with the ring mismatch and selectivity rows in
   signoff/inuwel_sensor.toml failed both, because their benches named
   inuwel_ro_n and inuwel_ro_p, which have no layout of their own, and a
   configuration of kind analog judges a row only on drawn cells. The
   benches now name the sensor alone, whose extracted netlist holds both
   rings. In the same run the 25 ring draws at tt ran into signoff's
   15-minute limit (901 s beside eight other runs), so each draw now ends
   at 24 ns at tt.

Ring rows did not start first
   Listing an own file of the ring rows before the locked limits in
   signoff/inuwel.toml's include did not start their runs first: signoff
   merges the specification's files first, whatever the order of the
   includes, and the ring mismatch run again started after every run of the
   locked rows. The rows moved to signoff/inuwel_sensor.toml, which runs
   beside it.

