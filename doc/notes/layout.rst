Word-line driver layout
=======================

The driver and its five level shifters are drawn by one KLayout script,
``layout/inuwel_driver.py``, from the kit's PCells (library SG13_dev). You
build the GDS with::

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/inuwel_driver.py

or with ``make layout``. It writes ``build/layout/inuwel_driver.gds``
(``-rd output=PATH`` writes elsewhere) and stops with an error if a PCell
draws nothing. ``make screenshot`` runs ``layout/screenshot.py``, which draws
the picture below.

.. figure:: ../inuwel_driver_layout.png

   Drawn layout of inuwel_driver, build/layout/inuwel_driver.gds from
   layout/inuwel_driver.py, pictured by layout/screenshot.py. The unit row is
   at the top, then the power-up band, the VSM logic and the level shifters.

Placement
---------

The block is 60.6 um wide and 71.5 um tall (4332 um2). It is built of four
bands, stacked from the top. Each band has a row of pMOS in its n-wells, a
channel of horizontal Metal2 tracks, and a row of nMOS below. Every device
terminal drops to its band's channel on a Metal1 stub and meets its net's
track through a via. Where a pMOS and an nMOS of the same length form a CMOS
pair, they share one column.

======== ======== ====================================================================
Band     Width    Content
======== ======== ====================================================================
units    59.6 um  30 pull-up units and two dummies in one row, one VSM n-well
power-up 37.9 um  gate clamps, VDD-loss detector, pull-down
logic    40.2 um  select buffer (a NOR2 with 3 um fingers) and the eight NAND2, one VSM n-well
shifters 39.2 um  latches in two VSM n-wells, the five input inverters and the pull-down's inverter in a VDD n-well between them
======== ======== ====================================================================

The units are sg13_lv_pmos with w 0.5 um, l 0.6 um and one finger, at a
pitch of 1.8 um, all in the same orientation. From left to right the row
reads as follows, where S is a VSM twin, D a VDD twin, the digit the leg and
X a dummy::

   X S3 D3 S2 D2 D3 S3 D1 S1 S3 D3 D2 S2 D3 S3 D0 S0 S3 D3 S2 D2 D3 S3 S1 D1 S3 D3 D2 S2 D3 S3 X

Every twin of legs 1 to 3 is mirrored about the centre of the row, so each
leg's VDD and VSM twins share a centroid. Leg 0 has one unit a twin, so its
two units sit side by side at the centre, 1.8 um apart. The dummies have
gate, source and drain on VSM, and LVS drops them. The ``UNITS`` table at the
head of the script lists each position with its twin, its source rail and
whether its drain is wired, so that one line changes a unit's source or
leaves its drain open.

The power-up band holds the schematic's clamp, pull-down and detector groups.
They are listed in ``POWER_UP``, which you can edit on its own. The band is
placed at the left under the unit row and leaves about 22 um free on its
right. The pull-down's inverter sits with the level shifters' input
inverters, in their VDD n-well, so that sel's wire stays short and pd_gate
reaches the select buffer in the logic band on the way to the pull-down.

Wells and taps
--------------

The unit row sits in one n-well with a 59.6 um ntap1 strip along its top,
tied to VSM. Every n-well of the other bands carries its own 1 um ntap1 on its
own rail, and wells on VDD and VSM are kept at least 2.5 um apart, because a
VSM well touching a VDD well would short the rails. Substrate ties are 1 um
ptap1 cells in the nMOS rows, all on vss, the only net that taps the
substrate. ``make rules`` measures LU.b and the wide-metal spacing on the
drawn GDS with the project's own script, ``layout/rule_check.py``, and the
farthest N+ area lies 11.9 um from a ptap1. The kit's DRC deck, which signoff
runs, checks LU.a and LU.b as well.

Metals
------

======== =====================================================================
Layer    Use
======== =====================================================================
Metal1   device terminals, stubs to the tracks, units' sources up to the strip
Metal2   channel tracks, 0.26 um wide, and 0.6 um rails for wl, vsm, vdd, vss
Metal3   vertical risers that join one net's tracks in different bands
======== =====================================================================

In the unit band the sources rise above the row: the VSM twins' sources go
straight to the ntap1 strip, which a Metal2 rail covers, and the VDD twins'
sources meet a Metal2 vdd rail between the row and the strip. The channel
below the row carries wl and the eight gate nets, with a vss track between
wl and the gate tracks. The shield keeps the VSM twins' gates, which follow
VSM while VDD is off, from coupling the ramp into wl (1.7 fF from gate_vsm3
to wl against 6.3 fF without it). The ports are labelled
on Metal2 (text on 10/25 and a pin shape on 10/2) in the top cell.

======= ======================================
Port    Labelled on
======= ======================================
wl      wl track below the unit row
vdd     vdd rail above the unit row
vsm     Metal2 rail over the ntap1 strip
vss     vss rail of the power-up band
sel     sel track of the level shifters
wid0-3  input tracks of the level shifters
======= ======================================

Results
-------

The figures come from ``signoff run signoff/inuwel_driver.toml`` and ``signoff extract
signoff/inuwel_driver.toml inuwel_driver`` on the driver as redrawn for the deselect (DRC, LVS
and extraction of the drawn driver) and from ``signoff sim`` runs of the
named testbenches on the extracted driver. The wiring capacitance is Magic's
extraction with parasitics ``c``.

============================== ==========================================
Check                          Result
============================== ==========================================
DRC, kit deck, main and extra  no marker
LVS (Magic and netgen)         120 devices and 9 ports match
area                           4332 um2
wiring capacitance             331.3 fF in all
============================== ==========================================

