Sensor power-down
=================

The rings run only while the tester measures, so in the field the sensor can be powered down. A pMOS header cuts the rings' supply, a small nMOS holds each ring output low, and the counter runs the sequence from one new input, ``pd``.

Circuit
-------

Both rings and their output buffers move onto a switched rail (``vring``). The header sits between VDD and ``vring`` with its n-well on VDD. The ring pMOS keep their n-wells on ``vring``, so the rings' subcircuits are unchanged. Each ring output gets an nMOS clamp to VSS, because the counter's synchronisers and clock gates must never see a floating clock. The header's gate is driven by a two-inverter buffer in the sensor whose last nMOS is weak, so the header turns on over several nanoseconds and the in-rush into ``vring`` stays small, while it still turns off quickly.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - header pMOS, VDD to ``vring``
     - 60u/0.25u in 6 fingers
     - about 7.5 mV average drop with both rings running at tt, so the counts move about 2%, and about 130 nA of leakage at ff 125 C. The kit's model holds to 10 um a finger, and a 0.13 um header of that drop leaks about 0.4 uA.
   * - header gate buffer, last nMOS
     - weak, long channel
     - the header's gate falls in about 10 ns, so the in-rush into a discharged ``vring`` stays near 1 mA instead of about 7 mA
   * - clamp nMOS on ``ro_n`` and ``ro_p``
     - 0.3u/0.13u
     - holds a node whose driver has no supply, and adds little load to the ring clock

New ports
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Function
   * - ``pd``
     - inuwel_top, inuwel_counter
     - in, VDD
     - power-down request, active high, sampled on clk through two flops
   * - ``ro_off``
     - counter to sensor
     - VDD
     - 1 turns the header off
   * - ``ro_hold``
     - counter to sensor
     - VDD
     - 1 clamps both ring outputs low

Sequence
--------

The counter keeps a power state beside its measurement phase: Off (``ro_off`` and ``ro_hold`` high), Waking (``ro_off`` low, ``ro_hold`` high) and On (both low). Reset puts it in Off, and the two flops that synchronise ``pd`` reset to 1, so the header stays off through reset and after it while ``pd`` is high, and the rings are released only after the wake wait, whatever the order of the rails and of ``rst_n``.

1. Entering power-down. When the synchronised ``pd`` is high and no measurement runs, the counter raises ``ro_hold`` and, one clock later, ``ro_off``. If a measurement runs, it is aborted in the order of a normal end: the gate falls at once, ``osc_en`` stays high for 2 more clocks so that each ring's synchroniser empties through its own edges, then ``osc_en`` falls, ``ro_hold`` rises one clock later and ``ro_off`` one clock after that. ``done`` stays low and the shift register keeps what it held.
2. In power-down, ``start`` is ignored, and ``shift`` still shifts the register.
3. Leaving power-down. When the synchronised ``pd`` is low, ``ro_off`` falls and the counter waits 4 clocks (32 ns) before it drops ``ro_hold``. A start is accepted from the next clock. With ``osc_en`` low, each ring's idle output is low, so releasing the clamp makes no clock edge.
4. Every accepted start also clears each ring's synchroniser asynchronously, together with its ripple count, while the gate is low, so a synchroniser left high by any earlier event can never pass an edge ahead of the gate.

