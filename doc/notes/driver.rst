Word-line driver notes
======================

Every figure in these notes comes from a run of the named testbench (``signoff sim`` or a hand run of the same deck) made while the block was designed, on the schematic unless the entry names the extracted driver.

Word line at select
-------------------

When sel rises, the pull-down lets go while the enabled units' gates fall by
VSM, and their gate-drain overlap kicks wl below ground before the units
pull it up. The system testbench prints the dip as ``wl_undershoot_mv``. In
the ``.ci/run`` of 2ce2069 it was 121.3, 107.6, 133.6, 119.3 and 140.2 mV at tt,
ss, ff, sf and fs (extracted driver), and between 106 and 148 mV at the
crossings of doc/crossings.rst, so it stays far from the forward bias of the
pull-down's drain junction. No device was changed for it, and the project's
own row wl_undershoot holds it to 300 mV at every corner. wl then settled to
within 5 mV of its level 0.88 to 1.54 ns after sel (``wl_settle_ns``, same
run, ss the slowest). The system testbench now prints that time for every
select as ``select_ns``, the longest of the four.

Word line at deselect
---------------------

When sel falls, the pull-down turns on at once, but the units turn off only
when their gates are back at their source. In the first driver the select
buffer took its edge from the sel level shifter's inverted output, which
rises through the shifter's 0.3 um latch pMOS, so at ss, -40 C, VDD 0.95 V
and code 13 wl reached 50 mV 1.48 ns after sel's half point and drew 380 fC
from VSM a deselect (hand run of the driver into the critical row, the
extracted driver of 9f229fd). Each stage's share: sel_latchb 0.78 ns, the
select buffer 0.26 ns, the NAND2s 0.31 ns and wl 0.14 ns. The schematic
alone took 0.67 ns, so most of the time was the drawn wiring (24 fF on
sel_vsm, 28 fF on gate_vsm3).

The select buffer is now a NOR2 of sel_latchb and pd_gate, the VDD inverter
of sel that also drives the pull-down. pd_gate rises about 0.2 ns after sel
falls and pulls sel_vsm down through a 6 um nMOS, and a 6 um pMOS in series
with the buffer's pMOS turns off with it, so the two do not fight. sel_latchb
still holds the buffer off while VDD is missing and pd_gate is dead. The
VSM twins' NAND2 pMOS on sel_vsm are three times the enable pMOS, the
pull-down is 4 um and its inverter 2 um / 4 um, and the inverter sits with
the shifters' input inverters so that sel's wire stays short. On the
redrawn, extracted driver the deselect took 0.58 ns at ss, -40 C, code 13
and 0.60 ns at ss, -40 C with VDD 0.95 V and VSM 1.26 V (hand runs). The deselect and system testbenches
print it with the charge, and doc/crossings.rst gives it at the crossings
of the ranges.

Design failures
---------------

Fast pull-down fighting the select buffer
   The first fix added only an nMOS on sel_vsm driven by pd_gate. At 4 um it
   brought the deselect to 1.08 ns, but the buffer's pMOS stayed on until
   sel_latchb rose, and the deselect drew 424 fC from VSM instead of 380 fC
   (hand runs, extracted driver of 9f229fd with the device added). A pMOS in
   series, driven by pd_gate, turned the buffer into a NOR2: 0.64 ns and
   252 fC, with the VSM NAND2 pMOS tripled and a 3 um pull-down.

pd_gate's riser on the first draw
   With the pull-down's inverter left in the power-up band, pd_gate crossed
   the logic band on a riser and carried 16 fF of wire, and the deselect
   took 0.62 ns at ss, -40 C (extracted, hand run). The inverter moved into
   the shifters' VDD well: sel's wire fell from 17.6 to 10.4 fF and the
   deselect to 0.58 ns, and the wider inverter and 6 um nMOS took it to
   0.53 ns.