================ ============ ================ ============
Net              Wiring (fF)  Net              Wiring (fF)
================ ============ ================ ============
wl               24.0         sel_vsm          27.7
gate_vsm3        29.8         gate_vdd3        28.0
det              14.5         pd_gate          20.4
sel              10.4         sel_latchb       9.1
================ ============ ================ ============

A net's figure is the sum of its capacitance to ground and its coupling to
other nets. The schematic estimated 10 fF for wl and 1 to 4 fF for the gate
nets.

A code change on the drawn driver first lets go of one twin and then turns
on the other through a level shifter's 0.3 um latch pMOS, which now charges
7 to 10 fF of wiring. wl glitches by up to 140 mV and settles in about
1.5 ns at ss, -40 C, VDD 0.95 V and VSM 1.14 V (hand run of the level
testbench's deck, extracted driver). The fuses never change while a row is
selected, so this is no limit of the product, but the level and crowbar
testbenches give each code 4 ns so that they read settled levels.

Own rule check
--------------

``layout/rule_check.py`` measures two of the kit's rules on a GDS, apart from
signoff. LU.b takes N+ active as Activ outside pSD, the nSD block, NWell and
the PWell block, and a substrate tie as Activ under pSD outside them, as the
kit's deck does, and it requires every part of each N+ area within 20 um of a
tie. The spacing rules take the wide part of a metal by shrinking and growing
it by half the width limit, and measure from it with projection metrics over
a run above the limit: M1.e (0.22 um beside Metal1 wider than 0.3 um), M2.e to
M5.e (0.24 um beside metal wider than 0.39 um), M1.f to M5.f (0.6 um where
width and run pass 10 um) and TM2.bR (5 um beside TopMetal2 wider than 5 um
over a run above 50 um). It exits 0 on a pass, 1 on a violation and 2 when it
cannot run. tests/rule_check.test builds small layouts with known answers
for each rule, a pass and a fail by a small margin, and a missing, garbled or
truncated GDS, each of which must fail.

On those test layouts the kit's DRC deck and the own check disagree in three
cases, from hand runs of the kit's run_drc.py on them. The deck passes two
lines 0.31 um wide and 0.21 um apart, and two wide pads 0.59 um apart, because
the shielding of its own-layer separation hides the gap, where the own check
fails both. It also passes an N+ area whose far end lies 20.05 um from the
tie, because it only asks that some part of the area touches the grown ties.
The drawn driver passes both checks, with its farthest N+ 11.9 um from a tie.

Design failures
---------------

Neighbouring pMOS' pSD too close together
   The kit's pmos PCell draws pSD 0.18 um beyond the active, so units at a
   1.8 um pitch left 0.16 um between their pSD shapes and broke pSD.b
   (0.31 um) 31 times. The same gap came back between the detector's pMOS
   and the new gate capacitor beside it. The script now bridges every pSD
   gap under 0.31 um between neighbouring pMOS.

PCell drew nothing for ng with a unit
   Given ``ng`` as ``"1u"``, the pmos and nmos PCells failed in their own code
   and KLayout went on with empty cells. The script passes ``ng`` as a plain
   ``"1"`` and stops on any PCell that draws no contact.

Wiring slowed the select path
   The first drawing placed every device in a column of its own and took all
   sources down into the channels, which gave 484 fF of wiring, 48 fF on wl
   and up to 45 fF on a gate net. With 354 fF left after the tracks were
   reordered, a hand run of the level testbench's deck at ss, -40 C, VDD
   0.95 V and VSM 1.14 V showed wl coming within 5 mV of its code 0 level
   2.00 ns after sel, against 1.15 ns in the schematic. The CMOS pairs now
   share columns, the units' sources rise above the row, the rails lie next
   to the rows that they feed, and the power-up band sits next to the unit
   row. With the present power-up group the same run gives 1.89 ns with
   295 fF of wiring, against 1.13 ns in the schematic, just inside the 2 ns
   target.

Span row reached the level shifter
   The first span testbench loaded wl with inuwel_array, whose precharge is
   driven through an inuwel_ls, so signoff judged the row on a cell with no
   layout. driver_level now loads wl with the sixteen cells of the critical
   row, their bit lines held at VSM as after precharge.

Process sensor layout
---------------------

layout/inuwel_sensor.py draws the sensor in the same way as the driver: bands of PCell columns over a routing
channel, Metal2 tracks in the channel and Metal3 risers that join one net's tracks in different bands. Its
geometry, its frequencies against the schematic's and the cause of the shift are in doc/notes/sensor.rst
("Drawn sensor"). What it added to the driver's lessons:

- Magic extracts every finger as a device of its own, and shorted dummies stay in the netlist that the other
  checks simulate, so a block of many small fingers costs several times its schematic's CPU time in every
  transient (452 devices against 143 instances here).
- The wire of a ring node weighs against the gates that it drives, not against the whole ring: the ring with
  the lighter stages lost 24% of its frequency to 2 fF a node, the other 6% to 3 fF a node.
- The long closing wire of each ring (8.9 and 9.5 fF) is the largest single load of a ring drawn in a line.
  Folding the line in two would shorten it, and the two rings would still match stage by stage.

Own rule check on the sensor (``make rules``): LU.b has no violation, with the farthest N+ 5.2 um from a
substrate tie, and the wide-metal rules M1 to M3 (e and f) have none either; the closest wide Metal2 run has
0.40 um beside it against 0.24 um.
