Design failures
===============

Each note gives what failed, its cause and the fix now in the design.

Clock generator
---------------

The phases never toggled. Each gap delay had three inverters, so G1 and G2 came back inverted and the non-overlap latch held. The delay is now two stages (starved inverter on 100 fF, then a long-channel inverter).

CLKD fell 5.2 us after CLK at ss_cold, beyond the 1 to 5 us window. The p half of the 80 um delay stack was too weak. It is now 0.5 um wide, and t_d is 2.0 to 3.5 us over the corners.

The logic clock delay was a stack of four 20 um devices on each side. Its inner nodes float while the stack is off, and the gate step at each CLK edge lifted them through the gate capacitance: at slow MOS, wcs passives, 1.3 V and 0 C the NMOS inner node reached 2.8 V, 1.9 V across one 1.5 V device, and the PMOS inner nodes sat 0.7 V above VDDA with their junctions forward-biased. It showed in a whole-circuit run that stopped 78 ns after a rising CLK edge, while that node fell back from 2.8 V. Each side is now one 80 um device. At tt, ss_cold and ff_hot the clkgen rows still hold, with CLKD 2.3 to 3.8 us after CLK (``signoff sim signoff/bostra.toml clkgen --corner tt,ss_cold,ff_hot``).

Capacitor array
---------------

The small-signal array bench read both bit values 0.57% low at the typical corner with no mismatch. The first switches were n devices, and an off n switch with its gate and one terminal at ground (a VBE block on LINE_Z) conducts in weak inversion. It coupled LINE_Z into LINE_L by 0.09% at tt and 3.4% at ff_hot through the 0.6 Mohm diode impedance, and in the transient the same leakage droops LINE_L under the idle blocks in phase 2. Longer channels made it worse (the lv devices leak more at l = 1 um than at 0.13 um). The switches to LINE_L and to the LINE_H bus are now p devices, held off with their gates at VDDA because no bottom plate rises above 0.62 V, and the VBE switch and the LINE_Z bus switch are t switches whose middle node is pulled to VDDA when off. The error is now 0.004% to 0.018% at the three corners.

Comparator
----------

The first comparator was a PMOS-input StrongARM behind a preamplifier with cross-coupled loads, and a NOR hold latch. Clip runs gave a wrong code (12 against 5.1 at tt, 5 against 0 at ss_cold). In a bench of its own the comparator misread inputs of 10 mV at ss_cold and held the wrong state after the strobe. Three faults added up. The cross-coupled loads pulled the preamplifier outputs to 0.05 to 0.18 V, where the latch inputs had about 1.1 V of overdrive and no gain. As the strobe ended, the losing output picked up the charge of its LX node through its cross p device and set the hold latch the wrong way. At ss_cold the stack of tail, input, cross p and cross n devices at 1.1 V had too little loop gain to regenerate, and both outputs sat at 0.56 V. The comparator is now a PMOS-input first stage with a mirror load and a second stage with a 50 nA pull-up, followed by a master latch that is transparent while STROBE is high and a slave latch that takes its state as STROBE closes. It decides 3 mV correctly at every corner.

A first version of that comparator had one static latch, transparent through phase 1. Near balance (during the start-up wait the integrator sits at zero) BIT hovered between levels and crossed the logic's input threshold at the phase edges. Each crossing is an event for the XSPICE bridge, and the whole-circuit runs took twice the CPU of a run with the logic input held constant and stopped with "timestep too small" at those edges, where the run with the input held constant did not. STROBE is now a window of about 1 us that opens one gap after CLK falls and closes when the CLKD delay node passes a third of the supply, 0.8 us before the logic samples BIT. BIT changes once a cycle, as the window closes.

Bipolar core and simulation
---------------------------