wl lifted while VDD leads VSM
   With all eight NAND2 pMOS on sel_vsm tripled, and sel_vsm now held firmly
   low by the new nMOS, the VDD twins' NAND2s drained their gates into the
   low VSM harder than the 1 um VDD clamps held them at VDD. With VDD 0.3 V
   ahead of VSM wl rose to 127.4 mV at ss, 125 C (``signoff sim
   signoff/inuwel.toml powerup --corner ss``, extracted, working tree before
   fd7fd52), against 80.5 mV for the driver of 9f229fd (hand run of the same
   deck). The VDD twins do not need the wider pMOS, because their gates need
   only reach VDD less a threshold (100.8 mV with them back at their old
   width, hand run), and
   the VDD clamps are now 3 um (71.8 mV at ss, 125 C and 81.4 mV at ss,
   -40 C in the same command, on the draw before the fingers below).

Fingers that slowed the deselect
   To win back the height that the 6 um select devices and the 4 um
   inverter and pull-down had added (64.0 um became 79.5 um), the first
   split drew them as 2 um, 1 um and 2 um fingers. The logic and shifter
   bands grew wider, sel's wire went from 10.4 to 20.5 fF, sel_vsm's from
   25.8 to 32.4 fF and pd_gate's from 17.7 to 30.8 fF, and the deselect
   took 0.74 ns at ss, -40 C, code 13 (extracted, hand run), against
   0.53 ns unsplit. The inverter is one device again and the select buffer
   has 3 um fingers: the block is 71.5 um tall and the deselect 0.58 ns.

Metal2 area on the redrawn driver
   The redraw put the riser of en_vsm0 exactly over its terminal in the logic
   band, so its track was 0.42 um long and 0.109 um2, below the 0.144 um2 of
   M2.d (``signoff run signoff/inuwel_driver.toml``). The layout script now
   draws every channel track at least 0.6 um long.


Row cells flipped during the level run
   The operating point leaves the 16 row cells at their metastable point
   (q and qb both near 0.56 V). They resolved about 1.7 ns into the run at
   ss, -40 C, and the switching coupled a 9 mV dip into wl while code 0 was
   settling. The level, crowbar and mismatch testbenches now start every row
   cell with ``.ic`` q = 0, so the cells hold one state from the start.

Level still moving at the sample time
   The first unit (W 1 um, L 1.15 um) gave wl a time constant of about
   0.3 ns, because the gate and channel capacitance of the 15 enabled units
   sits on wl. At tt, 125 C the level still moved 3.4 mV in the last 0.4 ns
   of a 2 ns code window. A unit of W 0.5 um and L 0.6 um has the same
   15 kOhm at Vsg 1.2 V and a quarter of the area. wl now moves less than
   25 uV in that window at every corner, and the rise to within 5 mV of its
   level takes 1.13 ns at ss, -40 C, VDD 0.95 V, VSM 1.14 V (code 0).

Kit buffer missing in the level command
   ``$SIGNOFF_NETLIST`` holds only the project's cells, so ngspice stopped
   on ``unknown subckt sg13g2_buf_1``. The level script includes the kit's
   standard-cell netlist from ``$PDK_ROOT`` itself.

wl lifted while VDD led VSM
   With VSM near 0 V the NAND2 on VSM hold the VDD twins' gates near 0 V, so
   the twins lifted wl towards VDD against the 2 um pull-down. The testbench's
   first falling sequence also let VDD stay at 0.9 V with VSM at 0 V, which
   showed 380 mV. The sequence now keeps VDD within 0.3 V of VSM both ways,
   and a pMOS from VDD to each VDD twin's gate, gated by VSM, turns those
   twins off while VSM lags. wl stays below 40 mV in that case at ff, 125 C.

wl lifted while VSM ramped with VDD off
   A three-stage detector on VSM is undecided below about 0.4 V, and the VSM
   NAND2 outputs trail a 1 V/us VSM ramp, so the VSM twins conducted and wl
   reached 140 mV at ff, 125 C. Both pull-downs (the deselect nMOS on the sel
   latch and the wl hold nMOS) are now driven from the detector's first stage,
   whose pMOS was widened to 1 um so that det follows VSM. A pMOS from VSM to
   each VSM twin's gate, gated by VDD, holds those gates at VSM while VDD is
   low. That left wl at 62 mV at ff, 125 C and 91 mV at tt, 25 C, and above
   100 mV at -40 C (next entry).

