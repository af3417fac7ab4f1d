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
4c4ca19, with the comparator's low-Vt input row, the sequencer's own buffer of track
and the bisected comparator bench, about 17 minutes on the machine beside other runs.
signoff sim also runs the sampling bench at the input common mode of the row
sampler_stress_input_cm in each case; the table reads only the case's own run.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figures (comparator and sequencer extracted)
     - Against the rows
     - Command
   * - slow_cold (ss, 1.71 V, -40 C)
     - sampling
     - error_mv 0.4485, stress_peak_v 1.928
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.02504, full_scale_v 2.058
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - comparator
     - offset_mv -0.3594, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.4602
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_cold (ss, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 35.24
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=-40 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sampling
     - error_mv 0.4577, stress_peak_v 1.92
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02331, full_scale_v 2.058
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - comparator
     - offset_mv -0.5469, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.6659
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ss --at temp=105 --samples 0 -j 2``
   * - slow_hot (ss, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 33.16
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ss --at temp=105 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sampling
     - error_mv 0.7288, stress_peak_v 1.913
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02102, full_scale_v 2.035
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - comparator
     - offset_mv -1.422, wrong_decisions 2
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - noise
     - input_noise_mv 0.8037
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_hot_low_supply (ff, 1.71 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 23.3
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=105 --at vdd=1.71 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sampling
     - error_mv 0.5164, stress_peak_v 1.942
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim signoff/sar_adc.toml sampling --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.02274, full_scale_v 2.036
     - met (dnl), no row
     - ``signoff sim signoff/sar_adc.toml dac_weights --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - comparator
     - offset_mv -0.6406, wrong_decisions 1
     - no row, no row
     - ``signoff sim signoff/sar_adc.toml comparator --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - noise
     - input_noise_mv 0.5367
     - met (noise)
     - ``signoff sim signoff/sar_adc.toml noise --corner ff --at temp=-40 --samples 0 -j 2``
   * - fast_cold (ff, 1.89 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 19.79
     - met (sequencer_order), no row
     - ``signoff sim signoff/sar_adc.toml sequencer --corner ff --at temp=-40 --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sampling
     - error_mv 0.6809, stress_peak_v 1.921
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - dac_weights
     - max_dnl_lsb 0.02428, full_scale_v 2.035
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - comparator
     - offset_mv -0.3594, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - noise
     - input_noise_mv 0.4562
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ss_passives_low --samples 0 -j 2``
   * - slow_passives_low (ss, res and cap low, 1.71 V, -40 C)
     - sequencer
     - bad_stores 0, loop_ns 35.24
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ss_passives_low --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sampling
     - error_mv 0.4086, stress_peak_v 1.935
     - met (sampling_error), met (sampler_stress)
     - ``signoff sim bench/crossings.toml sampling --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - dac_weights
     - max_dnl_lsb 0.02241, full_scale_v 2.058
     - met (dnl), no row
     - ``signoff sim bench/crossings.toml dac_weights --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - comparator
     - offset_mv -0.8906, wrong_decisions 1
     - no row, no row
     - ``signoff sim bench/crossings.toml comparator --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - noise
     - input_noise_mv 0.7783
     - met (noise)
     - ``signoff sim bench/crossings.toml noise --corner ff_passives_high --samples 0 -j 2``
   * - fast_passives_high (ff, res and cap high, 1.89 V, 105 C)
     - sequencer
     - bad_stores 0, loop_ns 20.03
     - met (sequencer_order), no row
     - ``signoff sim bench/crossings.toml sequencer --corner ff_passives_high --samples 0 -j 2``

Findings
--------

Every figure that a row holds is met in every case. The sampler's largest gate-to-source
or gate-to-drain voltage is 1.942 V at fast and cold against the 1.95 V of
``sampler_stress``. The drain-to-source voltage of the gate-discharge cascode is not
counted in it and was not taken in the crossings (the datasheet, Performance, gives it
at the locked corners). In the schematic runs of the first crossings the sampler's
figure was 1.963 V at fast and cold: the bench's track buffer kicked the sampler's track
input 73 mV above vdd, because in the sampling bench it drove only the two samplers,
about 6 fF. The converter's track net also carries the sequencer's own buffer of track
and the wire (32 fF), and the sampling bench loads its track net with them.

The noise estimate is highest at ff, 1.71 V and 105 C, 0.80 mV against the 1.5 mV of
``noise`` (0.77 mV at the locked ff corner).

The comparator bench decides one of its four small inputs wrongly in every case, and
two at ff, 1.71 V. Its +-0.1 mV and +-1 mV inputs are taken from zero, and the
extracted layout's own offset at nominal matching is -0.36 to -1.42 mV in this bench;
no row holds ``comparator.wrong_decisions``. The largest, -1.42 mV at ff, 1.71 V and
105 C, is the one to watch: the sar_core row ``comparator_systematic_offset`` (at most
1 mV, its ramp bench, locked corners) reads 0.50 / 0.30 / 0.84 mV, and its bench at
that crossing (``signoff sim signoff/sar_core.toml comparator_offset --corner ff --at
vdd=1.71``) reads 1.0 mV, at the limit. Scratch edits of the extracted netlist at ff
put most of it on the ready net: latchn couples 0.052 fF more to ready than latchp
does, where ready's drain stubs in the XOR's PMOS row flank the latchn jumper, and
with that coupling equal the offset at ff reads 0.18 mV against 0.84 mV
(doc/notes.rst, Input common-mode range). The layout is left as drawn; the mismatch
offset (sigma 12.4 mV over 100 samples) is fifteen times larger.
