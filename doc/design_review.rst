.. ==============================================================================
.. design_review.rst   review findings on the channel plan
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any design work by reviewers who worked
concrete cases through it. A second review of the plan added case S1. Each
finding is listed below with its failing case, its severity, the fix and the
test or run that now covers it. Runs are ``signoff run signoff/channel.toml``
unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The six stopband tones of the tones bench all fell near 21 MHz, while
       the table is worst at the 15 MHz band edge. A table mapped with a
       1500 ohm series term read 66 dB where the truth was 38.6 dB.
     - high
     - Two zero-input windows, record B with the nine band-edge tones
       (bins 0 to 8), record C with the wanted tone, six tones picked in
       bins 2 to 7 from the rest of the grid, and the bin 0 and 8 tones in
       sine phase. The model's sweep of all 81 grid tones comes with the
       model.
     - Rows function_typical, function_corners and rejection. The planted
       case ``table_series_switch`` (a table mapped through a series term
       that holds the unit switch) must fail function_typical. The model
       bench sweeps all 81 grid tones at every corner (stretch row
       model_rejection), and ``make sweep`` sets them beside a transistor
       sweep of the same 81 tones in the datasheet, outside CI. Record C
       now takes its tones from that sweep (finding F1).
   * - R2
     - Standard-Vt inverters run below threshold at ss_cold (about 9 uA,
       1/g_m near 1.8 kOhm), costing rejection and HD3.
     - high
     - Low-Vt inverters and low-Vt p-devices in every gate. A 75 ohm poly
       resistor in series with the inverter input keeps Z_vg at 200 ohm or
       more at ff_hot while the bias stays five times the peak DAC current
       at ss_cold.
     - Project rows integrator_zvg (200 to 600 ohm) and integrator_bias (at
       least 5) at every corner, then the tones and linearity benches at
       ss_cold.
   * - R3
     - Mapping the taps through R_s + R_sw + 1/g_m puts the code-scaled
       switch into the common term and gives 33.6 dB.
     - high
     - The common series term is R_s + Z_vg only, 750 ohm with Z_vg of
       250 ohm from the integrator bench at tt.
     - ``tests/test_fa_table.py`` (codes 5, 18, 46, 92, 153, 215, 255 and at
       least 57 dB at 750 ohm, under 40 dB with the switch in the term) and
       the planted case ``table_series_switch``.
   * - R4
     - A weight solve without the series term reads bit 7 of a perfect DAC
       4.6 LSB low, and ten readings for ten unknowns expose no garbled
       reading.
     - high
     - Eight weights, the series term and the offset are fitted from 18
       readings (zero, single bits, full scale and 255 minus each bit), each
       after a zero-code window, with a residual limit. Full scale stays
       within 0.1 V per half.
     - ``tests/test_fa_weights.py`` (ideal DAC behind 750 ohm within
       0.01 LSB, unequal weights in both orders, garbled sets refused) and
       the weights bench (rows bit_weights and weight_recovery).
   * - R5
     - A model without Z_vg and switched charge misses the transistor result
       at 20.625 MHz by 4.6 to 7 dB.
     - high
     - The model takes Z_vg, each bit's turn-on and turn-off charge and the
       DAC's input-to-virtual-ground feedthrough from block decks at the
       corner, with the extracted fa_dac.
     - Bench model, row model_agreement at every corner, and the row
       model_passband_gain with its planted case
       ``integrator_half_feedback``. ``tests/test_fa_model.py`` holds the
       measurement code to known answers.
   * - R6
     - Branch-current probes inside fa_dac do not survive extraction.
     - medium
     - Reference conductances come from 0 V sources in series with the
       source resistors and the voltages on fa_dac's port nets.
     - The weights bench with the fa_dac layout key set, rows bit_weights
       and weight_recovery at every corner with five samples.
   * - R7
     - The locked rows imply 92 ngspice runs, which do not fit the CI time
       at several minutes a record.
     - medium
     - Lean transistor-level drivers, the sequencer in d_cosim, short rows
       for the circuit fault, and a measured tones run time.
     - The timed tones run at ss_cold and the timed whole CI run in the
       README.
   * - R8
     - frame came straight from the sequencer and was high during slot 15
       with track on.
     - low
     - frame is retimed in fa_drivers with the phases, and the ADC samples
       on its falling edge.
     - Every channel bench samples on the falling edge of frame. The
       sequencer's self-checking bench around the model checks that the
       retimed frame is high exactly in slot 0 and never with track (row
       sequencer_bench), and its planted case ``sequencer_track_late`` must
       fail it.
   * - S1
     - The weights bench printed the recovery error against the netlist's
       own conductances but nothing failed on it, so a solve biased towards
       binary values could hide a DAC error of 0.3 LSB.
     - high
     - The project row weight_recovery holds every recovered weight within
       0.1 LSB of the reference measured in the same run, in every sample
       and corner.
     - Row weight_recovery, with the samples and corners of bit_weights.