wl lifted at -40 C while VSM ramped with VDD off
   While no pull-down conducts, the p+ drains of the 30 units in the VSM
   n-well and the units' gates couple about a quarter of the VSM ramp into wl
   (about 11 fF against 31 fF to ground). At -40 C the det pMOS lagged VSM by
   about 0.3 V, and the kit's 0.13 um nMOS has a high threshold at that
   temperature, so the 2 um hold carried the 11 nA of the ramp only once VSM
   reached 0.37 V. By then wl stood at 99 to 116 mV. A wider short hold did not
   help, because its own gate couples the det step into wl. A 4 um by 4 um
   pMOS gate from det to VSM (``xmp_boot``) now carries det up at about 0.9 of
   VSM, and the hold is 0.5 um wide and 2 um long. A 2 um channel conducts
   about 500 times more than a 0.13 um one at 0.25 V and -40 C, and the narrow
   width keeps its leak at ff, 125 C near 12 nA, as before. A hold of 2 um by
   1 um gave 70 mV at ss, -40 C but leaked 73 nA at ff, 125 C and lowered the
   level there by 0.1 mV, so you should not widen it. The capacitor's gate
   leak adds 1 to 6 nA to the driver's idle VSM current. With VDD off, wl
   now peaks at 61, 74, 50, 69 and 55 mV at -40 C (tt, ss, ff, sf, fs), from
   ``signoff sim signoff/inuwel.toml powerup --corner CORNER --at temp=-40``.
   At 125 C the worst case is the order in which VDD leads VSM, with 49, 60,
   38, 65 and 45 mV from the same command at ``temp=125``, and at
   ``--corner tt --at temp=25`` wl peaks at 46 mV. The level, crowbar and mismatch figures did not move
   (deviation 0.43 mV at tt, 1.05 mV at ss and 1.07 mV at ff from
   ``signoff sim signoff/inuwel.toml level --corner CORNER``, 86.3 uA from
   ``signoff sim signoff/inuwel.toml crowbar --corner ff --at temp=-40,125
   --at vdd=0.95,1.05``, and a sigma of 0.26 mV from ``signoff sim
   signoff/inuwel.toml mismatch --corner tt --samples 30``). All these figures
   are from the schematic.

wl lifted again on the extracted driver
   The drawn driver put the gate_vsm3 track next to the wl track below the
   unit row, 6.3 fF of coupling from a net that follows VSM while VDD is off,
   and det picked up 13 fF of wiring, so it followed VSM at only 0.82 of the
   ramp. wl rose at about a third of VSM and peaked at 113 mV at ss, -40 C and
   105 mV at sf, -40 C (``signoff run signoff/inuwel.toml --only faults``,
   whose clean run simulates every row, extracted driver). A vss track now
   runs between wl and the gate tracks, which leaves 1.7 fF between wl and
   gate_vsm3. The det capacitor is two 4 um by 4 um pMOS gates, and the hold
   is 1 um wide, which leaks about 25 nA at ff, 125 C. With VDD off wl now
   peaks at 68, 84, 55, 76 and 61 mV at -40 C (tt, ss, ff, sf, fs), and at
   125 C, where the testbench's order in which VDD leads is the worst, at 70,
   81, 49, 88 and 65 mV (``signoff sim signoff/inuwel.toml powerup``,
   extracted driver). That order starts from the state that the testbench's
   first sequence leaves, not from discharged rails.
   This is the third recorded attempt at this case. Hand runs of the same
   deck showed that a wider hold alone (2 um) gives only 103 mV, because det's
   lag, not the hold's width, sets when wl is caught.

