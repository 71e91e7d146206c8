Sensor and counter notes
========================

Every figure in these notes comes from a run of the named testbench (``signoff sim`` or a hand run of the same deck) made while the block was designed, on the schematic unless the entry names the extracted driver.

The rings alternate slow and fast inverting stages behind an enable NAND. In
inuwel_ro_n the slow stages pull down through a 0.15 um nMOS against a 3 um
pMOS, and in inuwel_ro_p the roles are swapped. The output is taken at the NAND
through three inverters, so the ring rests with its output low and the first
rising edge reaches 90 % of VDD about 0.6 ns after osc_en at tt.

Results
-------

The table comes from runs of the startup testbench at each condition, made in a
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
