Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the specification, the plan and the locked limits. A second set of cases was raised later against the same plan. Each row below is a failing case that held for the plan, the fix now in the design, and the bench or run that covers it. Unless a row names another run, every bench, row and fault named under Covered by ran and passed in the CI run on 1adca57 (2026-12-23, a clean clone with an empty HOME, both configurations SIGNOFF PASS), and the README's CPU table comes from the same run. ``make offsets`` and ``make crossings`` run outside CI; their runs are named in the failures note on mismatch draws, OTA offset and block bias and in the Crossings document.

.. list-table::
   :header-rows: 1
   :widths: 32 10 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Idle blocks floated on the summing node in phase 2, so the common-mode charge on SUMP differed from the fixed dummy by bit value (about -2.9 LSB at mu' = 0.5) and floating plates picked up switch charge and leakage.
     - serious
     - Every idle block has its own switch to LINE_L (``bostra_array_switch``), TOP carries all 120 units in every cycle, and the dummy on SUMN is 120 units of the same cell with the same top switches.
     - ``conv`` and ``clip`` (code against the ideal code of the sampled core voltages), ``array`` (charge gain of each bit value over a BDWA cycle)
   * - The swap crossbar carried the bias current, so every sampled delta-VBE was high by 6 I_u R_on (about 7.6 mV, 20 C before trim).
     - serious
     - Each unit source is steered directly to transistor A or B (``bostra_core_source``), and the crossbar between the transistors and LINE_L and LINE_H only senses.
     - ``core`` (each line against its transistor node in both swap states, row ``core_line_error``); ``supply_shift`` (``model`` bench at every locked corner)
   * - The first conversion after EN ran on a bias still starting, about 2 C off.
     - serious
     - ``bostra_ctrl`` holds int_rst for 16 cycles (2 ms) after rst_n or en rises, and done pulses only after a complete conversion.
     - ``clip`` (starts from a supply ramp with both integrating capacitors charged to a rail)
   * - The integrator reset reopened in the phase 1 gap of cycle 1 and erased the charge of cycle 0 (-1.7 LSB at mu' = 0.5).
     - moderate
     - int_rst falls on the rising edge of CLKD inside phase 2 of cycle 0, and ``bostra_sc`` closes the reset only while PH1 is high.
     - ``conv`` and ``clip``
   * - CODE/256 was biased and coarse, with up to one LSB of error and a 254/256 gain error.
     - serious
     - One reset per conversion, the chop carries the integrator state, CODE counts the ones of cycles 0 to len - 1, and mu' is read as (CODE - 0.5)/(len - 1).
     - ``conv`` (figure ``code_error_lsb`` against 255 mu' + 0.5 from the sampled core voltages)
   * - A bit value with an odd count left one unpaired swap, 0.27 C at 3 sigma with one npn13G2 instance per transistor.
     - moderate
     - Each transistor is ten npn13G2 instances.
     - ``inaccuracy_high`` and ``inaccuracy_low`` over 20 mismatch samples at each corner (``model`` bench, whose core lines carry the draw of every npn13G2 instance and unit source in every DEM and swap state)
   * - CI time did not close within 30 minutes on 8 cores.
     - moderate
     - ``bostra_ctrl`` takes a conversion length, ``clip`` and ``power`` run 16 cycles, and the array bench solves small-signal charge gains instead of a transient. The CPU time of every bench is measured in the README. The 256-cycle ``conv`` run is still about 54 CPU minutes, above the 20 minutes that the plan allowed.
     - CPU table in the README
   * - The inaccuracy rows had no fixed code-to-temperature equation, so a model that decodes each corner with its own curve would hide a slope error (0.32 C at 25 C for VBE 20 mV high).
     - serious
     - The model reads every corner and sample with one quadratic equation of mu', fitted once to the balance of the typical corner without mismatch (``bostra/equation.json``, given in the datasheet), plus one trim term.
     - ``inaccuracy_high`` and ``inaccuracy_low`` (``model`` bench, 20 samples at each corner)
   * - The supply-shift row left out the charge injected by the top switches, which can use the whole 0.065 fC budget if the dummy side splits it differently.
     - serious
     - The model takes Q0 and Q1 as the charge that a transient of the bias, core, extracted array, ``bostra_sc``, OTA and clock generator moves into Cint at 1.1 V and 1.3 V, and its balance between the two supplies is the figure.
     - ``supply_shift`` (``model`` bench at every locked corner) and the planted fault ``bias_mirror_short``
   * - The trim used an unquantized balance that repeated noiseless conversions cannot produce, about 0.05 C off on the mean.
     - moderate
     - The trim is 37 C minus the mean reading of 8 simulated conversions at 37 C with the estimated noise, as the datasheet tells the user.
     - ``inaccuracy_high`` and ``inaccuracy_low`` (``model`` bench, 20 samples at each corner)

Review of the first circuit
---------------------------

The first landed circuit was read as a netlist and run again in CI, and these cases came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 32 10 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Whole-circuit transients stopped with "timestep too small" unless the step was capped, and each cap moved the failure. The clip run at slow MOS, wcs passives, 1.3 V and 0 C stopped at 0.6875 ms.
     - serious
     - The PULSE clock asked for a breakpoint 1.4e-20 s after its sixth rising edge, so the clock is now written edge by edge. The operating point at full supply failed and fell back to a transient one, so both supplies now ramp from zero, EN rises after the ramp and the step is held under 0.25 us through the start. The stops after CLK edges came from steps of 6 to 40 ns that crossed the chain of phase edges fired by the slow gap ramp of the clock generator: Newton failed there, and the retries start the OSDI devices from the failed iterate, which held NaN, so no smaller step recovered. The clock source now carries a point every 5 ns for 0.2 us after each edge, and the enable source one every 5 ns through its edge, where the bias turns on, which holds the step to a few nanoseconds there. trtol stays at 1 (trtol 7 stopped the power deck once) and chgtol at its default (the tenfold floor let a 0.6 us step cross the whole CLKD chain), the decks share KLU and a 1 us cap, and ``cshunt`` and ``abstol=1e-11`` are gone. The measurements are in the failures note on whole-circuit numerics.
     - ``conv``, ``clip`` and ``power`` at every locked corner in the CI run on 4ac068f, and ``clip`` at the four crossings (``make crossings``)
   * - The 256-cycle conversion started after the 30 array runs, so CI ran about 70 minutes.
     - moderate
     - The locked rows now put the longest runs first.
     - CPU table in the README
   * - MOS copies made with ``m=`` in the OTA and the bias shared one mismatch draw.
     - moderate
     - Every such copy is a repeated instance.
     - ``ota_offset`` over 30 samples (``make offsets``), ``alpha_error`` over 10 samples at each corner
   * - ``ota_loop`` and the array bench fed the OTA an ideal 50 nA PTAT current, while ``bostra_bias`` gives 34 to 86 nA over the crossings.
     - moderate
     - Each OTA in those benches has its own ``bostra_bias``.
     - ``ota_loop`` and ``array`` at every locked corner and at the crossings
   * - The array bench kept every plot of its solves, about 1.4 GB a run, too much for eight runs of the extracted array.
     - moderate
     - The deck saves the integrator outputs only and frees every plot after its row.
     - peak memory of one run (0.1 GB), recorded in the failures note
   * - The comparator and the clock generator had no bench of their own, so no short run showed the strobe window, the non-overlap gap or the logic clock delay.
     - moderate
     - ``comparator`` and ``clkgen`` benches with their own rows. The first runs found the strobe window opening before phase 1 and the slave latch of the comparator taking a stale state, both now mended.
     - rows ``comparator_*`` and ``clkgen_*`` at every locked corner and at the crossings

Review of the model, the agreement bench and the logic
------------------------------------------------------

These cases came up while the model, its agreement bench and the rest of the logic were built.

.. list-table::
   :header-rows: 1
   :widths: 32 10 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The operating point of the integrator has a second solution with the bias off (VCM near 0.75 V), which ngspice's transient fallback returned, so the model's charges and noise came from a dead circuit.
     - serious
     - Each charge transient starts from a supply ramp and settles for 1 ms, the noise solves start Newton from the settled circuit, and every model deck fails a run whose bias sits outside its range.
     - ``model`` bench at every corner and sample; the failures note on the model
   * - A model that sweeps the core alone misses what the array's switches do to the lines in each cycle.
     - moderate
     - The model subtracted the line terms of each measured transfer with the lines that the transfer saw. That dropped the array's effect on the lines, and the residue is now formed against the core deck's lines, see the review of the signed-off figures below.
     - ``model_agreement`` (``agree`` bench at every locked corner)
   * - The agreement figure compares two codes of 128 cycles, so one code step is 0.0079 of mu', and a model that missed by two codes would fail.
     - moderate
     - The model runs the same schedule bit for bit (``bostra/schedule.py``, the reference of the logic bench too), with the comparator offset and the chop, from blocks simulated at the same corner.
     - ``model_agreement``, and ``model_agreement_fine``, which sees a fraction of a code (review of the signed-off figures below)
   * - The supply shift at ff_hot read 0.12 C, above the 0.1 C of the specification, because the dummy top plate carried less wiring than the extracted TOP.
     - moderate
     - The dummy top plate carried the 79 fF that extraction finds on TOP. That load was set by hand and is gone, see the review of the signed-off figures below.
     - ``supply_shift`` at ff_hot
   * - The alpha_error row of ``signoff/array.toml`` could not be judged, because its bench took the integrator from ``bostra_sc``, ``bostra_ota`` and ``bostra_bias``, which are not drawn, while the configuration judges the drawn array alone.
     - moderate
     - ``array_alone`` solves the same phase 2 gains on ``bostra_array`` alone, with one integrating capacitor on TOP, and shares the core lines and the solve with the array bench. The two gains share the capacitance on TOP, so their ratio is the ratio of the charges, as into the integrator: at tt without mismatch it read 0.03419% against 0.03410% with the integrator (``signoff sim`` of each bench at tt on 3e3ca6c), and with LINE_H driven as the solve needs 0.01767% against 0.01775% (the same on 8d263cf).
     - ``alpha_error`` of ``signoff/array.toml`` over 10 samples at each corner (``signoff sim signoff/array.toml array_alone`` on 3e3ca6c, worst 0.0519% at ss_cold, and on 4ec3b51 and 8d263cf, worst 0.0294% at tt), and ``alpha_error`` of ``signoff/bostra.toml`` with the integrator.

Review of the signed-off figures
--------------------------------

The netlists, the model, the benches and the layout were read again after the CI runs on 1adca57 and cdbfba9, and after a run of the same commit on another machine of the same kind that did not finish in time. These cases came from that reading. The runs named under Covered by are those of this change, and the CI run that repeats them is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 32 10 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The 256-cycle conversion took 73 minutes in CI and did not finish in 118 minutes on a machine where a device load cost twice as much, so CI ran past its 120 minutes.
     - serious
     - Not fixed. trtol 7 with clock points only where the phase chain fires ran conv in 35.8 minutes with the same code and lines, but stopped two of three 128-cycle agreement conversions, and reltol 2e-3 with trtol 3 stopped clip at a crossing, so the decks keep their settings. The models configuration now gets every core, and the model runs its charge transients four at a time, which took the planted faults that signoff runs after the rows from 1,311 s to 436 s. CI took 80.4 minutes with conv at 72.8 minutes. The attempts are in the failures note on whole-circuit numerics, and conv and CI stand in ``signoff/pending``.
     - conv in the CPU table of the README (CI run on 9b87db6); ``signoff sim signoff/bostra.toml conv --corner tt`` on 58c9679 and the CI run on 4f51daa for the trtol 7 attempt; ``signoff sim crossings/crossings.toml clip`` for the reltol 2e-3 attempt
   * - The inaccuracy figures came from one conversion with noise at each degree, so their 3 sigma was mostly noise (0.34 C without mismatch) and could not see a systematic error of 0.04 C.
     - serious
     - inaccuracy_high and inaccuracy_low take the noise-free balance at each degree through the equation, trimmed from the noise-free balance at 37 C. The single reading has its own rows, reading_error_high and reading_error_low, and the trim's own noise is printed.
     - ``inaccuracy_*`` and ``reading_error_*`` over 20 samples at each corner (``model`` bench)
   * - The model's decks took different mismatch draws of the bias and the core, because the kit draws in instance order, so a sample combined the lines of one draw with the charges of another.
     - serious
     - Bias and core lead every model deck that holds the core, and a test keeps them there.
     - ``tests/test_blocks.py``; ``model`` bench on every sample
   * - The model subtracted each transfer's line terms with the lines that the transfer saw, so it dropped what the array's leakage does to the lines (about 0.085 C at ff_hot), which rises with temperature.
     - moderate
     - The residue is formed against the core deck's lines, and the nominal run carries it over 25, 37 and 45 C. The samples keep their 37 C residue, so the drift (0.12 C at ff_hot) stays outside their 3 sigma, as ``signoff/pending`` lists.
     - ``model`` nominal runs (``residue_over_temperature_c``, ``signoff sim`` on f562ded); ``model_agreement_fine``
   * - The agreement figure compared two 128-cycle codes, one code being 0.0079 of mu', so it could not see 0.002 of mu' (0.085 C).
     - moderate
     - The bench forms the transistor conversion's fine mu' from its code and final integrator state, and the own row model_agreement_fine holds it within 0.0025 of the model's balance at 37 C.
     - ``model_agreement_fine`` at every locked corner (0.00032 at tt, ``signoff sim signoff/bostra.toml agree --corner tt`` on cd06a57)
   * - The supply-shift figure took one transfer of each bit value with the OTA offset's charge, and passed at ff_hot (0.099 C) only on a dummy wire load of 79 fF set by hand, with a margin under 1 fF.
     - serious
     - The figure averages the rotation, the sources and the swap at each supply, with the offset removed by both chop states. The input chopper, the top switches and the sensing crossbar were narrowed, and DTOP carries its 60 fF estimate. The shift reads 0.080 C at ff_hot and 0.067 to 0.079 C over 40 to 120 fF with the sweep in both chop states (failures note on the supply shift). The 0.05 C aim and the crossing ff_wcs_1v1_70c (0.126 C) are still missed, because the drawn array's switches leak into LINE_L, and both stand in ``signoff/pending``.
     - ``supply_shift`` at every locked corner, ``make crossings`` and ``make dummy-sweep`` (failures note on the supply shift); the fault ``bias_mirror_short``
   * - The clip bench set its integrator at a rail with ``.ic`` during the supply ramp, and the 16-cycle wait resets it, so no conversion started from saturation, and at ss_cold and ff_hot a loop stuck at a rail would have read the clipped code.
     - moderate
     - A source of the bench drives 1.2 pC between the summing nodes in phase 2 of the last wait cycle, toward the rail that reads far from the ideal code, and the bench judges two back-to-back conversions after it. The measurement fails a run whose integrator was not saturated at the end of the wait. With the reset disabled the row reads 9.87 LSB.
     - ``conversion_corners`` at every locked corner (0.130, 0 and 0 LSB, ``signoff sim signoff/bostra.toml clip`` on 8d263cf)
   * - The core bench passed a bias that had not started, reading a line error near zero on a zero-current solution.
     - moderate
     - The deck stops with an error unless the supply draws at least 200 nA, LINE_L lies between 0.3 and 0.9 V and delta-VBE lies within 20% of (kT/q) ln 6.
     - ``core_line_error`` at every locked corner; the same deck with EN tied low fails
   * - The array benches drove LINE_H through 100 kohm into about 2.2 pF, which took 0.016% off the delta gain at the 10 kHz of the solve, half of the figure at tt.
     - minor
     - LINE_H is driven through 20 ohm, as LINE_Z, because the gains stand for the charge of a settled phase 2.
     - ``alpha_error`` at tt without mismatch, 0.0341% before and 0.0178% after (``signoff sim signoff/bostra.toml array --corner tt --samples 0`` on cdbfba9 and 8d263cf)
   * - The datasheet and README called the array's figure alpha error, which reads as the pre-gain's difference ratio against 18.
     - minor
     - Both name the ratio: each bit value's delta-VBE to VBE charge against 108:9 and 90:10.
     - datasheet and README tables
