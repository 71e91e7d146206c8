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

Margins in sigma
----------------

A cell fails by the mismatch of its own six devices, so both margins are
also stated in units of the cell's local sigma over the specification's
limit, k = (mean - limit) / sigma. The read SNM has two lobes that move
against each other, so k is taken for each lobe and the two tails are added,
k = -Phi^-1(Phi(-k_1) + Phi(-k_2)). The write trip is taken on both sides
(writing a 0 into q through bl, and into qb through blb), and its two tails
are added the same way. Each k is printed with its standard error,
sqrt((1 + k^2 / 2) / n), and the rows hold the lower 95% bound,
k - 1.645 standard errors. k assumes normal lobes and trips.

The margins testbench (``benches/margins.tcl``) takes the word-line level of
every judged code from the driver (extracted) at the row's temperature, both
VDD ends and VSM 1.14 V, with the nominal read SNM and write trip there. For
each set of codes (the trimmed codes, the best fixed code, the typical code
and code 15, the plain word line at VSM that a macro without underdrive
drives) it then draws the cell's devices 200 times with the kit's mismatch
sections (``mos_<corner>_mismatch``) in place of the corner's sections of the
header, at the two points that set k: the point of the set with the lowest
nominal read SNM for the read k, and the one with the lowest nominal write
trip for the write k. The cell sees only the word-line level, and in the
CI run on 400c7d3 at ff, -40 C (codes 8 to 13 at both VDD ends) a lobe's
sigma moved by 0.03 mV and a write side's by 0.2 mV across the codes, against
means that moved 4.5 mV (read) and 12.7 mV (write) a code, so the lowest mean
sets the lowest k. Because the draws see nothing of a point but its level,
a level that two sets share is drawn once. The full table of k over every code and level is
``make calibrate``'s (doc/sigma_table.txt). The draws run in one ngspice
session a kind (``setseed`` and ``reset`` draw every instance anew), seeds 1
to 200, the same at every level, corner and temperature. signoff's own
samples key would run one ngspice process a draw, about 2,000 runs a corner.

In the draws the word line is held by a source at the driver's level,
because the cell's gates draw no DC current, so the source carries exactly
the driver's unloaded DC level. The read figure uses the margins
testbench's definition (two half cells, bit lines held by the precharge
devices, 250 points). The write trip is a DC sweep that first writes a one,
ramps bl down in 2 mV steps below 0.6 V, restores bl, then ramps blb down the
same way. It reads the DC trip, which lies about 3 mV above the transient
ramp of the margins testbench. A 0.5 mV step moved single trips by at most
1 mV against the 2 mV step (hand runs of 10 draws at tt, -40 C, 1.10 V).

Across every corner, temperature and level a read lobe has a sigma of about
13 mV and a write side about 20 mV, so a code that balances the two margins in
millivolts leaves the write side short in sigma. The calibration therefore
picks its codes by k (``make calibrate``).

Trim for k
----------

``make calibrate`` runs the calibration bench at each corner and at -40 and
125 C. Each run counts the rings at the test conditions, takes every code's
level from the extracted driver at 25 C with nominal supplies and at VDD 0.95
and 1.05 V with VSM 1.14 V, and draws the cell 200 times on a grid of
word-line levels from 0.94 to 1.16 V in 20 mV steps. The mean and sigma of
each lobe and side are interpolated at each code's level, and k follows from
them. Two more levels between grid points are drawn directly, and the
interpolated k lies within 0.05 of theirs against a standard error of about
0.5 (doc/sigma_table.txt). The means move almost linearly with the level,
by about 0.39 mV of read lobe and 1.07 mV of write trip for each mV of word
line at tt, -40 C.

Each corner's code is then picked for the largest worst k over the codes
that the fitted map gives from both rounded counts of each ring, and the map
is fitted again to those codes, until the reachable codes stop changing.

Sigma design failures
---------------------

Fits alternated between two maps
   The first calibration for k never settled. Its fits alternated between
   two maps whose fs codes were 7 and 8 or 7, 8 and 9, because moving the fs
   target by one moved the weights of both counts, which moved the offsets
   of the rounded counts back. ``make calibrate`` now stops when a set of
   reachable codes comes back and keeps the state of the cycle with the
   larger worst k (5.78 against 5.64).

Every draw gave the same cell
   The first sigma deck reset the circuit 20 times with ``setseed`` and
   read the same write trip (292.98 mV) every time. The header that signoff
   writes sets ``.option seed=1``, and every ``reset`` reloads the netlist
   with that seed, so ``setseed`` was overridden. The mismatch header now
   drops the seed option, and each draw's seed comes from ``setseed`` alone.
   The margins testbench fails when a side has no spread.

Read sweep one point short
   A read sweep of 150 points with a step of VSMA / 149 rounded to six
   digits stopped one point before VSMA, and the sweep reader rejected the
   file. Both sweeps now step a source in whole numbers and a behavioural
   source scales it to volts.

Column and write driver
-----------------------

The write driver holds the high bit line at VSMA through a 4 um pMOS on each
line, whose gate an inuwel_ls shifts to VSMA from a NAND of we and the data.
With only a pull-down the high line floated, and the written cell's zero side
read it down (the whole-circuit testbench read 793 mV on it at tt, 407 mV
below VSMA, before the hold was added). With the hold the line stays within
13 to 17 mV of VSMA in the whole-circuit writes and within 26.4 mV in the
column testbench with the word line at VSMA (CI run on 2ce2069).

The column testbench (``benches/column.tcl``) holds the column's 16 cells,
its precharge and the write driver with estimated wire loads, and drives the
word line from a source through the extracted driver's output resistance,
which it measures at code 8 from the level's drop under a 20 uA load. It
bisects in 8 steps from 0.3 V to VSMA for the lowest word line at which a
write of the shared cell lands within the 2 ns write time, and takes the DC
write trip of the half cell at that level by the margins testbench's path
sweep. The read is taken at VDD, the driver's lowest level (code 0).

Column design failures
----------------------

Quarter-width access device left the read row met
   The first weak-read fault was the access device at a quarter of its
   width (w=0.075u, below the kit's 0.15u minimum). The column's split 0.3 ns
   after the word line's half level still read 771.4 mV at tt, against
   853.7 mV for the cell as designed, because a 16-cell column is light and
   the split runs close to the rail by then. An access device four and ten
   times as long read 697.6 mV and 329.7 mV at tt (258.4 mV at ss), and a
   thick-oxide access device did not write at all, which stopped the
   testbench instead of failing the row (hand runs of patched copies on
   44754bf). Only a read about ten times weaker than the cell's fails the
   100 mV row. The planted fault is therefore the bl hold's gate on its
   shifter's inverted output, which holds bl at VSMA in every read of a zero
   and brings the split to 65.7 to 87.7 mV. A write that does not land at
   VSMA now counts as an error of the column testbench and leaves its read
   figures standing, rather than stopping the run.

Equaliser pulled the high line down at the write's start
   With pre_n and we rising together, as in the whole-circuit testbench, the
   precharge's equaliser is still on for about 0.1 ns while the write
   driver starts to pull the low line down, and it took the high line down
   by up to 108 mV at ff before the hold brought it back. The word line is
   still low then. The high-line figures are therefore taken while the word
   line is above half of its level, and the datasheet states the dip.

Word line's fall not found at ss
   The first ss run of the whole-circuit testbench with the high-line
   figure stopped, because it sought the word line's fall through half its
   level only until 1 ns after sel fell, and the deselect then took about
   1.5 ns at ss (0.59 ns since the driver's deselect was sped up). It now seeks it until 3 ns after sel, well before the next
   select.
