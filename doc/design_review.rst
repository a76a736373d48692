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
       that holds the unit switch) must fail function_typical. The model's
       sweep is pending.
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
     - The model takes Z_vg and each bit's turn-on charge from block
       simulations.
     - Not built yet: the model and its bench are pending.
   * - R6
     - Branch-current probes inside fa_dac do not survive extraction.
     - medium
     - Reference conductances come from 0 V sources in series with the
       source resistors and the voltages on fa_dac's port nets.
     - The weights bench measures them so today. The run with the drawn
       fa_dac is pending.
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
       sequencer bench's assertion is pending with that bench.
   * - S1
     - The weights bench printed the recovery error against the netlist's
       own conductances but nothing failed on it, so a solve biased towards
       binary values could hide a DAC error of 0.3 LSB.
     - high
     - The project row weight_recovery holds every recovered weight within
       0.1 LSB of the reference measured in the same run, in every sample
       and corner.
     - Row weight_recovery, with the samples and corners of bit_weights.
