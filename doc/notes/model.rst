Behavioural model notes
=======================

model/inuwel.va holds two modules, compiled by OpenVAF (``make model``) and loaded into ngspice through the ``osdi`` key of signoff/inuwel.toml.

inuwel_level has the driver's ports. Each pull-up unit is a pMOS in its linear region with its gate at VSS and its n-well on VSM, so a terminal at voltage x has the overdrive u(x) = x - vt0 - gamma (VSM - x), and a unit carries beta/2 (u(a)^2 - u(b)^2) from terminal a to terminal b. The VSM twins run from VSM to wl and the VDD twins from wl to VDD, so wl settles where k (u(VSM)^2 - u(wl)^2) = (15 - k)(u(wl)^2 - u(VDD)^2), which has the closed form used by ``inuwel::model_level``. The fuse pins and sel pass a smooth threshold at half VDD, and a conductance pulls wl to VSS while sel is low.

inuwel_rings prints each ring's count over the 128 ns gate as a voltage. The log of each frequency is a quadratic in the nMOS and pMOS strengths (0 at tt, +1 at ff, -1 at ss, sf is -1 and +1), with slopes in temperature and VDD that move with process and a square term in VDD. Its coefficients are in model/ring_fit.vams, written by ``make ring-fit`` from the rings testbench at the five corners, three temperatures and three supplies (record in doc/ring_fit_record.txt).

The model testbench (benches/model.tcl) fits vt0 and gamma to the driver's levels at codes 5 and 10 at its own corner, takes beta from the VSM current at code 10, then compares the model with the driver at all 16 codes. It also runs the rings at the corner and prints the model's counts beside theirs.

Failures met
------------

Ring fit missed by 6.5%
   With slopes in temperature and VDD shared by every corner, the fit missed
   the rings by up to 6.5% (ss, -40 C, 0.95 V), because the slow corners speed
   up with temperature and the fast ones do not. Slopes that move with each
   strength, a square term in VDD and a temperature-VDD term brought the worst
   error over the 45 runs to 1.4% (doc/ring_fit_record.txt).

Level fit did not converge
   vt0 and gamma move the level curve in nearly the same way, so the two
   equations at codes 5 and 10 are close to singular and Newton's first step
   went to the edge of the allowed range. The fit is now a damped least
   squares that only takes steps that lower the error. The parameters it
   returns are one point of a long valley, so only the curve, not vt0 or
   gamma alone, is compared with the transistors.

Swapped-leg fault crashed the bench
   With the legs of wid1 and wid2 swapped, no pair of parameters meets both
   levels, and the first fit raised an error. signoff counts a crash as no
   catch. The fit now returns its best point with the error left at the two
   codes (fit_residual_mv), and the model then misses the transistors by
   about 31 mV at tt (30.8 mV, ``signoff sim`` of the model testbench on a patched copy, extracted driver), which model_agreement catches. The model's gamma had to
   accept negative values for this, because the best point under the fault
   lies at gamma = -0.41.

NaN passed as a number
   ``string is double`` accepts ``nan``, so a level of NaN from a failed
   measure would have passed the comparison. ``inuwel::number`` now rejects
   NaN and infinity, and tests/model.test holds the case.