With ``pd`` launched on a clock edge, the first start is accepted on the 8th rising clock edge after ``pd`` falls (2 of synchroniser, 1 to drop ``ro_off``, 4 of wait, 1 more), and ``done`` of that measurement rises 24 clocks later, 32 clocks (256 ns) in all. A start that comes earlier is ignored, so the tester waits 8 clocks.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Where it is shown
   * - sensor current from VDD in power-down, ff 125 C, 1.05 V
     - at most 0.3 uA (idle without the header about 0.44 uA)
     - power-down testbench
   * - peak VDD current into the sensor at wake, ff -40 C, 1.05 V
     - at most 2 mA
     - power-down testbench
   * - ``vring`` within 1% of VDD after ``ro_off`` falls, ss -40 C, 0.95 V
     - at most 10 ns, against the 32 ns wait
     - power-down testbench
   * - counts of the first measurement after wake against the ring edges in each synchronised gate
     - equal
     - system testbench (run A), every corner
   * - time from ``pd`` falling to ``done`` of the first measurement
     - 32 clocks (256 ns)
     - system testbench (run A)
   * - count shift from the header at tt
     - about 2%, taken up by rerunning the calibration
     - ``make calibrate``

Tests
-----

Two testbenches show the sequence on transistors. The leakage testbench holds the sensor in power-down for 2 us and takes its current from VDD over the last 0.5 us. The power-down testbench runs the sensor with the counter's RTL in Icarus (as the system testbench does), with the switched rail set to 0 V at the start. The runs at tt and ff still started the wake with the rail partly charged, so the peak at wake from a discharged rail is not stated. It resets the counter with ``pd`` high and drops ``pd``, checks that ``pd``, ``ro_off`` and ``ro_hold`` fall once each and in order before the start on the 8th clock, times the switched rail to 1% of VDD, which must come before the clamps let go, takes the peak current into the sensor while the rail charges, and checks that the ring outputs stay low while clamped. It ends at 162 ns, before that start. Since the sensor was drawn, run A of the system testbench wakes the sensor the same way at every corner and then measures: it checks the same order, the clamped outputs and ``done``, compares the shifted counts with the ring edges in each synchronised gate, and gives the time from ``pd`` to ``done``. The measurement after the wake used to run in the power-down testbench as well, at tt, ss and ff; on the extracted sensor that took about 400 s more a run (doc/design_review.rst, D3). A second measurement was planned to show that the first one after wake is not disturbed, but the rail settles in under 8 ns against the 32 ns wait (7.97 ns at ss on the extracted sensor), and the run time of a second measurement (about 4 more minutes a corner) was not spent. The SystemVerilog logic testbench checks the sequence itself: start ignored in power-down and while waking, ``pd`` during a measurement followed by a measurement after wake whose counts equal the ring edges, reset with ``pd`` held high (``ro_off`` never falls), reset while waking, and ``ro_hold`` released exactly 4 clocks after ``ro_off`` falls.

The plan was reviewed before design by a reviewer who saw only the specification and this note. The findings and their fixes are rows PD1 to PD5 of doc/design_review.rst.

Failures met
------------

Operating point lost at ss, -40 C
   With VDD at its full value from the start, the operating point of the
   sensor failed at the header's gate buffer at ss, -40 C. Both power-down
   testbenches ramp every supply from zero in 0.5 ns.

Output edges counted during the ramp
   At ss the kit buffers that load done and sync_n and sync_p rose past half
   of the final VDD for about 30 ps while VDD ramped, so the testbench saw done
   rise twice and each synchronised gate open twice. The testbench now takes
   edges only from 1 ns on.

Leakage current still settling
   At tt the switched rail still drifted by 6.7 mV in the last 0.5 us of a
   2 us power-down, because the leakage that charges it is below 1 nA. The
   current is defined as the average over that window, the drift is printed
   beside it, and the row judges it at ff, 125 C, where the rail has settled
   (drift below 1 uV).

Wake read at the wrong time-step tolerance
   With ngspice's trtol set back to its default of 7 for the whole run, to
   save time, the switched rail at ss read settled in 5.9 ns against 7.2 ns,
   and the peak current 58.6 uA against 76.1 uA, at the trtol of 1 that
   ngspice sets for a deck with XSPICE devices (CI run of 48fec90 against a
   hand run of its deck at ss). The testbench now keeps trtol at 1 through
   the wake and sets 7 only once the clamps have let go, for the count,
   whose edges the run compares with its own waveform.
