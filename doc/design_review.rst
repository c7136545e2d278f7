Design review
=============

The plan of the channel was reviewed before design work began. The reviewers had the specification and the
plan only, worked concrete cases through it by hand, and reported faults that they could show. A second reading
of the plan added two more cases (S1 and S2). Closing the corners and drawing the core showed four more (C1 to
C4), which a review could have found earlier. The shutterless hold mode was reviewed in the same way before it
was built (H1 to H6), and so was the plan for drawing the DAC, the tracking reference and the column cell (D1
to D4). The table keeps each failing case, its severity, the fix taken and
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
     - A settle interval after ``cal`` before frame 1, first 32 clocks (320 us). Holding the DAC's reference
       drains at vmid (H2) made its PMOS loop settle in up to 1 ms, and the interval is now 96 clocks (960 us,
       ``doc/notes/dac-settle-interval.md``). The channel benches start at power-up with the supply and both
       references ramping from zero.
     - The project's row ``dac_start`` (``dac_start`` bench, every corner): the trim of frame 1's first trial,
       averaged over its integration after power-up, within 0.1 nA of its settled value. The ``column`` bench
       runs the settle interval from power-up.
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
     - Row ``model_agreement`` at every corner (``model`` bench). The bench takes the DAC levels, the CTIA's
       gain and pedestal and the comparator's offset from its own block runs, places two detector errors of
       opposite sign about 0.49 LSB from the nearest threshold, and runs them on the model and on the
       transistors. They agree to 0.03, 0.03 and 0.12 mV at tt, slow and fast (signoff sim of the model bench),
       with the same codes.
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
     - The supply bench runs the controller synthesised onto the kit's standard cells (``rtl/synth.tcl``) as
       transistors beside the analog blocks, for the first two slots of frame 1, each starting from the state
       that Icarus finds on the gate netlist.
     - Rows ``supply`` and ``supply_stretch`` (``supply`` bench, tt): 2.388 uA, of which the controller draws
       0.487 uA (``signoff run`` in ``make test``, tt). ``doc/notes/supply-transistor-controller.md``.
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
     - Row ``logic_bench``: the controller's testbench (``benches/logic/column_ctrl_tb.sv``) checks the flag
       for pixels beyond ±31.5 LSB, in the last half LSB and at in-range end codes, against its own ideal
       search. The planted fault ``tests/faults/ctrl_limit_sign.patch`` (flag at code 0 on the wrong decision)
       is caught there.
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
     - ``signoff/ctia.toml`` and ``signoff/comparator.toml`` (DRC, LVS, extraction and the OTA and offset rows
       on the extracted cells), and the ``[[cell]]`` layout keys in ``signoff/column.toml``, through which the
       column, OTA, comparator, noise and decisions benches simulate the extracted core.
   * - C1
     - A channel run stops on 'timestep too small' at a strobe, at slow with the bench's detector errors and at
       tt with others, so function, residual and convergence have no value there. The kit's PSP model reaches
       ngspice through OSDI with no per-iteration voltage limiting. A step of 2 to 4 ns across the latch's
       regeneration, which the weak tail put 20 to 35 ns after the strobe, drove an iterate to NaN, and every
       retry restarted from it.
     - serious
     - Comparator tail of 0.5/1 um and no tail boost, so that the latch decides within 3 ns. A step guard in the
       channel benches puts a breakpoint every 0.5 ns for 10 ns after each strobe edge. The bench supply
       ramps in 0.5 us segments.
     - The project's rows ``decisions_count``, ``decisions_wrong`` and ``decisions_near`` (``decisions`` bench,
       121 strobes stepped by 0.1 mV across the threshold, every corner), the rows ``function``, ``residual``
       and ``convergence`` at every corner, and the project's row ``near_function`` (every detector error within
       0.1 nA of a threshold, tt, in the ``hold`` bench's calibration). ``doc/notes/column-slow-stall.md``.
   * - C2
     - The DAC's reference loop is a feedback amplifier whose stability no bench showed. Its gate line peaked
       by 2.7 dB in closed loop at fast, beyond the 2.3 dB of a two-pole loop with 45 degrees of margin.
     - moderate
     - Compensation resistor lengthened from 1.9 to 3.8 Mohm. The gate line now peaks by 1.1 to 1.8 dB over the
       locked and the crossed corners.
     - The project's row ``dac_loop_peaking`` (``dac_loop`` bench, every corner). ``doc/notes/dac-loop-peaking.md``.
   * - C3
     - The first drawn comparator read -7.3 mV of systematic offset on its extracted netlist, because switching
       nets (``fire``, ``strobe``, ``track_b``, ``dec``) coupled unequally into its two halves. About 0.1 fF of
       imbalance on the latch outputs is worth 1.7 mV.
     - moderate
     - Strobe buffer and SR latch in opposite flanks, mirrored twins for the switching trunks, logic nets over
       the vdd rail and both crossings twisted about the centre line. The extracted offset is +0.26 mV.
     - Row ``comparator_offset`` on the extracted netlist, 50 samples, in ``signoff/comparator.toml`` and
       ``signoff/column.toml``. ``doc/notes/comparator-layout-coupling.md``.
   * - C4
     - The noise estimate used a fixed 4 pF, but Cint is 4.42 pF at slow and 3.62 pF at fast, so figures
       were 10 % off.
     - moderate
     - Cint read from each run's transimpedance.
     - ``tests/test_noise.py``. noise_track pending at fast.
   * - H1
     - Codes found at ff and 27 C and read at ff and 70 C: with the first targets for each drift the hold
       budget sums to 48 mV against 40 mV, because terms were left out.
     - serious
     - Every term in the budget, and tighter targets: the DAC's mid-point drift under 0.2 nA, its LSB against
       iref/32 moving under 0.3 %, the tracking reference against V_B/R_blind moving under 0.1 %.
     - The project's rows ``trim_drift`` (at most 0.3 nA over all codes, every corner), ``track_drift`` (at most
       0.1 %) and ``hold_residual`` (at most 40 mV, every corner, ``hold`` bench).
   * - H2
     - A change of supply moves every stored trim: at ff and 70 C the trim of code 56 is −32.35 nA at 1.32 V and
       −31.40 nA at 1.08 V, because the reference drains sat two Vgs above ground while the sinks sat at vmid.
     - serious
     - Both reference drains held at vmid by differential pairs that drive the gate lines, which also keeps the
       lines' gate current out of the reference (``doc/notes/dac-drift.md``).
     - The project's rows ``trim_drift`` (other supply end at 27 C, every corner), ``dac_midpoint`` (within
       ±1 LSB, every corner), ``dac_loop_peaking`` and ``dac_loop_track_peaking`` for the two new loops, and
       ``dac_start``. The planted fault ``tests/faults/dac_sense_reference.patch`` (NMOS sense pair on the
       wrong reference net) is caught by ``trim_drift``.
   * - H3
     - The tracking reference's copy drives the DAC's iref node, which sits elsewhere than the blind bolometer
       and moves with temperature, so a plain copy is 2.6 to 4.6 % low and drifts by 1.3 %.
     - serious
     - Both PMOS sources of ``track`` are cascoded with one shared gate.
     - The project's rows ``track_error`` (within 2 % with the DAC as load at 0, 27 and 70 C), ``track_drift``,
       ``track_stability`` and ``track_start_up``, every corner.
   * - H4
     - A DAC whose mid-point moves from +0.9 to −1.1 nA passes a ±1 LSB mid-point row and still drifts by 2 nA,
       and pixels near the middle of their code steps hide it from a hold bench.
     - moderate
     - A trim-drift row on the DAC with the tracking reference, and a hold bench whose pixels sit within
       0.1 nA of a decision threshold (``benches/pixels_near.spice``), so that each starts half an LSB from its
       code.
     - The project's rows ``trim_drift`` and ``hold_residual``.
   * - H5
     - The column cell could not be drawn 70 um wide as first described: the comparator beside the CTIA makes
       77 um, and the DAC's long units in a row would take millimetres.
     - moderate
     - Comparator above the CTIA, DAC units side by side across the width with a two-dimensional centroid
       for each bit, and a controller core 70 um wide.
     - Pending: the drawn channel is not built yet (``signoff/pending``).
   * - H6
     - A calibration to ``done`` plus 96 shift clocks and two reads could take 8 to 13 CPU-minutes at tt on the
       column bench's run times.
     - moderate
     - The calibration stops once the codes are out, the two reads at tt run side by side from one code file,
       and the DAC's units stay merged in groups.
     - The ``hold`` bench. Its calibration (16.6 ms) and reads (3.1 ms each) took about 12 and 2 minutes of wall
       time a corner in the run of ``.ci/run`` on 8 cores, a little over the 12 CPU-minutes aimed at, because the
       settle interval grew to 96 clocks (R2).

   * - D1
     - Putting ``track`` inside ``column`` adds two pins to a cell that seven benches instantiate, takes the
       DAC's reference away from the bench, puts two copies of ``track`` in the hold benches and its current in
       the supply row, and leaves ideal wire capacitors in a drawn cell, which LVS refuses.
     - serious
     - ``column`` stays the specification's channel with the bench's ``iref``. The drawn assembly is a new top
       cell, ``column_cell``, with ``blind`` and ``vbias`` as pins and a configuration of its own.
     - Pending: the column cell is not built yet (``signoff/pending``, ``drawn_channel``).
   * - D2
     - Magic's netlist of the DAC has one device a drawn unit, about 290 against 77, which would make every
       whole-channel run about three times slower, while a merged device with one finger puts the kit's
       narrow-width terms at the wrong width.
     - serious
     - The channel's configuration takes a merge of Magic's netlist with the finger count kept, and the DAC's
       own configuration judges the per-unit netlist.
     - Pending: the DAC is not drawn yet (``signoff/pending``, ``drawn_channel``).
   * - D3
     - The noise plan left out the tracking reference. With it as the DAC's source the channel read 0.601 mV at
       tt and 0.735 mV at fast, and 0.486 and 0.569 mV with the bench's iref (noise benches on the cells of
       that time). A filter on the DAC's gate lines fails on their gate current, and a lower gm/I needs about
       1 mm of gate a unit.
     - serious
     - The DAC's NMOS reference, leg and PMOS reference have 64 units each, with iref at 70.4 nA and the LSB at
       iref/64, and both loops were retuned for the larger reference. The tracking reference's source and
       copy units are each degenerated by 6.2 Mohm of rhigh, and its amplifier runs a wider pair with quieter
       sinks and mirror. A filter at the copies' gates was dropped, because thin-oxide copies leak about
       100 pA of gate current at ff and 70 C and the thick-oxide devices need 0.8 to 1.04 V of Vsg
       (``doc/notes/noise-groups.md``, ``doc/notes/track-noise.md``).
     - The project's rows ``noise_corners`` (bench iref) and ``noise_track`` (tracking reference, blind string
       noiseless), at most 0.5 mV at every corner, beside the locked ``noise`` row at tt. The noise benches
       print the share of each device group, recorded at tt and fast by ``make noise-groups``, and run at the
       crossed corners in ``make crossed-corners``.
   * - D4
     - 70 % of the tracking ratio's spread in mismatch is the kit's width error on the 0.5 um source and copy,
       which length does not touch, and larger thin-oxide sources cost phase margin and drift. 20 samples at tt
       gave a worst ratio error of 3.7 % and a drift of 0.20 %.
     - moderate
     - The degeneration of D3 divides the units' threshold and width errors by about seven. The amplifier's
       folding sinks are fingers of one device each, because the kit draws one width error an instance and a
       single 0.3 um sink set most of the offset's drift (``doc/notes/track-mismatch.md``).
     - The project's rows ``track_ratio_mismatch``, ``track_drift_cold_mismatch`` and
       ``track_drift_hot_mismatch``: 3 sigma about the mean of 30 fixed-seed samples at tt, within 2 % and
       0.1 %. The nominal ``track`` rows at every corner. ``make hold-mismatch`` runs the hold bench with four
       mismatch samples at fast (``doc/runs/hold-mismatch.txt``).

Cases found sound in the review: the SAR polarity and half-LSB rounding, the slot timing and the sampling of
``dec``, OTA headroom at the slow corner, the reset switch at half-supply gate drive, DAC compliance, StrongARM
decisions at a rail and within microvolts, kickback, leakage at ff and 70 C, the DAC range with every offset
included, the supply budget, and the CPU time of the whole-channel run.

The crossed corners (ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, tt at 0 C and at 70 C,
ss with bcs passives and ff with wcs passives) were run with the OTA, comparator, DAC, DAC loop, DAC start-up,
trim drift, decisions, noise and tracking reference benches on the extracted core (``make crossed-corners``,
``doc/runs/crossed-corners.txt``), on the cells with the doubled DAC reference and the degenerated tracking
reference. Every row held there but noise_track, at 0.531 mV with the tracking reference (ff, 1.08 V, 70 C). The
closest of the others were 0.471 mV of noise with the bench's iref at the same corner and 140.7 us of the
tracking reference's start-up (ss with bcs passives).
