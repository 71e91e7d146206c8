Memory monitor notes
====================

Every figure in these notes comes from a run of the named testbench (``signoff sim`` or a hand run of the same deck) made while the block was designed, on the schematic unless the entry names the extracted driver.

Read margin definition
----------------------

The read static noise margin is Seevinck's butterfly square on two half
cells whose bit lines are held by the precharge devices, which stay on, and
not clamped at VSMA. The access device then pulls its bit line slightly
below VSMA, which raises the figure by 2 to 4 mV. A hand run of the margins
testbench's deck at fs, -40 C, VDD 0.95 V, code 9 (schematic driver) gave
261.4 mV as the testbench runs it and 257.8 mV with both bit lines clamped at
VSMA by sources. Every read SNM that the project quotes uses the precharge
definition.

Design failures
---------------

Write sweep started on the metastable point
   The first write-trip testbench swept a bl source in a DC analysis with a
   ``.nodeset`` of q = VSMA on the cell. With the driver in the same deck, the
   operating point needs dynamic gmin stepping, which drops the nodeset, so the
   sweep started with q and qb both at 0.53 V and the cell never held a one.
   The nodeset works when wl comes from a source, which is why the first
   hand runs did not show it. The fix is a transient: blb is held low while
   the rails come up, so the cell is written to one, and bl is then ramped from
   VSMA to ground over 300 ns. The ramp reads the trip about 3 mV below the
   DC value (291 mV against 288 mV at tt, code 8), which errs on the safe side.

Nested DC sweep flipped the cell too early
   A second attempt stepped blb from ground to VSMA at every bl point, so that
   every point started from a written cell. With blb in steps of VSMA / 2, the
   jump near the trip kicked the cell into the other state one bl step early,
   which reads an optimistic trip. Finer blb steps cost 20 s a code. The
   transient ramp replaced it.

Operating point failed at ss, 125 C, VDD 0.95 V
   With bl and blb both at VSMA in the DC analyses, the write cell is
   symmetric, and gmin stepping failed on its metastable point. ngspice
   recovered by source stepping, but the package treats any failed stepping as
   a failed run. Holding blb at ground for the DC analyses (its transient
   waveform is unchanged) gives the cell one state and the operating point
   converges.

Kit cells missing from the command testbench
   ``$SIGNOFF_NETLIST`` holds only the project's cells, so the select and code
   buffers (``sg13g2_buf_1``) were unknown. The deck now includes the kit's
   standard-cell netlist as the sensor testbench does.

Time step too small in the write ramp
   With the extracted driver, the calibration bench stopped at ff, -40 C,
   VDD 0.95 V, code 10, with ``timestep too small`` on the input node of the
   kit's select buffer 225 ns into the 300 ns bit-line ramp, where nothing
   switches (``make calibrate``). A maximum step of 1 ns in the transient of
   ``inuwel::cell_margins`` lets the same deck finish, with the word line at
   1082.2 mV as before (hand runs of the bench's deck with 1 ns and 2 ns
   caps, extracted driver).
