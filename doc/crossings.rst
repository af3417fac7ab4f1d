Corner crossings
================

The locked corners pair each process corner with the passives and the temperature that
make it worst for timing: slow transistors with high resistance and capacitance at
-40 C and 1.71 V, fast transistors with low passives at 105 C and 1.89 V. The crossings
take the other combinations. The slow corner runs hot as well as cold, the fast corner
runs at 1.71 V and hot and at 1.89 V and cold, and each process corner runs once with
its passives at the opposite end (slow with res and cap low, fast with res and cap
high). Each block's shortest bench (sampling, dac_weights, comparator, noise, sequencer)
runs once in every case, at nominal matching.

The first four cases are the locked corners with the temperature and supply set on the
command line. A corner's passives cannot be set that way, so the last two come from a
configuration of their own (``bench/crossings.toml``), which defines those two corners
and the five benches and holds no rows, so that the sign-off run never reads it.

``make crossings`` runs every case one bench at a time, keeps each log in
``build/crossings``, and types the table below from those logs into
``build/crossings/table.rst``. A figure is judged against the row that holds it at
nominal matching, from the limits or from the project rows. A figure that no such row
holds is printed for reference. Every figure is from the schematic, with the comparator
and sequencer as drawn at the time of the run. The table is made again with the same
target on the extracted core.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figures (schematic)
     - Against the rows
     - Command
   * - slow_cold (ss, 1.71 V, -40 C)
     - sampling
     - error_mv 0.4578, stress_peak_v 1.921
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.02215, full_scale_v 2.031
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 0
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.559
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 24.89
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sampling
     - error_mv 0.4639, stress_peak_v 1.914
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02382, full_scale_v 2.031
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 0
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.7414
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 24.38
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=105 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sampling
     - error_mv 0.7328, stress_peak_v 1.907
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02069, full_scale_v 2.011
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 0
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.8915
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 17.25
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sampling
     - error_mv 0.5796, stress_peak_v 1.963
     - met (sampling_error), not met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.01901, full_scale_v 2.011
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 0
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - noise
     - input_noise_mv 0.6683
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 14.58
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=-40 --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sampling
     - error_mv 0.6494, stress_peak_v 1.914
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.0221, full_scale_v 2.01
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 0
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.5465
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 24.51
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ss_passives_low --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sampling
     - error_mv 0.4416, stress_peak_v 1.94
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02269, full_scale_v 2.031
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 2
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - noise
     - input_noise_mv 0.8986
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 15.06
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ff_passives_high --samples 0 -j 2``

Findings
--------

Fast and cold (ff, 1.89 V, -40 C) puts 1.963 V on the sampler, above the 1.95 V of
``sampler_stress``. The figure is the sampler's track input, which the bench's track
buffer kicks 73 mV above vdd at its falling edge. In the sampling bench that buffer
drives only the two samplers, about 6 fF. The converter's track net carries an estimated
15 fF of wire besides the sequencer, and with that load on the bench's track net the
same run gives 1.943 V (scratch deck). Every device gated from inside the sampler stays
within 1.944 V in both runs, so the circuit is not changed for this case.

The comparator bench decides two of its four small inputs wrongly at fast with passives
high. The same happens at the locked fast corner with the comparator schematic as it
stood during these runs, and not with the comparator of the last recorded sign-off run,
so it is not a crossing effect. No row holds ``comparator.wrong_decisions``.