VSMA current in the power-up run
   The power-up testbench showed 268 uA from VSMA at tt, 25 C, 397 uA at tt,
   125 C and 855 uA at ff, 125 C with wl low (hand runs of
   ``benches/powerup.sp`` at 3 us, schematic). The schematic cells are
   exactly symmetric, so while VSMA ramps every one of the 31 cells follows
   its metastable point (q and qb both at 0.55 V at tt, 25 C) and conducts
   through both inverters for as long as VSMA stays up. The current flows in
   the datasheet order from VSMA 0.7 V on and again in the order where VDD
   leads. The precharge shifter and the write driver carry no static current
   there, and resolved cells leak at most 242 nA (ff, 125 C). In silicon the cells' mismatch picks a state
   within nanoseconds. The testbench now starts each cell with qb 20 mV above
   q, and prints ``vsma_ramp_ua`` (the average over the first VSM ramp) and
   ``vsma_steady_na`` (both rails up, at 3.5 us). At tt, 25 C they read
   0.16 uA and 0.36 nA, and at ff, 125 C 0.33 uA and 242 nA (``signoff sim
   signoff/inuwel.toml powerup --corner tt --at temp=25`` and ``--corner ff
   --at temp=125``, schematic). The testbench prints no peak, because the
   identical cells flip within a few nanoseconds of each other and the 20 ns
   step does not resolve that spike.

det held wl down after VDD came up
   With twice the det capacitor, the 0.3 um det nMOS took more than 8 ns to
   discharge det once VDD was up, so the hold still pulled wl 5 mV below its
   level 8 ns after select at tt, 125 C, VDD 0.95 V, and the calibration
   bench stopped on its check that the transient level equals the DC one
   (``make calibrate``, extracted driver). The det nMOS is now 1 um wide,
   which moves the detector's trip from about VDD 0.6 V to about 0.5 V, and
   the same run settles to within 0.02 mV of the DC level (hand run of the
   calibration bench's deck). The power-up figures moved by less than 1.5 mV.

Time step too small on a dead rail
   At tt the power-up run stopped with ``timestep too small`` on the inner
   node of the sel buffer while its rail was at 0 V. A maximum step of 20 ns
   in the ``.tran`` line fixed it, and the 30 us run takes about 10 s.

VSM ramps faster than 1 us
   With VDD off the units' n-well junctions and gate overlaps lift wl by
   about a quarter of VSM until the detector's hold conducts near VSM 0.4 V.
   A 10 ns ramp lifted wl to 146.7 mV at ss, -40 C and 191.2 mV at sf,
   125 C, and a 100 ns ramp to 104.3 mV at ss, -40 C (``make ramps`` on
   ac4b410, extracted). A wider or shorter hold was tried on the extracted
   driver (4 um / 2 um, 8 um / 2 um, 4 um / 0.5 um and 16 um / 1 um): 121 to
   145 mV at the 10 ns ramp at ss, -40 C (hand runs), because nothing
   conducts while VSM is below about 0.4 V and a wider hold loads det. The
   datasheet therefore states a VSM ramp of at least 1 us, which is the
   ramp of the power-up testbench's VSM-alone sequence (``vsm_ramp``).

Open items
----------

* powerup_wl is judged at every corner at -40 and 125 C with VSM ramps of
  1 us, the fastest that the datasheet allows. Its 100 mV holds with VSM up
  before VDD and with VDD off (datasheet, "Rail order").
* In the forbidden order (VDD at 1.05 V with VSM at 0 V) wl stays below 75 mV
  (72 mV at sf, 125 C), but the VDD twins' sources and the VDD twin gate
  clamps forward-bias into the n-well and draw 161 mA from VDD at ff, 125 C
  (``reverse_vdd_ma`` from ``signoff sim signoff/inuwel.toml powerup --corner
  ff --at temp=125``, schematic). The model has no series resistance, so the
  figure only shows that this order must not happen.
* At 125 C the cells' start offset leaks away while the rails are down, so in
  the later sequences of the power-up testbench the cells sit at their
  metastable point again and VSMA draws up to 855 uA there (ff, 125 C, hand
  run of ``benches/powerup.sp``, schematic). The VSMA figures are therefore
  taken in the datasheet order alone. The kit's mismatch models would resolve
  the cells as silicon does, but one hand run with them at tt, 25 C (seed 2)
  stopped with ``timestep too small`` in a kit buffer.
