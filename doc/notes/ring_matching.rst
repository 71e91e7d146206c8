Ring matching plan
==================

A part carries one sensor, so the rings' own local mismatch moves the fuse code of every cell on that part by the same amount. The rings are therefore resized for matching, and the trim counts what is left.

Rings
-----

Each weak edge of a ring (every stage of inuwel_ro_n falls through it, every stage of inuwel_ro_p rises through it, and so does the enable NAND) passes through a switch in series with a limiter. The switch is a minimum-length device driven by the stage's input. The limiter is a series-parallel group of minimum units whose gate is tied to the ring's own rail, so it is always on and sets the edge's current, and its gate is never a load on the stage before. Its W/L is that of the single device it replaces (0.15/0.13 um for a slow stage, 0.3/0.13 um for a fast stage), built as 4 in series of 4 fingers of the unit width, 16 times the unit's area. The strong edges keep a single wide device. The switches are 1 um (nMOS) and 0.6 um (pMOS), and the strong pull-ups of inuwel_ro_n are 4 um (slow) and 3 um (fast). inuwel_ro_n has 8 stages and inuwel_ro_p 10, so that both keep their counts at tt (about 53 and 45 in the 128 ns gate, against 46 and 46 before) and the phase reaches no more codes than before.

The limiter's gate at the switched rail ties the ring's current to VDD exactly as the single device did at the top of its input swing. In power-down the switched rail is off, so the limiters are off with it.

Acceptance
----------

A resize is accepted with a corner run (counts at the five corners at 25 C and 1.0 V), the selectivity (each ring's move with its own device type's corner over the other's, the other type typical, at least 2), the start-up row at ss, the supply-current row at tt, and a fixed-seed mismatch run at every corner with at least 100 draws. The code's sigma under the rings' mismatch, with both count sigmas at their upper 95% bound through the map's weights, must be at most 0.33 at every corner.

Trim
----

The calibration judges each corner by the codes between the 0.135% and 99.865% points of the code over the rings' mismatch (normal count errors at the bound sigmas) and their phase (uniform), from a fixed-seed Monte Carlo of 100,000 draws of both counts. It searches the map's two weights on a grid and, for each pair, the offset with the largest worst k over those codes at every corner, preferring the offset at the middle of the widest range that gives the same worst k. The margin and sigma testbenches judge the same codes, taking the count sigmas that the calibration stored for their corner.
