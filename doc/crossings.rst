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
7c1b564, with the comparator and sequencer redrawn for energy, about 16 minutes on
the machine. Its sampling runs load track with the 40 fF of the earlier sequencer;
commit 19bb09a then gave the sampling bench the 160 fF that track carries now, and the
crossings were not run again after it.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figures (comparator and sequencer extracted)
     - Against the rows
     - Command
   * - slow_cold (ss, 1.71 V, -40 C)
     - sampling
     - error_mv 0.4528, stress_peak_v 1.927
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.02167, full_scale_v 2.058
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.4902
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 36.73
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sampling
     - error_mv 0.4505, stress_peak_v 1.921
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.0236, full_scale_v 2.057
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.6747
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 33.84
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=105 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sampling
     - error_mv 0.7345, stress_peak_v 1.913
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.0202, full_scale_v 2.035
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.7043
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 23.68
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sampling
     - error_mv 0.5073, stress_peak_v 1.941
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.01906, full_scale_v 2.035
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - noise
     - input_noise_mv 0.5235
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 20.55
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=-40 --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sampling
     - error_mv 0.6785, stress_peak_v 1.921
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.0208, full_scale_v 2.035
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.4792
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 36.73
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ss_passives_low --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sampling
     - error_mv 0.3901, stress_peak_v 1.935
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02239, full_scale_v 2.058
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - comparator
     - offset_mv 4.337e-16, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - noise
     - input_noise_mv 0.7136
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 20.53
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ff_passives_high --samples 0 -j 2``

Findings
--------

Every figure that a row holds is met in every case. The sampler's largest device
voltage is 1.941 V at fast and cold against the 1.95 V of ``sampler_stress``. In the
schematic runs of the first crossings it was 1.963 V there: the bench's track buffer
kicked the sampler's track input 73 mV above vdd, because in the sampling bench it
drove only the two samplers, about 6 fF. The converter's track net also carries the
sequencer's clear gates and wire, and the sampling bench loads its track net with them.
With the 160 fF of the redrawn sequencer the locked slow corner itself reads 1.979 V
(row ``sampler_stress``). The sequencer now clears its rails from its own buffer of
track, the port carries 32 fF, and the sampling bench reads 1.922, 1.928 and 1.931 V at
tt, ss and ff and 1.942 V at ff, -40 C (``signoff sim signoff/sar_adc.toml sampling``);
the crossings were not rerun with it.

The comparator bench decides one of its four small inputs wrongly in every case. Its
+-0.1 mV inputs are smaller than the extracted layout's systematic offset, 0.16 to
0.26 mV at tt, ss and ff (row ``comparator_systematic_offset`` of signoff/sar_core.toml,
at most 1 mV), so one sign lands on the wrong side. The bench's own ramp, in 1 mV steps,
puts the trip point at 0 +- 0.5 mV in every case, so the +-1 mV decisions are on the
right side. The offset is small beside the mismatch offset (sigma 8.0 mV); no row holds
``comparator.wrong_decisions``. The bench has since replaced its ramp by a bisection of
single decisions, and the crossings were not rerun with it.
