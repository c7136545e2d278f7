Design review
=============

The plan of the channel was reviewed before design work began. The reviewers had the specification and the
plan only, worked concrete cases through it by hand, and reported faults that they could show. A second reading
of the plan added two more cases (S1 and S2). The table keeps each failing case, its severity, the fix taken and
the test or run that covers it now. "Pending" means that the covering part is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DAC unit of W/L near 1 at 1.1 nA needs a gate voltage near zero, so the reference diode sits in
       triode while the sinks at vmid stay saturated. The LSB grows 2 to 7 times at ff and 70 C, and half an LSB
       exceeds 40 mV there. Span, step and DNL rows do not see it.
     - serious
     - Long, narrow units (W/L at most 1/100, as series devices). The reference diode's drain is held near
       vmid. The LSB is held between 0.97 and 1.22 nA.
     - Row ``dac_lsb`` (``dac.lsb_na``) at every corner.
   * - R2
     - The shared DAC gate line charges from 35 nA and settles about 40 us after power-up, so pixel 0's first
       trial integrates with an unsettled DAC and can lose its MSB for good.
     - serious
     - A settle interval of 32 clocks (320 us) after ``cal`` before frame 1. The channel bench starts at
       power-up with the supply and both references ramping from zero.
     - The ``column`` bench, which ramps vdd, ibias, iref and vmid from zero and runs the settle interval.
   * - R3
     - With 40 um² DAC units and a 15 mV comparator offset the mismatch residual is 44 to 46 mV, over the
       40 mV window.
     - serious
     - Comparator designed for a 3-sigma offset of 8 mV (input devices of at least 6.5 um² each). DAC units of
       at least 50 um². Thermometer segments were not taken because the specification asks for a binary
       array.
     - Row ``comparator_offset`` (50 samples) and row ``dac_dnl`` (30 samples). A whole-channel mismatch
       sample is recorded by ``make column-mismatch``.
   * - R4
     - A pixel placed near a decision threshold can land one code apart in the model and on transistors, a
       difference of one LSB (25 to 31 mV) against the 10 mV agreement limit.
     - serious
     - The model takes the CTIA's output at zero net input and the detector ramp from block simulations, and
       agreement is judged only for errors at least 0.2 LSB from every threshold.
     - Pending: the model and its ``model_agreement`` row are not built yet.
   * - R5
     - At 0 C, gm/I rises and a 40 um² unit's current spread puts ±0.5 LSB of DNL at only 3.1 sigma.
     - moderate
     - Units of at least 50 um², sized at 0 C.
     - Row ``dac_dnl``. The slow-corner DNL is recorded beside it.
   * - R6
     - With reset open the only DC path around Cint is the off switch, so .ac and .noise linearise an OTA with
       its output at a rail. .noise also misses the sampled reset noise and the code-dependent DAC noise.
     - moderate
     - Operating point closed at DC by a bench-only inductor. The current noise at ``in`` is weighted by
       \|sin(πfT)/(πf·Cint)\|², a reset-mode run adds the sampled term, and both end codes are run.
     - The ``ota`` and ``noise`` benches, and the tests of ``olari.noise``.
   * - R7
     - The controller runs in Icarus in the benches, so its current (about 0.55 uA) is missing from the
       supply figure, and the 3 uA stretch row would print as met.
     - moderate
     - The supply bench must run the synthesised controller on the kit's standard cells for two slots.
       Until then it prints only the analog blocks' share (``supply.analog_ua``) and no ``current_ua``.
     - Pending: the rows ``supply`` and ``supply_stretch`` stay unmeasured, and ``column:spec:supply`` stands in
       ``signoff/pending``, until the controller is on transistors.
   * - R8
     - Static errors of ±29.5 nA plus +0.25 nA of self-heating never apply -30 nA.
     - moderate
     - Static errors from -30.25 to +29.75 nA, so the applied errors reach both ends.
     - ``benches/pixels.spice``, used by the ``column`` bench.
   * - R9
     - An end-code pixel within half an LSB of full scale is flagged as at its limit although it is inside
       the window.
     - moderate
     - The flag marks end-code pixels whose frame-7 decision still points outward, and the datasheet says that
       this includes the last half LSB.
     - The ``limit`` output of ``rtl/column_ctrl.sv``. Its check in the controller's self-checking bench is
       pending.
   * - S1
     - The idle controller always addresses some row, so a pixel left selected before ``cal`` self-heats by
       about 2 K and reads 4 nA high in frame 1. With an error of -3 nA it keeps bit 5 and ends at code 32
       where 29 is right, 62 to 89 mV off.
     - serious
     - The controller has a ``row_en`` output that is low in reset, idle and the settle interval, and the
       array bench biases a detector only while ``row_en`` is high.
     - ``row_en`` in ``rtl/column_ctrl.sv`` and ``benches/array.spice``, and the project's row
       ``late_cal_residual``: the ``late_cal`` bench runs the whole channel with ``cal`` 50 ms after reset and
       pixel 0 at -3 nA, at the typical corner.
   * - S2
     - Every row is judged in one configuration of kind models, so a drawn core with a DRC error, an LVS
       mismatch or a large parasitic would still pass on its schematic.
     - serious
     - The drawn ``ctia`` and ``comparator`` get a configuration of kind analog, and the column, OTA and
       comparator benches simulate their extracted netlists.
     - Pending: the core is not drawn yet, and the rows that say "extracted core" are judged on the schematic
       until it is.

Cases found sound in the review: the SAR polarity and half-LSB rounding, the slot timing and the sampling of
``dec``, OTA headroom at the slow corner, the reset switch at half-supply gate drive, DAC compliance, StrongARM
decisions at a rail and within microvolts, kickback, leakage at ff and 70 C, the DAC range with every offset
included, the supply budget, and the CPU time of the whole-channel run.