Whole-circuit transients stopped with "timestep too small" on an npn13G2 of the core or the bias, at a phase edge or as EN rose, at corners and temperatures that changed with every small edit. The kicks come from the phase 1 return switches, which move LINE_L by up to 80 mV while the top plate floats. A 200 fF cap_cmim on each transistor node of the core removed one case and not the others. ``cshunt=1e-16`` (0.1 fF on every node, including the model's internal ones) with ``abstol=1e-11`` removed more, and backward Euler removed the rest but ran more than twice as slow. A single diode-connected npn13G2 with kicks down to -0.66 V never failed, and every failure had the XSPICE logic in the deck, so the comparator output was made to change once a cycle (see the comparator note). The whole-circuit decks keep ``cshunt`` and ``abstol`` on gear of order 2. With them ``clip`` converts at every corner. ``power`` still stopped at 0.69 ms with a 5 us step cap and converts with 2 us, and backward Euler on that deck crashed ngspice with a heap corruption ("corrupted size vs. prev_size"). The 256-cycle ``conv`` run stopped at 27.1 ms, about 200 cycles into the conversion, with a 5 us step cap, and completes with 2 us or 3 us (code 140 against 140.44). The deck uses 3 us. A later enable (30 us) and 1 fF of cshunt stopped earlier. These settings and step caps were later removed, once the causes below were found.

The first whole-circuit decks took about 6,800 time points a cycle. With ``tran 20n`` ngspice caps the step at 20 ns. The decks now give a 5 us maximum step.

The whole circuit then took about 17 CPU seconds a cycle. ngspice forces trtol to 1 for the whole circuit once XSPICE devices (the d_cosim logic and its bridges) are present, and only ``set xtrtol`` overrides it. With ``xtrtol=5`` a 16-cycle conversion took 1.66 times less CPU, but the clip bench then read 12 against 5.1 at tt, where the same deck without it read 5, and the supply current mean read 5.6 times high. The decks keep the XSPICE value, and ``conv`` stays above the 20 CPU minutes that the plan allows.

Whole-circuit numerics
----------------------

The step caps and tolerances above only moved the failures, so they were traced with short reproducers. The committed ``clip`` deck at slow MOS, wcs passives, 1.3 V and 0 C stopped at 0.6875 ms, and the 16-cycle ``power`` deck with a 5 us cap stopped at the same instant. With the XSPICE logic replaced by fixed sources the power deck still stopped at 0.6875 ms, naming the node VBP, so neither the logic nor the named npn13G2 was the cause.

The clock source was. The 0.6875 ms point is the sixth rising CLK edge. ngspice's PULSE source finds its place in the period with floor((t - td)/per), and for td = 62.5 us and per = 125 us that quotient evaluates to 4.999999999999999 there. The source then believes it sits at the end of the previous period and asks for a breakpoint 1.4e-20 s later, which forces a step below the smallest one allowed (1e-11 of the maximum step) and ends the run, whatever the circuit does. The clock is now an explicit PWL source with every edge written out (``benches/stimulus.inc``, generated by ``benches/stimulus.py``). The same power deck then ran its 4.4 ms.

The operating point at full supply failed gmin and source stepping in every whole-circuit deck, and ngspice fell back to its transient operating point. With the XSPICE logic in the deck that sequence repeated for each settling of the event-driven nodes. The 16-cycle power deck spent more than 5 CPU minutes in five operating points before its first time step, and the latches then started wherever the fallback left them. Both supplies now ramp from zero in ``benches/harness.inc``, so the operating point is the unpowered circuit.

The remaining stops all came after Newton had failed at every step down to 6e-18 s, at instants that moved with settings that change no physics. Three kinds were seen:

- during a 100 us supply ramp, with EN already high or with a CLK edge at partial supply, at 19.5 to 104 us depending on abstol, chgtol, cshunt, trtol, pivrel and the integration method;
- as EN passed about 0.33 V at full supply;
- about 70 ns after a rising CLK edge, where phase 2 connects the array to LINE_H and LINE_Z (2.4376 ms with chgtol 1e-13 and trtol 7 at tt, 2.6876 ms with trtol 7 at fast MOS, wcs passives, 1.1 V and 70 C, 3.9376 ms with the decks' present settings at slow MOS, wcs passives, 1.3 V and 0 C). The last one was saved node by node. It fell while the inner node of the logic clock delay stack came back down from 2.8 V, the circuit fault described under Clock generator. That stack is gone, but the same deck then stopped at 1.6876 ms, 88 ns after a rising edge, and the 16-cycle power deck at tt stopped at 3.3126 ms, so the stack was not the cause. With the step capped at 1 us or 2 us, or at reltol 5e-4, both decks passed the instants where they had stopped. The decks use the 1 us cap, the cap of the reference run. With it, and the default chgtol, clip at that crossing still stopped at 3.1876 ms, 88 ns after a rising edge, and clip at tt at 0.8126 ms, 76 ns after one.

Because each stop falls at a fixed instant for a given deck, corner and setting, every deck then kept the settings under which it had run through at each corner that it runs: conv and power the 1 us cap with the default chgtol (power 1.18 uW at tt), and clip the 5 us cap with chgtol 1e-13, under which it ran to its end at tt, ss_cold and ff_hot in the CI run on 44d8246 (that run was stopped before it finished, and its codes were not read). The 256-cycle conversion stopped at 4.5626 ms with its settings, after 12.69 ms with chgtol 1e-13 and 2.81 ms with a 5 us cap, so that was a choice of settings and not a cure. The cause and its fix follow below.

The stop at the EN threshold was taken apart on a 14-second reproducer (the conversion deck, EN ramped over 20 us, trtol 7, chgtol 1e-13). The last accepted step was 1.93 us long while EN rose 0.12 V, and no node moved fast. Five times the Newton limit, gmin 1e-15, vntol 1e-7, trapezoidal integration and the KLU solver all stopped at the same 115.43 us, while trtol 1, reltol 1e-4 or a 1 us cap ran through. The accepted point after a step that long is therefore no valid start for the next one, and the cure is in the step control. The decks keep the trtol of 1 that ngspice sets for XSPICE devices, and ``xtrtol`` is no longer set. ``cshunt`` and ``abstol=1e-11``, which were there only to dodge the failure, are gone. The supplies ramp over 10 us and EN rises at 20 us, so no CLK edge and no start-up falls inside the ramp. Even so, with the rebuilt clock delay the 16-cycle clip stopped at 1.98 us inside the ramp at slow MOS, bcs passives, 1.1 V and 0 C, and at 20.3 us as EN rose at slow MOS, wcs passives, 1.3 V and 0 C. The enable source now carries a point every 0.25 us for the first 40 us, and each point is a breakpoint, so the step stays short while the supplies, the bias and the OTA start. Both runs then passed their start (checked to 0.3 ms). chgtol is 1e-13, ten times the default, because the default charge floor sets the step of every small node and the tenfold floor halved the Newton iterations of a 12-cycle run.

Settings that change the step were checked against a reference run at reltol 1e-4, trtol 1, the default chgtol and a 1 us cap. With the decks' settings the predicted code of the tt run moves by 0.018 LSB of a 16-cycle conversion (5.112 against 5.130), and the code itself is the same:

.. list-table::
   :header-rows: 1

   * - 16-cycle clip
     - settings
     - code, VBE, delta-VBE
     - reference
   * - tt, earlier comparator, schematic array
     - reltol 1e-3, trtol 7
     - 5, 522.269 mV, 47.4444 mV
     - 5, 522.268 mV, 47.4451 mV
   * - slow MOS, wcs, 1.3 V, 0 C, drawn array
     - reltol 1e-3, trtol 7
     - 0, 571.324 mV, 43.0067 mV
     - 0, 571.324 mV, 43.0066 mV
   * - tt, drawn array, earlier clock delay stack
     - the decks' settings (reltol 1e-3, trtol 1, chgtol 1e-13)
     - 5, 522.273 mV, 47.4408 mV
     - 5, 522.281 mV, 47.4576 mV

The earlier conversion run printed "XSPICE time is behind vtime" 27 times, each time the logic had already run through a time step that ngspice then rejected. The CI run on 83b7cda (conv until its stop, clip at three corners, power) printed it nowhere. The clip run of the present decks at ss_cold printed it three times, each at a falling CLKD edge (3.78 us after CLK), with the logic ahead by 0.03, 0.46 and 0.20 ns. The logic samples BIT 0.8 us after BIT has settled, and changes its outputs in phase 1, about 58 us before the array uses them, so an edge taken under a nanosecond early cannot change a decision.

Every stop ends the same way. In ngspice's transient loop (read in a stored copy of its ``dctran.c``, not checked against the version 45 sources) a step whose Newton iteration fails is cut by eight and tried again from the last iterate of the failed attempt, not from the last accepted point, so a Newton iteration that has wandered off takes every smaller step with it down to the minimum. That explains why a stop never recovers. It does not say why the first iteration fails; that is found below.

The clip deck at tt with the 1 us cap and the default chgtol, which had stopped at 0.8126 ms, was run again outside signoff with every node saved and, after the stop, ngspice's ``show`` of the npn13G2 that the message named (``xdut.xcore.xqa0``). It stopped at the same instant (0.812571 ms, with 1,212 Newton iterations since the last accepted point), and every operating value of that device (vbe, vbc, ic, ib and the rest) read NaN. The iterate from which the retries start therefore holds NaN, and no smaller step can converge from it. The NaN may have been reached in any device of the circuit, and no run showed which one produced it first.

The cause. The accepted points of that run (every node saved) show how the stop comes about. From the rising CLK edge at 812.52 us the step grew by doubling to 19.6 ns while G1S, the starved node of the phase 1 gap delay, ramped slowly from 0.03 V to 0.35 V, and no node moved fast. The next step had to cross the threshold of the G1 inverter and, with it, the chain of fast edges that follows within a nanosecond or so (G1, A2, E2B, PH2E, L2B, L2, PH2B, PH2, and the phase 2 switches of the array, which tie it to LINE_H and LINE_Z). Newton failed on that step. The kit's MOS models and rhigh are OSDI devices, and ngspice evaluates them at the last iterate, so each retry starts them from the failed one, while the built-in npn13G2 predicts from its accepted states (read in stored copies of ``osdiload.c`` and ``vbicload.c``). With Sparse 1.3 that iterate held NaN. With KLU the same reproducer stopped at the same instant and printed, during the retries, the rhigh warning that a terminal voltage exceeded its vmax, so the iterate had run off to large values there. Four times the Newton limit (``itl4=40``) also stopped at the same instant. The other stops read the same way: the 16-cycle power deck with trtol 7 stopped about 70 ns after a falling edge, at the end of the G2S ramp, as PH1B fell and STROBE opened; a clip run at ss_cold with KLU stopped 90 ns after a rising edge, after accepted steps of 1.6, 3.2 and 6.4 ns on the G1S ramp with G1 already falling. Voltage-based truncation (``newtrunc``) stopped that run at the same instant. The steps were chosen by the truncation error of the slow ramp, which cannot see the chain about to fire.

The fix is in the drive. The clock source now carries a point every 5 ns for 0.2 us after each edge, then at 0.25, 0.3, 0.4 and 0.5 us (``benches/stimulus.py``). Each point is a breakpoint, after which ngspice takes at most a tenth of the distance to the next point, so the step stays under a few nanoseconds while the gap ramp fires the chain, at every corner (the gap is 53 to 90 ns). A first version with points 20 ns apart let the 0.8126 ms reproducer run through to 0.9 ms, and clip at tt, ss_cold, ff_hot and the four crossings and power at tt all ran to their end with Sparse 1.3, but a KLU clip run at ss_cold stopped as above, where the step had grown to 6.4 ns on the ramp. With points 5 ns apart that run passed the instant and ran to 3.6 ms.

The start needed the same. Clip at slow MOS, bcs passives, 1.1 V and 0 C stopped at 20.36 us: the enable source had no point inside its 1 us edge, the step grew to 172 ns while EN rose to 0.4 V, and the next step crossed the turn-on of the bias. The enable source now carries a point every 5 ns through its edge and the microsecond after it, and one every 0.25 us to 60 us, just before the first CLK edge.

With both sets of points, KLU, chgtol 1e-13 and a 5 us cap, every 16-cycle deck ran to its end: ``signoff sim signoff/bostra.toml clip`` at tt (code 5 against a predicted 5.130, VBE 522.28 mV, delta-VBE 47.458 mV), ss_cold (0 against a clipped 0) and ff_hot (15 against a clipped 15), ``power`` at tt (code 5, 1.179 uW), and clip at the four crossings (``make crossings``), each in 91,600 to 93,300 Newton iterations and 7.0 to 7.6 minutes with nine runs at once on the eight cores. None printed "XSPICE time is behind vtime". The 256-cycle conversion (``signoff sim signoff/bostra.toml conv --corner tt``) stopped at 1.441 ms, 3.8 us after a rising edge, where no point lies. Its accepted steps had grown to 0.6 us on the slow ramp of CD1, the 0.8 pF node of the logic clock delay; one step carried CD2, CD3 and CLKD through their whole edges, the next one took TRIP and TRIPN halfway, and the one after that failed in Newton. The charge floor of chgtol 1e-13 is more than the whole swing of any node under about 100 fF, so the step control could not see those edges. The same deck to 4.4 ms passed that instant with the default chgtol and the 5 us cap (136,882 iterations, 640 s) and with chgtol 1e-13 and a 1 us cap (95,126 iterations, 433 s), four runs at once. The decks now keep the default chgtol, so that the step control sees the logic nodes, with a 1 us cap, so that no step crosses a whole ramp of the clock generator, and KLU, which factors this matrix about five times faster than Sparse 1.3 (11 s against 60 s of factor time over 50,000 to 68,000 iterations).

With the present settings, in the CI run on 4ac068f (``.ci/run`` on a clean clone with an empty HOME), every whole-circuit deck ran to its end: clip at tt read code 5 against a predicted 5.130 (VBE 522.281 mV, delta-VBE 47.4577 mV), at ss_cold 0 against a clipped 0 and at ff_hot 15 against a clipped 15, power at tt read code 5 and 1.176 uW, and conv at 37 C read code 140 against a predicted 140.11, an error of 0.11 LSB (VBE 504.711 mV, delta-VBE 49.098 mV), in 1,085,463 Newton iterations and 86.9 minutes. The 16-cycle decks took 137,400 to 141,400 Newton iterations each. Clip also ran to its end at the four crossings, reading the clipped code at each in 132,000 to 146,000 iterations (``make crossings``, four runs beside the conversion of that CI run, ``doc/crossings.rst``).

The clip run at tt agrees with the reference run (reltol 1e-4, trtol 1, the default chgtol, a 1 us cap, Sparse 1.3, clock points 20 ns apart) on the code and the sampled line voltages:

.. list-table::
   :header-rows: 1

   * - 16-cycle clip at tt
     - settings
     - code, predicted code, VBE, delta-VBE
     - reference
   * - present comparator, clock delay and drawn array, CI run on 4ac068f
     - the decks' settings (reltol 1e-3, trtol 1, default chgtol, KLU, 1 us cap, points 5 ns apart)
     - 5, 5.130, 522.281 mV, 47.4577 mV
     - 5, 5.130, 522.281 mV, 47.4576 mV
   * - the same, ``signoff sim``
     - chgtol 1e-13, KLU, 5 us cap, points 5 ns apart
     - 5, 5.130, 522.28 mV, 47.458 mV
     - the same reference
   * - the same, outside signoff
     - trtol 7, chgtol 1e-13, Sparse 1.3, 5 us cap, points 20 ns apart
     - 5, 5.112, 522.272 mV, 47.4409 mV
     - the same reference

The same CI run printed "XSPICE time is behind vtime" six times in the 16-cycle decks (three in clip at tt, one in each other run), each at a CLKD edge (2.3 to 3.8 us after a CLK edge), with the logic ahead by 0.01 to 0.22 ns; the crossing run at slow MOS, wcs passives, 1.3 V and 0 C printed it three times, at falling CLKD edges, ahead by 0.12 to 0.61 ns, and the other crossings not at all. The conversion printed it 13 times, each 2.95 us after a falling CLK edge, at a falling CLKD edge, with the logic ahead by 0.01 to 0.43 ns. As above, the logic samples BIT 0.8 us after BIT has settled and its outputs are used about 58 us later, so an edge taken less than a nanosecond early changes no decision.

trtol 7 (``xtrtol``) was tried again on the present comparator. The 16-cycle clip at tt read code 5 against 5 in the reference run (reltol 1e-4, trtol 1, the default chgtol, a 1 us cap), with the same line voltages as the run at trtol 1, and took 253 s against 329 s. The 16-cycle power deck with it stopped at 3.875 ms, as STROBE opened about 70 ns after a falling edge, with Sparse 1.3; the same deck with KLU ran through. With clock points 20 ns apart, runs at trtol 7 stopped once in seven and runs at trtol 1 once in fourteen (the KLU clip at ss_cold above). The counts are small, but trtol 1 keeps the steps shorter through every edge, so the decks keep it and the 5 ns points.

The conversion time was attacked four times, each on the 16-cycle decks at tt. With trtol 7 and the default chgtol a cycle took 1,928 Newton iterations, about 45 CPU minutes for conv, but clip stopped at ss_cold and at a crossing. chgtol 1e-13 halved the iterations (11,831 against 22,323 over the first 12 cycles), but conv then stopped at 12.69 ms and clip at ss_cold at 3.13 ms in CI. reltol 2e-3 took 13,111 iterations over the same 12 cycles, and was neither checked against the reference nor kept. The fourth attempt took KLU, which cut the factor time fivefold, and chgtol 1e-13 again with the clock points and a 5 us cap, at about 93,000 iterations and 7.3 minutes for a 16-cycle deck, but the conversion stopped at 1.441 ms as described above, so the tenfold chgtol was dropped again. With the present settings conv took 1,085,463 iterations and 86.9 minutes in the CI run on 4ac068f, more than four times the 20 minutes of the plan, so conv_cpu_time stays open in ``signoff/pending`` with that figure. The 5 ns points raised a 16-cycle deck from about 68,000 iterations (points 20 ns apart) to 93,000, and the default chgtol raised it to about 139,000; both are kept, because the decks stopped without them.

With the earlier comparator the crossing read code 2 with trtol 7 against 0 in the reference. One of the two wrong ones was decided on an integrator output of -83 mV, the comparator fault described under Comparator, and the rebuilt comparator reads 0.

CI time and the whole-circuit step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI ran out of time. The 256-cycle conversion took 73 minutes in the CI run on 1adca57 and did not finish within its 118 minutes on a machine of the same kind where a device load cost twice as much, and that ``.ci/run`` took 128 minutes against the 120 that a submission may take. Device loads were 89% of the time, with about 4 Newton iterations for each time point and 19% of the time points rejected.

The cost of one cycle was taken apart on the 16-cycle power deck at tt, stopped and resumed at fixed instants of cycle 17 with ``rusage`` between (3,869 iterations in the cycle, committed settings of cdbfba9):

.. list-table::
   :header-rows: 1

   * - after the edge
     - rising edge
     - falling edge
   * - 0 to 20 ns (the CLK edge and the first phase edges)
     - 343
     - 430
   * - 20 to 200 ns (gap ramp, phase chain, first settling)
     - 822
     - 714
   * - 0.2 to 5 us (settling, CLKD, STROBE and the logic's outputs)
     - 450
     - 873
   * - 5 us to the next edge
     - 166
     - 126

Most of the iterations fall on the few events of a cycle, and few on the points of the comb.

.. list-table::
   :header-rows: 1

   * - attempt (16-cycle power deck at tt, ``benches/stimulus.py`` and the decks of cdbfba9 otherwise)
     - Newton iterations
     - accepted, rejected points
     - code, predicted code, VBE, delta-VBE
   * - as committed on cdbfba9 (points 5 ns apart to 0.2 us, trtol 1)
     - 141,066
     - 35,346, 6,216
     - 5, 5.113, 522.272 mV, 47.4414 mV
   * - 1a: points 5 ns apart only from 40 to 120 ns after the edge ends, and at 0.15 to 0.5 us
     - 130,950
     - 29,714, 6,464
     - 5, 5.113, 522.272 mV, 47.4414 mV
   * - 1b: the same with points at 0.3 and 0.5 us only
     - 129,956
     - 28,878, 6,560
     - the same
   * - 1c: points 10 ns apart to 0.2 us
     - 131,759
     - 29,788, 6,469
     - 5, 5.113, 522.272 mV, 47.4413 mV
   * - 2a: gap delays as six inverters of 0.15/0.3 um by 5 um, so that no slow ramp feeds the phase chain, and no points after the edges
     - 139,634
     - 27,678, 8,482
     - 5, 5.113, 522.272 mV, 47.4413 mV
   * - 2b: the same with points at 0.1, 0.2, 0.3 and 0.5 us
     - 138,378
     - 28,251, 8,259
     - the same
   * - 3a: reltol 2e-3 with the points of 1b
     - 110,507
     - 24,814, 5,295
     - 5, 5.113, 522.272 mV, 47.4413 mV
   * - 3b: ``itl4=6`` with the points of 1b
     - 129,956
     - 28,878, 6,560
     - the same as 1b, so no step had needed six iterations
   * - 4a: trtol 7 (``set xtrtol=7``) with the points of 1b
     - 83,201
     - 19,189, 2,842
     - 5, 5.113, 522.272 mV, 47.4413 mV, 1.1735 uW
   * - 4b: trtol 7 with the gap delays of 2a and no points
     - 77,015
     - 14,841, 3,924
     - the same code and lines, but 1.828 uW against 1.176 uW

The comb of attempt 1 removed a fifth of the time points and only 7% of the iterations, because points between events converge in one or two iterations. The inverter chain of attempt 2 ran through without points at tt, which shows that the slow gap ramp was what needed them, but it cost as much. Newton never needed six iterations (3b), so the rejected points are the step control's own, and a looser step control is the lever. trtol 7, which ngspice uses in every deck without XSPICE devices (the model's charge transients among them), took 41% of the iterations away. With the chain and no points (4b) the mean supply current came out 55% high while codes and lines held, so the points stayed where the chain fires.

With trtol 7 and points 5 ns apart from 30 to 120 ns after the end of each edge, the reference comparison held, and the 256-cycle conversion ran in 35.8 minutes (609,736 iterations against 1,087,641) with the code and lines of the CI run on 1adca57 (code 140 against 140.11, VBE 504.711 mV, delta-VBE 49.098 mV, ``signoff sim signoff/bostra.toml conv --corner tt`` on 58c9679):

.. list-table::
   :header-rows: 1

   * - 16-cycle clip
     - settings
     - code, predicted code, VBE, delta-VBE
     - reference
   * - tt (clip deck of cdbfba9), ``signoff sim`` on 58c9679
     - reltol 1e-3, trtol 7, default chgtol, KLU, 1 us cap, points 5 ns apart from 30 to 120 ns
     - 5, 5.130, 522.281 mV, 47.4576 mV
     - 5, 5.130, 522.281 mV, 47.4576 mV (reltol 1e-4, trtol 1, the table above)
   * - slow MOS, wcs, 1.3 V, 0 C (clip deck of cdbfba9), ``signoff sim crossings/crossings.toml`` on 58c9679
     - the same
     - 0, 0, 571.309 mV, 42.9848 mV
     - 0, 0, 571.309 mV, 42.9850 mV with the settings of cdbfba9 on the same cells

The clip deck with the saturating kick also ran through at the three corners with those settings (on 375bc69). In the CI run on 4f51daa, with the narrower input chopper, top switches and crossbar of the supply-shift work, two of the three 128-cycle agreement conversions stopped with "timestep too small", at tt at 5.00011 ms and at ff_hot at 3.5001 ms naming ``xdut.xbias.xqs1``. Both stops fall about 0.1 us after a falling CLK edge, inside the window of points, where phase 1 starts and STROBE opens, the instant at which a power deck with trtol 7 had stopped before. A run that stops is worse than a slow one, so trtol 7 and the narrower window were taken back, and the decks keep the settings of cdbfba9. conv and CI stay above their aims in ``signoff/pending``. What remains to try is a step control that sees the STROBE and phase 1 edges without the tight tolerance everywhere, for example trtol 7 with points through the whole phase 1 start, checked over many more runs than a CI run gives.

The clip deck that drives the integrator to a rail before its conversions (``benches/clip.sp``) first stopped at ss_cold at 3.75001 ms, 10 ns into a falling CLK edge in cycle 13 of the first conversion, with "timestep too small" naming ``xdut.xbias.xqs1`` after rhigh vmax warnings in the retries, the runaway iterate described above (117,028 iterations, settings of cdbfba9). With the kick 4 us earlier the same corner ran to its end (``signoff sim signoff/bostra.toml clip --corner ss_cold`` on 8d263cf, 192,675 iterations), and with trtol 7 and the narrower window too (on 375bc69, 108,745 iterations).

Another attempt loosened reltol and trtol together and kept the full window of points. The 16-cycle power deck at tt (copies of the run folder of the CI run on 41f9aaa, run outside signoff, seven at once on the eight cores) gave:

.. list-table::
   :header-rows: 1

   * - 16-cycle power deck at tt
     - Newton iterations
     - CPU s
     - code, predicted code, VBE, delta-VBE, power
   * - the decks' settings (reltol 1e-3, trtol 1)
     - 141,302
     - 541
     - 5, 5.11301, 522.272 mV, 47.4415 mV, 1.17565 uW
   * - trtol 2
     - 129,037
     - 503
     - 5, 5.11282, 522.272 mV, 47.4413 mV, 1.17312 uW
   * - trtol 3
     - 116,933
     - 452
     - 5, 5.11291, 522.272 mV, 47.4414 mV, 1.1764 uW
   * - trtol 4
     - 111,260
     - 449
     - 5, 5.11301, 522.272 mV, 47.4415 mV, 1.18 uW
   * - reltol 2e-3
     - 124,207
     - 493
     - 5, 5.11287, 522.272 mV, 47.4414 mV, 1.1739 uW
   * - reltol 2e-3, trtol 2
     - 107,501
     - 428
     - 5, 5.11302, 522.272 mV, 47.4415 mV, 1.17783 uW
   * - reltol 2e-3, trtol 3
     - 99,857
     - 392
     - 5, 5.11289, 522.272 mV, 47.4414 mV, 1.17285 uW

The last one takes 29% of the iterations away, which would bring conv to about 52 minutes, still above the 40 of the aim. The 128-cycle agreement deck, cut at 6.5 ms, ran through at tt and ff_hot with it and with reltol 2e-3 and trtol 2, while trtol 7 at reltol 1e-3 with the full window stopped at ff_hot at 2.5001 ms, 0.1 us after a falling CLK edge, naming ``xdut.xbias.xqs1``, as in the CI run on 4f51daa. With reltol 2e-3 and trtol 3 in the decks, clip at tt read the codes and lines of the reference comparison (first conversion 5 against 5.1303, VBE 522.26 mV, delta-VBE 47.456 mV, against 5.13031, 522.257 mV and 47.4557 mV in the CI run on 41f9aaa) in 139,657 iterations against 200,349, but clip at the crossing of slow MOS, wcs passives, 1.3 V and 0 C stopped at 2.69022 ms, 2.7 us after a rising CLK edge, as CLKD rises, again naming ``xdut.xbias.xqs1`` (``signoff sim crossings/crossings.toml clip --corner ss_wcs_1v3_0c`` on the working tree of 40df0a6 with the two settings). So the looser step control moves the stop from the phase edges to the CLKD edge, and the decks keep the settings of cdbfba9. Every setting tried that saves more than a tenth of the iterations has now stopped a run somewhere, and the conversion time stays in ``signoff/pending``.

The CI run's wall time was the conversion plus the planted faults, which signoff runs after the rows: in the CI run on 41f9aaa the rows took 5,259 s and the faults 1,311 s, nearly all of it in the three nominal model runs of ``bias_mirror_short``, each of which ran its seven charge transients one after another in one ngspice process. The model now runs each charge transient as a deck of its own, with the core and comparator decks beside them, four ngspice processes at a time, each on one thread. The nominal run at ff_hot took 199 s of wall time against 628 s for its charge deck alone in that CI run, with the same supply shift (0.077798 C against 0.0777976 C, ``signoff sim signoff/bostra.toml model --corner ff_hot --samples 0`` on the working tree of 40df0a6 with the change).
In the CI run on 9b87db6, which carries that change, the faults took 436 s and the whole run 80.4 minutes, with conv at 72.8 minutes (4,365 s of analysis, 1,083,110 iterations, code 140 against 140.115).

Where the time goes was measured once more on the 16-cycle power deck at tt, from the run folder of that CI run, outside signoff. With the 240 MOS of the 24 switch cells' decoders (the D, V and VP inverters and the BUSY gate) replaced by ideal behavioural sources of the same logic, the deck took 140,019 iterations against 141,302 and 368 CPU s against 523 s, the two run side by side on an otherwise idle machine, with code 5 against 5.127, VBE 522.283 mV and delta-VBE 47.4551 mV. The iterations hardly change, so the time follows the number of evaluated MOS: the decoders, a third of the circuit's MOS, cost 30% of the time. This is no design change, only a measure of the lever: a switch cell whose gates come straight from the logic would save up to that much, which by the same ratio would bring conv to about 51 minutes, still above the 40 of the aim. Because the supply shift also needs that cell redrawn (failures note on the supply shift), both items point to the same next step.

That cell is now redrawn with 9 MOS against 16. D drives one inverter for the delta-VBE switch, V gates the T switch directly, and the idle hold is a series pair of p devices gated by V and D, which conducts only while both are low, so no decode gate is needed. Its on-conductance is 1.3 uS against 11.2 uS, which settles an idle block's 180 fF plate in about 0.15 us of the 62 us half cycle, and the on and off pattern of every mode in both phases is that of the old cell (a scratch deck of both cells at tt). The array has 221 MOS against 389. On the 16-cycle power deck at tt, the two cells run side by side, the analysis took 388.7 CPU s against 517.1 s, with 144,341 iterations against 141,302, code 5 against 5.118 predicted (5.113 with the old cell), VBE 522.27 mV, delta-VBE 47.445 mV and 1.173 uW against 1.176 uW (``signoff sim signoff/bostra.toml power --corner tt`` on copies of the working tree of d55fef9 with each cell). An iteration costs 26% less, which would bring conv to about 55 minutes, still above the 40 of the aim.

In the CI run on 209daec, the first with that cell, the model's charge transient of the agreement bench at ss_cold and 37 C stopped 2.14 us into its 10 us supply ramp, with "timestep too small" at ``xbias.xqs1``, and model_agreement had no value there. Every other row passed, and conv took 3,938 s of analysis (1,088,997 iterations), code 140 against 140.204. The same deck ran through with a 20 us ramp, and with a tenfold gmin or a 1e12 ohm shunt on every node, which were not kept because they load the diode lines, and with a step cap of 1 us it stopped as before. The model's decks now ramp the supply over 20 us, long before their first transfer at 1 ms.

The bench that meters the supply current of each block (``benches/power_blocks.sp``) first put a 0 V source in the VDDA branch of each block. At tt its 16-cycle conversion reached the bench's 30-minute limit, and a second run had not ended after 29 CPU minutes when it was stopped, where the same deck without meters takes 6.5. The cause was not found, because the run stops without a log of its steps. With a 1 ohm resistor as the meter, read through its current, it ran like the power deck, and the meters drop about 1 uV.

OTA
---

DC gain stuck at 67 dB with plain long NMOS loads, whose Early voltage is only about 2.5 V at l = 20 um. The loads are now self-cascodes.

Mirror errors of 18% and an output common-mode error of 16 to 22 mV came from narrow-width effects at nanoamp currents in width-ratioed stacks. Every mirror is now made of identical unit devices.

Phase margin was 42 degrees at feedback factor 1 with plain Miller compensation, because of the right-half-plane zero and the input-pair gate capacitance that loads the output in reset. A rhigh nulling resistor (l = 500 um) fixes it at both ff_hot and ss_cold. A 2 Mohm resistor had given 43 degrees at ss_cold, where rhigh is 25% high.

The outputs could stick high when the common-mode feedback acted through the input-pair tail and a high input common mode starved the pair. The feedback now injects its reference current straight into the first-stage nodes, with pull-up margin.

Offset sigma was 1.27 mV with weak-inversion NMOS loads carrying 1.5 times the input current. Larger load bottoms and a smaller reference share bring it to 0.75 mV, still above the 0.5 mV that the plan budgets.

Bias
----

IOTA came out at 65 nA instead of 50 nA, because the lv NMOS drain current rises about 30% with drain voltage even at l = 10 um. The sinks are now cascoded from a stacked-diode reference.

I_u was 17% high at ff_hot, because off NMOS kick devices of the start-up leaked into VBP. The kick devices are now p devices.

I_u moved 1.3% from 1.1 to 1.3 V, about 0.09 C of the 0.1 C supply budget. The amplifier had a supply-dependent systematic offset. Its loads now run at the unit source's current density.

The start-up released at about 0.1 nA on slow ramps and took 0.8 ms to recover at ss_cold after a 1 ms ramp. A threshold latch now holds the kick until about half the final current flows. The latch first powered up in the wrong state, because its two pull-ups raced. A weak pull-up on the start node and capacitors on both latch nodes fix it.

The VBPC diode first ran in weak inversion and tracked process the wrong way, leaving only 0.13 V across the unit source at ss. It is now a long strong-inversion device.

Mismatch draws, OTA offset and block bias
-----------------------------------------

The OTA and the bias made their copies of kit MOS devices with ``m=``, so each group drew one mismatch sample. The kit scales the threshold sigma by 1/sqrt(m), but the width and length draws are taken once for the group. Every multiplied MOS of both cells is now a repeated instance (``XM3B_1`` to ``XM3B_5`` and so on). In ``bostra_ota`` these are the bias mirror and its NMOS diode (XMREF, XMNBT, XMNBB), the tail (XMTAIL), the loads (XM3T, XM3B, XM4T, XM4B), the output sources (XM7, XM8) and the common-mode tails (XM9, XM10). In ``bostra_bias`` they are the amplifier tail (XMTAIL), the sink reference (XMNC, XMN), the OTA and comparator sinks with their cascodes (XMOTA, XMOTAC, XMCMP, XMCMPC) and the VCM follower with its sink (XMFOL, XMFOLS). Without mismatch the ``ota_loop``, ``bias_loop``, ``startup`` and ``core`` figures are unchanged at tt, ss_cold and ff_hot.

The first ``ota_offset`` deck solved an operating point with the comparator on the integrator outputs. The operating point failed on some mismatch samples, with the comparator and without it. ngspice then fell back to a transient operating point that ended with VCM and the OTA bias still charging, and the outputs read 0.22 V against a VCM of 0.46 V. The deck now starts the circuit from a 100 us supply ramp and measures at 1.19 ms, and a 50 fF load stands for the comparator as in ``ota_loop``.

The OTA offset is still above the 0.5 mV of the plan's budget.

.. list-table::
   :header-rows: 1

   * - netlist
     - samples (seeds)
     - mean
     - sigma
     - range
   * - repeated instances
     - 30 (1 to 30)
     - -0.21 mV
     - 0.61 mV
     - -1.46 to +1.00 mV
   * - copies with ``m=``
     - 30 (1 to 30)
     - +0.23 mV
     - 0.46 mV
     - -0.67 to +0.95 mV

Both rows come from ``signoff sim signoff/bostra.toml ota_offset --corner tt --samples 30`` (``make offsets``). The two netlists draw different samples from the same seeds, and with 30 samples a sigma is known to about 13%, so the two figures do not show that the repeated instances raised the offset. The budget protects each half of a conversion from clipping, because before the chop a half balances at mu' shifted by 120 Vos / (VBE + 18 delta-VBE), which is 0.087 per mV. At 25 C and 45 C (mu' near 0.26 and 0.74) a half clips only beyond about 3 mV, five times the sigma, so the offset is not made a row.

The chopper removes the offset to first order. Chop changes at the falling edge of CLKD that starts cycle len/2, so phase 2 integrates 128 times at each chop state, and the forced bit 0 of cycle 0 does not change that count because phase 2 of cycle 0 still integrates. What remains comes from the end of the conversion. The last phase 2 (cycle 255) integrates 120 Cu of sum-node offset that no decision counts, and the threshold of the last decision, referred to the Cint charge, moves by Cint Vos (40 Cu). Together they move the code by 80 Vos / (VBE + 18 delta-VBE), or 0.058 LSB per mV at tt and 27 C, where the offset before chopping would move it by about 22 LSB per mV. The charge that the input chopper switches move at the change adds to this. ``ota_offset`` measures that charge as the step of the Cint voltages across the change (mean +25 uV, sigma 84 uV, about 0.002 LSB), and prints the sum as ``residue_lsb``. Over the same 30 samples the residue is +0.012 LSB mean and 0.034 LSB sigma (range -0.056 to +0.081 LSB), which is 1.3e-4 of mu' and about 0.005 C. VBE + 18 delta-VBE changes by less than 5% over the corners, so most of the residue is a constant that the trim at 37 C removes. The comparator offset is outside the choppers and is not part of this figure.

``ota_loop`` and ``array`` now bias each OTA from its own ``bostra_bias`` on the same supply, instead of an ideal 50 nA PTAT source and an ideal VCM. IOTA is then 50.2 nA at tt, 34.2 nA at ss_cold and 86.3 nA at ff_hot, and VCM is 411, 440 and 390 mV. The OTA rows still hold at every corner (``signoff sim signoff/bostra.toml ota_loop --corner tt,ss_cold,ff_hot``), with a DC gain of 81.7 dB or more and phase margins of 77.5 degrees (differential) and 76.3 degrees (common mode) or more, both at ff_hot. Over 10 mismatch samples at each corner (``signoff sim signoff/bostra.toml array``) alpha_error is at most 0.028% at tt, 0.034% at ss_cold and 0.020% at ff_hot. The unity-gain frequency in reset fell from 185 kHz to 127 kHz at ss_cold, below the 150 kHz of the plan's budget, because IOTA follows the bias to 34 nA where the ideal source gave 45 nA. Phase 2 still holds about ten time constants of the phase 2 loop (26.6 kHz) at ss_cold, and the OTA was not changed.

The array bench kept every plot of its 96 small-signal solves, and a run reached 1.48 GB. The deck now saves only the integrator outputs and frees every plot after its row of ``gains.txt`` is written, and a run peaks at about 0.1 GB. Each solve also spent 1000 Newton iterations before gmin stepping took over, because the deck set ``itl1=1000``. With the default of 100 the figures are unchanged. Run side by side at tt, the new deck took 152 s of CPU and the old one 135 s, and the difference is the bias cell.

Array bench with the integrator
-------------------------------

In the CI run on eba12fd the alpha_error row of ``signoff/bostra.toml`` failed on one of its 30 runs: mismatch sample 10 at tt read 8.25% against 0.1%, while the other 29 met it. signoff noted that an operating point of the array bench converged only by ngspice's transient fallback.

Cause. The sample reproduces (``signoff sim signoff/bostra.toml array --corner tt --samples 10`` on 4868e39): 47 of its 48 solves gave the usual gains, and the LINE_H solve at bit 1, pointer 7 gave 0.0215 where its neighbours gave 2.23. Every operating point of the deck starts Newton from nothing and needs gmin stepping. At that solve gmin stepping and source stepping both failed, and the transient fallback left both integrator outputs near 40 mV, the summing nodes and TOP near 7 to 44 mV, and VCM at 0.80 V, above its follower's gate (0.545 V), where the solve before it had the outputs, the summing nodes and VCM all at 0.395 V. It was first read as a second operating point of the static phase 2 configuration; the paragraph after the fix below shows that it is the last point of a fallback far too short for these nodes, not a dc solution. The LINE_Z solve of the same configuration, which only changes the ac sources, landed on the right state.

Fix. The deck now gives nodesets of 0.41 V, the common mode that bostra_bias gives (390 to 440 mV over the corners), on VCM, TOP, the dummy top plate, the summing nodes, the OTA's inputs and outputs and the integrator outputs, so Newton starts every solve near the converter's state. The solve include file now also keeps the operating point of every small-signal solve (``keepopinfo``) and checks it against a condition that each deck sets: on the array bench the outputs' mean must lie within 20 mV of VCM, the outputs within 50 mV of each other, and VCM between 0.25 and 0.6 V; on the drawn array alone TOP must lie between 0.25 and 0.6 V. A solve that fails stops the run with an error, so a gain of another state can no longer reach the figure. Without the nodesets the check stops sample 10 at that solve; with them no solve of the sample falls back to the transient, and the sample reads 0.0171%. Over the ten samples at tt alpha_error reads 0.0028% to 0.0268% (``signoff sim signoff/bostra.toml array --corner tt --samples 10`` on the commit that brings the fix).

The nodesets were not enough. In the CI run on 41f9aaa the check stopped mismatch sample 5 at ff_hot at the LINE_H solve of bit 1, pointer 7: gmin and source stepping failed there too, and the transient fallback again gave outputs at 0.17 and 0.28 V with VCM at 0.56 V. That fallback is not a dc solution. ngspice runs it for 10 us by default and keeps its last point as the operating point without a Newton solve at dc, and the summing nodes and TOP, which only the 1 Gohm resistors hold at dc, have time constants of milliseconds. The solve include file now sets the fallback to 30 ms in 10 us steps (``optran 1 1 1 10u 30m 0``), about ten of those time constants, and keeps the plain iteration, gmin stepping and source stepping ahead of it. At that solve the fallback then ends with the outputs at 390.1 and 387.2 mV and VCM at 388.3 mV, and a 100 ms fallback gives the same to 7 uV. The sample reads 0.0202%, among the 0.0167% to 0.0240% of the other nine samples at ff_hot in that CI run, and two of its 48 solves used the fallback and passed the check (the run folder of that sample, rerun by hand with the new deck). With both changes all 30 runs of the row read 0.0028% to 0.0268% at tt, 0.0023% to 0.0266% at ss_cold and 0.0167% to 0.0240% at ff_hot, and only sample 5 at ff_hot used the fallback (``signoff sim signoff/bostra.toml array --corner tt,ss_cold,ff_hot --samples 10`` on the commit that sets the fallback's length).

Array layout
------------

The first build of the drawing had 147 Metal3 minimum-area errors (M3.d) in Magic's own check and one Metal4 minimum-area error (M4.d). The gate contacts of the D and V inputs carried a via2 and a 0.3 um metal3 pad that joined no track, and the via stack that takes VSSA up to the dummy ring had 0.3 um metal3 and metal4 pads. The input gates now stop at metal2, and the stack has 0.6 um pads. The kit's KLayout deck then found no violation.

Comparator and clock generator benches
--------------------------------------

In its own bench at ss_cold the comparator read -1 mV after +200 mV as a one, and BIT crossed the logic threshold twice in one cycle. The slave latch read HOLDB, the output of the master's long-channel inverter, and its own feedback inverter was as strong as that inverter. While STROBE and the comparator's local STROBEB overlapped on the slow STROBE edge, the slave wrote its old state back into the master. The slave feedback inverter is now weak (0.15 um by 1 um), and the slave reads a buffer of its own.

With 2 fF wire loads added to the latch nodes, the first +1 mV decision at ss_cold came out as a zero. As STROBE closed, the charge of the old slave state landed on FEED, the master's own feedback node, just as the master began to regenerate. The buffer MASTER now stands between master and slave, so that charge lands outside the master loop.

Latches flipped by themselves in simulation when the time step grew. With no wire loads at ss_cold, BIT changed three times in a cycle with STROBE high. In mismatch sample 5 at tt (seed 5) the master, held by its own feedback, flipped in a quiet phase 2 with a 2 us step cap, and did not with 0.1 us. Each latch node now has its 2 fF wire load, and the comparator bench caps the step at 0.1 us. The whole-circuit decks step up to 3 to 5 us and were not checked for this.

STROBE opened 1.8 ns before phase 1 at tt, because the window was gated by G2, which falls a few gates before PH1B. It is now gated by PH1B and opens 5.4 to 7.3 ns after the first phase 1 line moves.

PH1E and PH2E reached 10% of VDDA only 0.2 to 0.4 ns before PH1B and PH2B had moved 10% at tt, because a single inverter separated them. Two long-channel inverters now drive each bottom plate pair, and the lead is 3.9 to 4.8 ns at the locked corners.

The first offset figure of the comparator bench came from a dc sweep after the transient. In mismatch sample 2 at tt that operating point found ``bostra_bias`` in its zero-current state (ICMP at 1.0 V, VCM at 38 mV) and read -5.3 mV, while the transient of the same sample decided +1 mV and -1 mV correctly. The offset is now taken in the transient from two slow input ramps in a phase 2, as the mean of the rising and the falling crossing of the second stage output. Any bench that takes figures from a fresh operating point must check that the bias has started, as ``bias_loop`` does.

A breakpoint of that ramp placed at the instant of a CLK edge stopped the transient at tt with "timestep too small" on node clk. The ramp now starts 2 us after the edge.

Error-and-noise model
---------------------

The model's first deck took the unit capacitances and the noise from an operating point of the integrator with the clock generator, and ran the charge transients from it. That operating point failed gmin and source stepping and came from ngspice's transient fallback, which returned a second solution with VCM at 0.75 V and the VCM follower off. The top switches then barely conducted, both top plates floated, and the noise across them read 1.3 mV with a spectrum falling as 1/f, the signature of a floating node. In the same run the 1.3 V transient started with the summing nodes at 0.04 V and read a balance of 0.654 against 0.566 at 1.1 V, and a mismatch sample at ff_hot stopped with "Transient op failed". Each charge transient now starts the circuit from a supply ramp and lets it settle for 1 ms in phase 1 with the reset closed before the first transfer, and the model fails a run whose integrator is not at zero at the end of the reset. The noise solves run in a deck of their own, without the clock generator, with the phases held by static lines and Newton started with VCM at 0.4 V. Every model deck writes out the VCM of its solves and fails when a bias sits outside 0.3 to 0.55 V. With the right operating point the noise across the top plates is 0.13 mV.

ngspice 45 refuses noise analysis under ``.options klu``, so the model decks use the default solver.

The core lines were first swept over temperature inside each DEM state, fourteen dc sweeps in all. Every sweep started with a fresh operating point, and the sweeps cost 41 s of CPU at five temperatures. One nested sweep over state and temperature, with the state set by behavioural sources, took 22 s, most of it in gmin stepping at each change of state. Three temperatures and a quadratic fit then served, because VBE and delta-VBE are smooth in temperature. Over 20 mismatch samples at each corner (``signoff sim signoff/bostra.toml model --samples 20`` on the commit that added the per-sample noise seeds) one sample at ff_hot stopped in that nested sweep, where Newton, gmin stepping, source stepping and the transient fallback all failed after a change of state, naming an npn13G2 of the bias. The core deck is now one transient at each temperature from the supply ramp, with the DEM state stepped every 5 us after 300 us, so that the switching is a physical transient rather than a jump between operating points. Its lines agree with the dc sweep to 1 uV at ff_hot, it ran through the sample that had stopped, and it takes about 30 s. The comparator offset is taken in the same transient, as the mean of the crossings of its second stage on a rising and a falling 40 mV ramp of 200 us each, because an operating point of its bias can also land on the zero-current state (see the comparator bench note above). In the CI run on 5ec3fef two of the twenty tt samples (15 and 20) stopped in that transient with "timestep too small", once at node MIR of the comparator as its gain stages regenerated on the rising ramp and once at an npn13G2 of the comparator's bias on the falling ramp, where the step had grown towards the 1 us cap. The comparator was then given a transient deck of its own at 37 C with the 0.1 us step cap of the comparator bench, which ran both samples through but stopped on sample 3 at ss_cold, at the bias's enable node, as the gain stages regenerated. The offset is now taken from a dc sweep of the comparator's input in a deck with the comparator and its own bias only, from an op that starts VCM at 0.4 V and is checked, which is what the model used in its first 120 runs without a stop. It reads -10.86 mV on tt sample 15, where the ramp read -10.85 mV, and takes about 3 s. The core deck holds the bias and core alone.

The first charge transient took its two charges from cycle 0 (bit 0) and cycle 1 (bit 1). In cycle 1 LINE_L sat 26 uV above its value in cycles 0 and 2 at ff_hot, and 37 uV at ss_cold 1.3 V, because the array's off switches leak into the 0.6 Mohm diode node in a pattern that follows the bit value. The charges now come from cycles 1 and 2, and the model subtracts the line terms of each transfer with the lines that the transfer itself saw.

The supply shift of the balance read 0.109 C at ff_hot with cycles 0 and 1, and 0.125 C with cycles 1 and 2, against the 0.1 C of the specification, while tt read 0.023 C and ss_cold 0.061 C. Both transfers lost about 100 uV on Cint from 1.1 V to 1.3 V, whatever the bit value. A run at reltol 1e-5 read the same balances to 4e-5, so it is no numerical effect. The four top-plate switches at the minimum width of 0.15 um changed the shift by less than 2%, so the charge of those switches is not its cause. The line voltages explain about 0.075 C (delta-VBE falls by 20 to 26 uV and VBE rises by 33 to 40 uV from 1.1 V to 1.3 V in the transient, against 5 uV and 15 uV at dc). The rest came from the common-mode charge of the summing nodes. The dummy top plate carried a 60 fF wire estimate, while the extracted TOP carries 58 fF to the bottom plates and 21 fF to VSSA, so with 79 fF on DTOP the two sides are equal and the shift at ff_hot is 0.099 C (the charge deck of the ff_hot corner, outside signoff).

Each model deck drew its own mismatch. The kit draws each device's mismatch as ngspice expands the netlist, in the order of the instances, so one seed gives a device the same draw in two decks only when the same instances precede it. The core deck placed two loads before the core and the charge deck placed a load and the clock generator before it, so in every mismatch sample the model combined the core lines of one draw with the charge transient of another. In tt sample 2 the core deck read LINE_L 504.111 mV and delta-VBE 46.508 mV in DEM state (0, 0), and the charge transient 503.511 mV and 49.017 mV. With the core placed directly after the bias in both decks they read 502.957 mV and 49.794 mV alike (``signoff sim signoff/bostra.toml model --corner tt --samples 2`` on 234d777, and decks outside signoff on that sample's netlist). Every model deck that holds the core now starts with the bias and the core, and a test keeps them there.

The model subtracted the line terms of each transfer with the lines that the transfer saw, so what the array's off switches do to the diode nodes dropped out of the model, and the trim at 37 C cannot remove it because it rises with temperature. In the agreement runs at ff_hot of the CI run on 1adca57 the transistor conversion sampled LINE_L 26 uV above the model's core deck and delta-VBE 26 uV below, about 0.002 of mu'. The residue is now formed against the core deck's lines, and the nominal run repeats the charge transient at 25 and 45 C. At ff_hot the residue moves from +0.011 and +0.025 mV (bit 0, bit 1) at 25 C to -0.141 and -0.214 mV at 45 C on Cint, which widens the nominal systematic error from 0.047 and -0.035 C to 0.151 and -0.155 C (``signoff sim signoff/bostra.toml model --corner ff_hot --samples 0`` on f562ded). Mismatch samples keep their 37 C residue, so this drift is printed by the nominal run (``residue_over_temperature_c``) and stays out of the 3 sigma of the samples, which ``signoff/pending`` lists.

The inaccuracy rows took each sample's figure from one conversion with noise at each degree after a trim from 8 conversions with noise, so their 3 sigma was mostly the spread between noise draws. Block figures without mismatch read 0.335 and -0.351 C over 20 noise seeds, and a block B 1% large, 0.036 C of systematic error after the trim, moved the figure by about 0.04 C, inside that spread. The figures of inaccuracy_high and inaccuracy_low are now the noise-free balance at each degree through the equation, trimmed at 37 C from the noise-free balance, and the single reading with noise and quantization is judged by its own rows, reading_error_high and reading_error_low.

The supply-shift figure took one transfer of each bit value with the OTA offset's charge in it, and the choice of cycles alone had moved it by 0.016 C at ff_hot. It now takes the balance over the BDWA rotation, the seven sources and the swap at 1.1 and 1.3 V, with the residue of each supply's transient, and removes the offset by averaging transients in both chop states. On the same blocks it reads 0.0183, 0.0042 and 0.0886 C at tt, ss_cold and ff_hot, against 0.0186, 0.0048 and 0.0870 C by the old method (``signoff sim`` on 234d777 and f562ded). The figure also moves with the order of the instances in the charge deck. The old method read 0.0993 C at ff_hot with the old order and 0.0870 C with the bias and core first, and the new figure 0.0944 and 0.0886 C, because reltol 1e-4 leaves errors of 2 to 10 uV in the steps, so the figure carries about 0.005 C of numerical spread.

Supply shift
------------

The supply shift read 0.099 C at ff_hot against the 0.1 C of the row, and only once the dummy top plate's wire load had been set to 79 fF. With the 60 fF estimate it read 0.12 C. Its cause was found in operating points with the phases held by static lines, which reproduce the transient's line movement to 2 uV, so the drivers' edges are not the cause. Every switch whose gate sits at VDDA passes a gate and junction current that rises with the supply, and three nodes of high impedance collect it:

- The drawn array put 41 pA more into LINE_L (0.58 Mohm) in phase 1 at 1.3 V than at 1.1 V at the ff_hot models and 37 C. It comes mostly from the idle-hold and delta-VBE p switches, held off with their gates at VDDA, and from the VBE-mode T switch of the V block, whose weak pull-up is off with a gate-source voltage of zero. It raised VBE by 18 to 25 uV and lowered delta-VBE by 15 to 22 uV.
- The core's sensing crossbar took another 4 uV off delta-VBE.
- The 1 um input chopper put 19 pA more into each summing node, and the summing nodes' common mode drifted 1.5 to 1.9 mV more over each phase 1. Any difference between the capacitance of TOP and DTOP turned that into differential charge, 1.55 mC per fF of the dummy's wire load.

The input chopper now has 0.15 um devices (0.66 pA more a node), the top plate switches and the sensing crossbar 0.3 um devices, and DTOP carries its 60 fF wire estimate again. The slope against DTOP's load fell to about 0.15 mC per fF. 0.05 C is still missed at the fast corners, because the array's switch cell leaks into LINE_L. The next step is a redraw of that cell, with the idle-hold and delta-VBE p switches at 0.6 um and a stacked weak pull-up in the VBE-mode T switch.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - supply shift at ff_hot
     - run
   * - as found
     - DTOP 79 fF, figure of the balance over the rotation
     - 0.097 C (0.158 C with DTOP at 40 fF)
     - ``signoff sim signoff/bostra.toml model --corner ff_hot --samples 0`` on cd06a57
   * - 1
     - input chopper at 0.3 um
     - 0.083 C with DTOP 79 fF, 0.108 and 0.065 C at 40 and 120 fF
     - the charge deck of that run with the one cell line changed, outside signoff
   * - 2
     - and the sensing crossbar at 0.3 um
     - 0.072 C with DTOP 79 fF
     - ``signoff sim signoff/bostra.toml model --corner ff_hot --samples 0`` on 5d9d1cc
   * - 3
     - input chopper at 0.15 um, top switches at 0.3 um, DTOP 60 fF
     - 0.080 C, 0.066 to 0.082 C over 40 to 120 fF (the half sweep, below), 0.027 C at tt, 0.008 C at ss_cold
     - the same command on 2e190b3 at each corner, and ``make dummy-sweep`` on 653f5eb
   * - 4
     - block switch cell of 9 MOS, idle hold as a series pair of 0.3 um p devices gated by D and V
     - 0.063 C (0.078 C with the old cell in the same comparison)
     - ``signoff sim signoff/bostra.toml model --corner ff_hot --samples 0`` on a copy of the working tree of d55fef9 with the new cell, beside a copy with the old one

At the crossings the shift reads 0.008 C (ss_wcs_1v3_0c), 0.080 C (ff_bcs_1v1_70c), 0.007 C (ss_bcs_1v1_0c) and 0.126 C (ff_wcs_1v1_70c), where the lower PTAT current raises the line impedance (``signoff sim crossings/crossings.toml model --samples 0`` on 2e190b3). The last one misses even the 0.1 C of the row. The top plate switches at 0.3 um cost about 0.009 C there and halve the slope against DTOP's load at ff_hot, and they were kept for the slope. The three attempts, the best figure of 0.072 C at ff_hot and the crossing stand in ``signoff/pending``.

The dummy sweep of attempt 3 repeated only the transients with CHOP low at each wire load, while the supply shift takes the mean of both chop states, so its spread over the load was half of what the load does. Its test caught it once the figure had moved to both chop states, and ``make test`` failed on 41f9aaa. The sweep now repeats the transients of both chop states. From the nominal ff_hot run of the CI run on 41f9aaa it reads 0.0793 C at 40 fF, 0.0778 C at 60 fF, the figure of that CI run, and 0.0669 C at 120 fF (``python3 -m bostra.dummy_sweep`` on a copy of that run folder for each load, on the commit that mends the sweep). The range of attempt 3 above is the earlier, half sweep.

Attempt 4 redrew the block switch cell for the conversion time (failures note on whole-circuit numerics). Its idle hold was a 1 um p device, held off with its gate at VDDA by a decode gate. It is now two 0.3 um p devices in series, gated by V and D, and in phase 1 at ff_hot, 70 C and 0.5 V on the node the pair puts 1.77 pA into LINE_L against 3.18 pA, and 0.57 pA more at 1.3 V than at 1.1 V against 1.02 pA, about 11 pA less over the 24 cells (a scratch deck of one device, outside signoff). The shift at ff_hot fell to 0.063 C, still above 0.05 C. The 0.6 um delta-VBE switch and the stacked pull-up named above are not drawn yet.

The planted fault ``bias_mirror_short`` still fails the row, 0.180 C at ff_hot against 0.080 C without it (``signoff sim`` of the model on a copy of 2e190b3 with the patch). Its comments said that both drains of the amplifier's pair follow VDDA and that the short loads run at seventy times the current density. The drains do sit a fixed 140 mV apart at every supply, and the offset moves by 0.7 mV from 1.1 to 1.3 V as the pair's drain-source voltage grows, which the loop gain does not remove. The loads run at about a seventieth of the unit source's density. The patch's comments now say so.

Noise estimate
--------------

The model's noise per cycle is an estimate from two .noise solves, across the top plates in phase 1 and across the summing nodes in phase 2. It was checked in the charge transient of the nominal tt run (``make noise-check`` on the tt block parameters of the CI run on 9b87db6). White trrandom currents were placed across the four top plate switches and the OTA's input pair, sized from the solves, in the last transfer only. Over 20 fixed seeds the integrator step spread by 448 uV on Cint. The solves give 782 uV for the same devices, or 590 uV within the band that the sources cover (steps of 20 ns, and 5 ns for the phase 2 switches). With the phase 2 top switches alone the step spread by 23 uV against 338 uV in band, so their noise at the summing nodes does not reach Cint, and the remaining devices agree with their estimate within the spread (448 against 484 uV). The estimate is therefore pessimistic by at least the phase 2 switch share, about a quarter of the variance at tt. Noise above the sources' band was not checked, and an OTA-only run was not finished. The reading, trim and resolution figures still use the .noise estimate.

The per-device summary of the integrated noise plot holds an input-referred figure for the kit's OSDI devices in ngspice-45, about 1e5 to 1e6 times the output noise. The budget therefore sums each device's own sources, whose root sum of squares matches onoise_total.

Logic bench
-----------

On its first run the testbench reported 16 failures, with every output unknown in the first two steps while rst_n was low. rst_n was declared with an initial value of 0, which makes no event, so ``negedge rst_n`` never fired and the asynchronous reset acted only at the first clock edge. The testbench and the reset test now leave every input unknown at time 0 and drive rst_n low in their first step, and that change from unknown to 0 is a falling edge, as a held reset is in silicon.

The reset test passed its loop counter to ``$urandom(seed)``, which Icarus overwrites, so the loop ended early. It now takes its random bits from ``$random`` with a seed variable of its own, and all 117 checks run.

Flow
----

OpenROAD stopped with signal 11 in ``sta::max_fanout_violation_count`` when no check report had run in the session. The flow script now writes ``report_check_types -violators`` to a file first, which also keeps the report of each corner.

The antenna report of the detailed router is empty when the design is clean, and the first script failed on it. The antenna count is now read from the last "Found N net violations" line of the routing log, and the script fails when that line is missing.

The platform's KLayout deck (the flow's own ``make drc``) leaves 15 global density markers on the bare 197 um block (Activ, GatPoly and Metal1 to TopMetal2), and 11 with the flow's metal fill, because Activ and GatPoly density cannot be filled at block level. Density is met by the chip's fill, and these markers are not counted in the flow's violations.

With the cycle counter, the count of ones and code widened to 11 bits for the 2048-cycle conversion, the clock net has 118 sinks, and the H-tree built with a buffer every 100 um placed no buffer at any branching point. The root buffer drove all 16 clusters, which the fanout limit of 8 counts as a violation at both corners (``flow/run.sh`` on the working tree of d55fef9 with the wider counters). With a buffer every 40 um the tree is one level deeper and the flow ends with no violation, setup slack 797.7 ns and hold slack 0.124 ns. Branching-point buffers every 30 um gave the same, with 63 clock buffers against 43, and ``-balance_levels`` alone left the violation.
