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
holds is printed for reference. Every figure below comes from the comparator and the
sequencer as Magic extracts them from layout/core.tcl (capacitance only) and from the
sampler and CDAC schematics; the table script refuses a log in which signoff names
either drawn cell among the schematics it simulated. The run: ``make crossings`` on commit
a6a51de, 32.8 minutes on a machine shared with a sign-off run.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figures (comparator and sequencer extracted)
     - Against the rows
     - Command
   * - slow_cold (ss, 1.71 V, -40 C)
     - sampling
     - error_mv 0.4425, stress_peak_v 1.918
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.022, full_scale_v 2.021
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.452
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 39.71
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sampling
     - error_mv 0.4497, stress_peak_v 1.912
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02409, full_scale_v 2.021
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.6339
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 37.31
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=105 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sampling
     - error_mv 0.7328, stress_peak_v 1.903
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02054, full_scale_v 1.995
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - comparator
     - offset_mv -1, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.6503
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 26.53
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sampling
     - error_mv 0.498, stress_peak_v 1.941
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.01943, full_scale_v 1.996
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - noise
     - input_noise_mv 0.4817
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 22.47
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=-40 --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sampling
     - error_mv 0.6725, stress_peak_v 1.91
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.0217, full_scale_v 1.995
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.4429
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 39.71
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ss_passives_low --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sampling
     - error_mv 0.3897, stress_peak_v 1.935
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02275, full_scale_v 2.021
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - noise
     - input_noise_mv 0.6571
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 23.02
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ff_passives_high --samples 0 -j 2``

Findings
--------

Every figure that a row holds is met in every case. The sampler's largest device
voltage is 1.941 V at fast and cold against the 1.95 V of ``sampler_stress``. In the
schematic runs of these crossings it was 1.963 V there: the bench's track buffer kicked
the sampler's track input 73 mV above vdd, because in the sampling bench it drove only
the two samplers, about 6 fF. The converter's track net also carries the sequencer's
clear gates and an estimated 15 fF of wire, and the sampling bench now loads its track
net with both, as the converter does; ``sampler_stress`` holds the figure at tt, ss and
ff.

The comparator bench decides one of its four small inputs wrongly in every case. Its
+-0.1 mV inputs are smaller than the extracted layout's systematic offset, 0.24 to
0.48 mV at tt, ss and ff (row ``comparator_systematic_offset`` of signoff/sar_core.toml,
at most 1 mV), so one sign lands on the wrong side. The bench's own ramp, in 1 mV steps,
puts the trip point at 0 +- 0.5 mV in five cases and at -1 +- 0.5 mV at fast and hot at
1.71 V, where ``signoff sim signoff/sar_core.toml comparator_offset --corner ff --at
temp=105 --at vdd=1.71`` gives 0.5 mV; the +-1 mV decisions are therefore on the right
side in every case. The offset is 1/16 of an LSB and small beside the mismatch offset
(sigma about 12 mV); no row holds ``comparator.wrong_decisions``.