2. Findings on the first-cut channel
------------------------------------

The first-cut channel was reviewed by running it. Each case below was seen
in a run of the committed channel on its schematic netlists, with
``signoff sim`` at tt unless a corner is named, and the last two came from
the crossings of the specified ranges and from the drawn DAC. The runs named
under "Covered by" are part of ``.ci/run`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At track-off the held differential value grew by 7.5 % in every
       window and both outputs stepped up by 2.8 mV, which set the passband
       gain at tt to +0.66 dB and moved it with corner and mismatch.
     - medium
     - Half-size track gate with half-size dummy switches on the output,
       driven by the opposite phases. Turn-off error 0.04 to 0.39 %, gain
       at tt -0.05 dB.
     - Bench sample_hold, rows sample_hold_error (every corner, and five
       mismatch samples a corner) and sample_hold_pedestal. Row
       passband_gain holds the tones bench's gain at tt within 0.2 dB.
   * - C2
     - The bias ratio divided the inverter current by a peak DAC current of
       42 uA typed from a hand calculation, which goes stale with C_f or
       the table.
     - medium
     - Bench bias measures the peak leg current over the full-scale slots
       of a channel run at 0.3 V DC differential, scaled to 0.3 V of held
       output, and the bias of a lone integrator in reset in the same deck.
     - Row integrator_bias at every corner and at every crossing.
   * - C3
     - i(vdda) and the outputs ring with a period of two time steps after
       every track and reset edge, the mark of trapezoidal integration.
     - low
     - None needed. A tones run with method=gear moved no stopband tone by
       more than 0.92 dB, so the configured method stays.
     - Design note 12, from one tones run at tt with each method (outside
       CI).
   * - C4
     - The whole CI run took 31 min 36 s and 33 min 47 s against its
       30-minute aim.
     - medium
     - Run times measured bench by bench from the run logs of a CI run.
       No row was eased and no sample or record shortened.
     - The time table in the README, from ``tools/fa_times.py`` on the
       output of one whole ``signoff run``.
   * - C5
     - ``.ci/run`` stopped where Icarus was missing, and the Python
       packages were not pinned.
     - medium
     - ``.ci/run`` installs the Debian package of every command the build
       calls where the command is absent. requirements.txt pins the
       packages as tested.
     - ``.ci/run`` on a clean clone.
   * - C6
     - On a fresh clone with an empty HOME, ``make`` stopped for want of
       scipy, and with it ended in an error on the sequencer_bench row,
       which has no figure yet.
     - medium
     - The Makefile makes .venv from requirements.txt when it is missing or
       older. ``make`` simulates every built bench at tt, runs the reset
       test and prints the pending list, and exits 0 when all of it works.
     - ``make`` on a fresh clone with an empty HOME (outside CI).
   * - C7
     - The CI run of commit 458ef7c, the first with the model bench, the
       sequencer's testbench and the flow, took 55 min 33 s against its
       30-minute aim.
     - medium
     - None in the design. The same tones run took 300 to 400 s there
       against 51 s in the CI run of commit 19d7690, with the deck
       unchanged, and the model bench and the flow add 1037 s of
       simulation to the channel's rows. No row was eased and no sample or
       record shortened.
     - The time tables of the README and the datasheet, from
       ``tools/fa_times.py`` on the run folders of that run.
   * - X1
     - Z_vg fell to 177 ohm with fast devices at -20 C and 1.98 V, and to
       193 ohm with fs devices there, against its 200 ohm floor.
     - medium
     - The integrator's input resistor grew from 75 to 125 ohm, Z_vg is
       219 to 423 ohm over every crossing, and the table was remapped for
       the new series term.
     - Configuration signoff/crossings.toml, row integrator_zvg at 14
       crossings.
   * - E1
     - With the drawn fa_dac, switched charge on the s nodes and string
       nodes lowered the least rejection at tt from 55.3 to 47.2 dB, and
       the recovered weights missed their own conductances by up to
       0.20 LSB.
     - high
     - Floor plan redrawn with a gate row on each side of the array, each
       gate over or under its own column, and the bit 0 string in
       neighbouring columns at the centre. Weighted switched charge down
       from 102 to 66 fF a half. Rejection 49.4 dB at tt, weight recovery
       within 0.086 LSB at tt. The rest of the loss is left to the model.
     - Rows rejection, bit_weights and weight_recovery on the extracted
       fa_dac with mismatch at every corner.

3. Findings on the drawn DAC's stopband floor and the run time
--------------------------------------------------------------

These cases were seen in runs of the channel with the extracted fa_dac and
no mismatch, at commit 68574c6, and a transistor sweep of the 81 grid tones
outside the project. The runs named under "Covered by" are part of
``.ci/run`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Above 25 MHz the transistors sit on a floor near 52 dB at tt and
       50.5 dB at ss_cold, 2.5 to 3.2 dB above the band edge, but no tone
       of the tones bench lay above 19.4 MHz, because record C's tones came
       from a filter model without switched charge. CI would pass a change
       that lowered that floor below the band edge.
     - high
     - A transistor sweep of all 81 grid tones (bench sweep, ten runs of
       the tones bench's records a corner) writes each tone's figure, and
       the table script takes record C's six tones where that sweep is
       worst over the corners, now 37.8 to 39.4 MHz. The filter model only
       breaks a tie.
     - Rows function_typical, function_corners and rejection through the
       new record C. ``make sweep`` (outside CI) renews the sweep, and the
       table script's check in CI holds the committed tones to it.
   * - F2
     - The model's response in the datasheet overstated the rejection
       above 20 MHz by up to 23 dB, and its least rejection was 3.3 to
       6.5 dB above the transistors'.
     - medium
     - The datasheet sets the model beside the transistor sweep at every
       tone and in every 5 MHz band. A step-response bench, a complex
       comparison of the two sweeps and three changes to the model were
       tried (Design notes, section 22); none met 1 dB overall and 2 dB a
       band without losing the agreement row, so the model is unchanged
       and the figures stand on the pending list.
     - ``make sweep`` and ``make step-response`` (outside CI). Pending
       rows model_sweep_least, model_sweep_bands and
       model_agreement_margin.
   * - F3
     - A single-tone record gave the same figure at the band edge as the
       nine-tone record, so the floor is linear, but the model's
       window function differs from the transistors'.
     - medium
     - The step-response bench reads the integral of g(tau) on either side
       of every code edge. It gives each slot's conductance within 1 % and
       shows that a string's turn-on charge depends on the input over the
       ns before its edge, which the model takes at the edge alone.
     - ``make step-response`` at tt and ss_cold (outside CI), Design
       notes, section 22.
   * - F4
     - The whole CI run of commit 68574c6 took 57 min 37 s with 22,803 s
       of simulation, which would take over three hours on a 2-core
       machine, past CI's 120 minutes.
     - high
     - The transient benches use KLU, which cut a tones run from 373 s to
       268 s with every tone's figure unchanged. Device bypass, a longer
       maximum step, gear integration and a looser XSPICE trtol each moved
       a tone by more than 0.3 dB and were not taken. The crossing of ss
       devices, 1.62 V, -20 C and high passives, which is the channel's
       own ss_cold corner, is no longer run twice. No row was eased and no
       sample or record shortened.
     - The time tables of the README, from ``tools/fa_times.py`` on the
       run folders of a whole CI run. Design notes, section 24.

4. Findings on the steered strings
----------------------------------

The steer gate on each string was reviewed before any design work, by
reading and with short calculations from the table script's filter
functions and the solver's model at tt. The review found no fault in vd's
settling, in vd floating at codes whose lower bits are all set, in a source
common mode 50 mV off vcm, in mismatch between the halves, in the overlap of
a string's two gates, or in noise, offset and power. It judged the steering a
departure in detail from the DAC that the specification describes, which the
datasheet states (section 2.6). The runs named under "Covered by" are part
of ``.ci/run`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The clear strings load each leg by (15 - n)/16 of a unit for a
       code whose lower bits read n, so the taps fall by 0 to 0.78 %. In
       the filter model this alone takes the old table from 52.95 to
       49.06 dB, and a model with a constant divider would miss the
       agreement tone by about 7.5 dB.
     - high
     - The table script maps each code through its own clear load (4, 18,
       46, 92, 153, 215, 255, 54.46 dB in the filter model). The searched
       table (59.20 dB in the filter model) lost 3.5 to 4.7 dB on
       transistors and was not taken (Design notes, section 26). The
       model takes the same load code by code.
     - The table script's check in ``make build`` and its tests (a table
       mapped through a constant divider fails). Rows function_typical,
       function_corners, rejection and model_agreement at every corner.
   * - Y2
     - The leg current also carries the clear strings' current into vd, so
       bit 7's reference read 26 LSB off, and the fit with one series term
       refused every steered run (7.4e-4 of full scale at tt against
       2e-4).
     - high
     - The reference is the current through each integrator's input
       resistor, and the fit carries the clear strings' load on the
       source, y = G_set / ((1 + rho_s G_clear)(1 + zeta G_set) +
       rho_s G_set) + y0. The DC bench of fa_dac reads its bit currents at
       the virtual grounds too (Design notes, section 28).
     - Rows bit_weights and weight_recovery with mismatch at every corner,
       dac_bit_weights of signoff/fa_dac.toml, and the solver's tests on
       synthetic steered readings. The planted case
       ``dac_steer_nfet_on_g`` must fail dac_bit_weights.
   * - Y3
     - Record C's tones (37.8 to 39.4 MHz) were picked for the floor of
       the DAC before steering, so the tones bench might overstate the
       steered DAC's least rejection by up to about 1 dB.
     - medium
     - The 81-tone transistor sweep was run again on the steered DAC with
       its new table at every corner, and record C is picked from it.
     - ``make sweep`` (outside CI) and the rows function_typical,
       function_corners and rejection through the new record C.
   * - Y4
     - 16 MOSFETs on 278 add 5.8 % of device load, about 4 % of every
       channel run and about 520 s of a CI run.
     - low
     - Counted in the budget of the CI run. The cost was larger than the
       estimate: a tones run at tt took 236 s against 206 s before, run
       side by side, and the CI run of commit 6ed3c25 held 16,197 s
       against 13,274 to 13,986 s. Single nfet steer gates would halve the
       added devices and were not tried, so every steer gate is its string
       gate's twin.
     - The time tables of the README, from ``tools/fa_times.py`` on the
       run folders of the clean-clone CI run.

5. Findings on the simulation time
----------------------------------

The plan's run-time budget was reviewed after a CI run limited to two
cores, by reading and by hand; no circuit was simulated in that review. The
cases below are those that the simulation-time step covers. The runs named
under "Covered by" are part of ``.ci/run`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V6
     - Hardware added to the channel slows every bench of every row, not
       only its own rows, since every channel run evaluates each MOSFET
       about 100,000 times and the device load is about three quarters of
       a run. The budget had been judged on the premise that a run takes as
       long on two cores as when eight share eight cores. The CI run of
       commit 6e75bb4 limited to two cores (``taskset -c 0,1``) took
       87 min 25 s and summed to 10,198 s, against 13,274 to 13,986 s on
       8 cores, because a run alone on its core takes about half as long,
       so a 2-core run takes about 0.39 s for each second that an 8-core
       run sums.
     - high
     - The budget is set from the 2-core measurement: 9,500 s of 8-core
       sum after this step, 11,000 s with the drawn blocks, never more than
       15,000 s. The simulation-time step comes before any new hardware,
       and ``make test`` prints its wall time and each bench's simulation
       at the end of every run.
     - The clean-clone CI run of commit cf65ace limited to two cores
       (82 min 24 s, 9,566 s summed, SIGNOFF PASS on all three
       configurations) and the time tables of the README, section 7.
   * - W1
     - The target needs every lever at full value, and the 23 % of the
       clock lever was a share of analysis time from a run whose sequencer
       misfired.
     - medium
     - Each lever was counted from runs whose figures hold. The smooth
       clock was given up once its cause was found (the drivers' C2MOS
       flip-flops race on a 1 ns step that carries the whole edge, Design
       notes, section 30). Two leaner drivers missed the bit-skew row
       (section 31). The weights bench reads one window a code and fits
       what the window before leaves (section 32), and one channel run a
       crossing gives the five short figures (section 33). The 8-core sum
       went from 11,589 s (commit 27b3ce4) to 11,429 s (commit 38e6594) on
       the same machine, and the same circuits and benches summed to
       13,939 s in a later run (commit 5051786), over the 9,500 s target,
       so ci_simulation_time stays on the pending list.
     - The time tables of the README, section 7, from ``tools/fa_times.py``
       on the run folders of both clean-clone runs, and the pending row
       ci_simulation_time.
   * - W5
     - A clock receiver inside fa_drivers would delay only the code
       flip-flops' clock and take their hold margin, which rests on the
       co-simulated sequencer changing its codes 0.21 ns after the clock.
     - medium
     - No receiver was added, because the smooth clock's failure lay in the
       drivers' flip-flops and not in the clock's edges. The drivers bench
       measures the hold margin at each code edge where all eight D inputs
       change, and the datasheet (section 6) compares it with the routed
       sequencer's clock to output, at least 1.527 ns at the flow's slow
       corner and 0.532 ns at its fast one.
     - Row drivers_code_hold (at least 100 ps) of signoff/channel.toml at
       tt, ss_cold and ff_hot (203.7, 194.4 and 207.6 ps) and of
       signoff/crossings.toml at every crossing, read from the crossing
       bench (179.1 to 218.1 ps), in the CI run of commit 38e6594.
   * - W6
     - A merged crossing run would carry what reset leaves of the last
       sample into the offset, about 0.9 % at ss_cold by the review's
       estimate.
     - low
     - The crossing bench takes the offset behind two zero-input windows.
       The weights bench measured what reset leaves: 473 to 559 ppm of a
       full-scale sample at ss_cold over five mismatch samples and less
       than 3 ppm at tt and ff_hot (datasheet, section 2.7), seventeen times
       less than the estimate.
     - ``make crossing-check`` (outside CI), which runs the crossing bench
       and the five benches that it stands in for at
       ss_cold_fast_passives and ff_hot_slow_passives and holds each figure
       to a bound; on commit 6c5246c every figure lay within it, the offset
       within 0.009 mV. Rows offset, startup, integrator_bias,
       sample_hold_error and the driver rows of signoff/crossings.toml.

Findings W2 (the drawn blocks' extracted fingers), W3 (the
constant-impedance mode's steer lines), W4 (room for the next options) and
W7 (the pair's LEF over the MIM arrays) belong to the drawn-blocks step and
to the mode, and are not covered here.

6. Findings on the pin conditions
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - vddd at 1.62 V with vdda at 1.98 V fails HD3 and droop at ss,
       -20 C; 1 ns clk edges fail rejection at ff_hot.
     - high
     - Datasheet, section 1; Design notes, section 35.
     - No bench runs either case.
