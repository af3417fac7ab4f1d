Design review
=============

The architecture was reviewed against the specification before design work, and again
in a second reading that worked concrete cases through it. Each finding below has the
failing case, its severity, what we changed, and the test or run that covers it. Runs named ``signoff sim`` or ``signoff run`` are the project's sign-off
command on ``signoff/sar_adc.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The store of a decision races the comparator reset; a late store loses the bit, an
       early token stage takes the old decision and can set both rails of a bit.
     - serious
     - clkc falls only when the current bit register is resolved, the token advances on
       the falling edge of ready, and register k is set by token[k] with outp or outn.
     - Row ``sequencer_order`` (bench ``sequencer``, which counts stores outside their
       own cycle and bits with both rails high) at tt, ss and ff; every whole-converter
       run turns a timed-out conversion into a failing figure.
   * - R2
     - DNL taken from binary weights reads 1 LSB on an ideal DAC, because bit 0 has no
       capacitor.
     - serious
     - Code edges are placed at the converter's own thresholds from the measured
       half-steps, and DNL comes from their spacing.
     - ``python/tests/test_linearity.py``: ideal weights give zero DNL, and an error on
       the 64-unit weight gives the expected DNL at codes 127 and 128 for both signs.
   * - R3
     - ready taken as "both outputs out of reset" never fires, so every code is forced.
     - moderate
     - ready is the XOR of the buffered outputs, with buffers skewed so that neither reads
       high near mid-rail.
     - Bench ``comparator`` prints ``wrong_decisions`` at +-1 mV and +-0.1 mV.
   * - R4
     - Signed figures against a lone maximum let a negative error or a missing code pass.
     - moderate
     - ``sampling.error_mv`` and ``dac_weights.max_dnl_lsb`` are magnitudes.
     - ``test_worst_is_largest_magnitude_in_any_order`` and the two-sign tests in
       ``python/tests``.
   * - R5
     - DC levels at the middles of codes 8k + 4 match the forcing pattern of a timeout, so
       a converter that misses its deadline passes.
     - serious
     - Levels sit at the middles of codes 8k + (k mod 8), and any timed-out conversion
       turns the run's figure into nan.
     - ``test_timeout_fails_with_its_count``; every whole-converter row prints nan with
       the count of timed-out conversions. The planted fault ``done_three_cycles_early``
       is caught by ``sequencer_order``, its shortest bench, at tt, ss and ff.
   * - R6
     - A sampler that never starts passes the start-up row, since stale charge gives
       repeatable codes.
     - serious
     - The start-up input alternates between codes 36 and 220, conversions 7 and 8 must
       be 184 +- 2 codes apart times the gain that conversions 9 and 10 (codes 22 and
       233) measure, that gain must lie within 0.8 to 1.2, and eoc is held low for the
       first conversion after reset.
     - Row ``startup`` at every corner; ``test_dead_sampler_fails_the_run``,
       ``test_spread_follows_the_measured_gain``. The planted fault
       ``bootstrap_charge_off`` is caught by ``sampling_error_slow``, its shortest bench
       (about 1 V of error at ss, -40 C and 105 C).
   * - R7
     - The sampler is slowest at 105 C, not at -40 C.
     - moderate
     - Every time budget holds at both temperature ends at 1.71 V.
     - Row ``sampling_error_slow`` (ss at -40 C and 105 C).
   * - R8
     - The sampler devices see 2.2 to 2.7 V at turn-on with a full-scale step.
     - moderate
     - The switches close before the bottom plates return to vcm, the boost is bounded,
       and the sampling bench prints the largest gate-to-source or gate-to-drain voltage
       and the time above 1.95 V.
     - Bench ``sampling`` at ff (1.89 V, 105 C), both steps; figures on the datasheet.
       The gate-discharge cascode's drain-to-source voltage is not counted. It exceeds
       1.95 V for tens of picoseconds at each turn-off at ss, and at tt with the input
       common mode at 1.0 V. The datasheet (Performance) gives its peaks and durations.
   * - R9
     - The vcm switches were in no budget, and a standard-Vt switch is nearly off at ss,
       -40 C.
     - serious
     - A bottom-plate return budget of 2 ns a bit at that corner, with LVT vcm switches;
       the sampling bench starts from codes 0 and 255 with live vcm switches.
     - Bench ``sampling`` from both preset codes at every corner and row
       ``sampling_error_slow``; rows ``dc_levels`` and ``conversion_time`` at ss.
   * - R10
     - Sampling and cycle budgets were set at nominal capacitance and a 1 V step.
     - moderate
     - Every time budget is stated at ss with cap high and a 2 V step.
     - Rows ``sampling_error_slow`` and ``conversion_time`` (ss, cap high, both
       temperatures).
   * - R11
     - Full scale falls short of 2 Vpp at cap low, so a full-scale sine clips.
     - moderate
     - Cp is held to 27 fF and the reference span is set for 2 Vpp at cap low; the model's
       sine is at -1 dBFS.
     - Row ``full_scale`` (``model.full_scale_v`` at least 2 V at every corner) on the
       model's weights deck, which holds the samplers and wiring that bring each top plate
       to the 27 fF budget, and row ``sndr`` at ff with the -1 dBFS sine.
   * - R12
     - The CPU budget was about half of what the rows need.
     - moderate
     - A 4 CPU-minute bound on a 32-conversion run, 0.5 minute on a block deck, faults on
       short benches.
     - Per-check times in ``report.json`` of the CI sign-off run; the measured times are
       in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The SNDR row passes on a model that has no signal-dependent sampling lag, although
       a lag that the sampling row allows costs about 2 dB of SNDR near Nyquist.
     - serious
     - The model is to take the sampler's signal-dependent lag, measured with the
       transistor sampler and live vcm switches on a near-Nyquist sine.
     - Row ``sndr`` (bench ``model``): ``bench/model_lag.sp`` runs both transistor
       samplers with the whole sar_cdac and live vcm switches on a 7.25 MHz sine at
       16 MS/s, and the model takes each side's lag as a function of the input level.
       Planted fault ``sampler_switch_minimum_width`` (the switch drawn at 0.42 um, whose
       lag only a fast input shows) must fail ``sndr``.
   * - S2
     - No row covers the control's share of the conversion window; dp/dn treated as
       asynchronous let every slack row pass.
     - serious
     - The flow is to constrain dp/dn to arrive 45 ns after track falls, captured three
       clock cycles after the edge that ends track.
     - Rows ``control_setup_slow``, ``control_hold_slow``, ``control_setup_fast`` and
       ``control_hold_fast`` (bench ``control_flow``): dp/dn arrive 45 ns after track
       falls, as a generated clock whose latency holds the clock-to-track delay, and are
       read three cycles after the edge that ends track. The code register takes them
       from the pins on a gated clock and decodes the forcing behind it.
   * - S3
     - The sign can be decided before the sampling switches open.
     - serious
     - The sequencer delays the first rise of clkc after track falls; the conversion bench
       checks every conversion for clkc rising before both boosted gates are off.
     - Row ``clkc_after_switch_off`` (bench ``conversion`` at ss, -40 C and 105 C) and
       ``test_clkc_before_switch_off_fails``.
   * - S4
     - Reset with track low can leave a bit with both rails high, shorting the references
       through its drivers for as long as reset is held.
     - serious
     - The control sets track asynchronously while reset is low, which clears the
       sequencer.
     - Row ``reset_clears_rails`` (bench ``startup``, every corner); ``control_bench``
       checks that reset raises track within 1 ns.

Repairs after the first landing
-------------------------------

The review of the first landing, on the schematic, found three more cases. Each repair
has its run; the figures are those of the runs named, with the comparator and sequencer
extracted from their layouts unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sampler's devices reached 2.06 V (tt) and 2.04 V (ff) at turn-on, up to 1.1 ns
       above 1.95 V over the sampling bench's five windows.
     - serious
     - The top-to-gate device was narrowed from 1 to 0.42 um, so the gate climbs over
       about 1 ns and the top plate follows within 1.92 V; the first track buffer's NMOS
       was narrowed to 0.42 um, MOS loads on trackb, trackd and trackbd take up the
       kicks past the rails, and a half-width dummy on the gate discharge takes back its
       channel charge. The sampling bench's track net now carries the sequencer's clear
       gates and a wire, as in the converter.
     - Project row ``sampler_stress`` (``sampling.stress_peak_v`` at most 1.95 V, tt, ss
       and ff): 1.911 (tt), 1.918 (ss), 1.930 (ff) V, and 1.941 V at ff, -40 C in the
       crossings (``make crossings``); the sampling rows keep their margin. With the
       redrawn sequencer's rail clears on track (about 160 fF) it read 1.979 V at ss;
       with the sequencer's own buffer of track (32 fF on the port) it reads 1.921,
       1.928 and 1.931 V at tt, ss and ff in the sign-off run of commit 62b5ce0.
   * - L2
     - At ss, -40 C, 1.71 V an input on a threshold held the first decision for 8.5 ns.
     - moderate
     - The comparator's regeneration is measured and printed for the datasheet; it gates
       nothing. The 8.5 ns decision was the simulator's exact balance at the first
       conversion, not a regeneration time (doc/notes.rst, regeneration bench).
     - Bench ``regeneration`` (``signoff sim signoff/sar_adc.toml regeneration --corner
       ss``): decision times at 1 mV, 100 uV, 10 uV and 1 uV of input, the time
       constant and the input window that stretches a conversion past 45 ns.
   * - L3
     - A 32-conversion run took 4.8 CPU-minutes on the schematic against a 4 CPU-minute
       target.
     - moderate
     - Measured again with the extracted core: 15.8 to 24.9 CPU-minutes at tt, as the
       machine is more or less loaded, because the control's ``d_cosim`` makes ngspice
       take about 2.5 times as many timepoints. xtrtol 4 took a third off and then
       proved to decide codes wrongly at ff (R18), so every deck keeps the default, and
       the run takes 5.9 CPU-minutes pinned to one core (commit 62b5ce0); a day later
       the same machine took 10.9 for commit e34b6b5 and 12.0 for the commit before its
       low-Vt input row. The row stands in the pending list with those figures.
     - ``make run`` on a clean clone and ``signoff sim signoff/sar_adc.toml dc_levels
       --corner tt``; row ``cpu_32_conversions`` of signoff/pending.

Energy and CPU review
---------------------

The review of the energy and CPU plan, made with the core drawn, found five more cases.
The figures are those of the runs named, with the comparator and sequencer extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The span that gives 2 Vpp at ff fails the start-up check at ss, where the two
       levels come out about 181 codes apart against 184 +- 2.
     - serious
     - The span is 1.05 V with each top plate at its 27 fF budget, and the start-up
       check expects 184 codes times the gain that conversions 9 and 10 of the same run
       measure, within 0.8 to 1.2, with its +-2 code window.
     - Row ``full_scale`` (``model.full_scale_v`` at least 2 V at tt, ss and ff);
       ``startup`` at every corner (expected spread 180.5 and 182.3 codes at tt and ff,
       180 and 182 measured);
       ``test_short_full_scale_clips_the_end_levels`` (an ideal quantizer at 1.973 Vpp
       scores 2 LSB) and ``test_spread_follows_the_measured_gain``.
   * - R14
     - The measures first named could not reach the energy targets.
     - serious
     - A C V squared count over every extracted net, grouped, stands beside the blocks'
       supply power. The sequencer was redesigned from the largest groups down and the
       comparator's pair and latch made lighter (doc/notes.rst, Energy).
     - ``make energy`` (count against supply within 15 %: 1.05 and 1.11 before, see
       doc/notes.rst for after) and ``power_blocks`` at tt. Row ``control_power`` (at
       most 40 uW) is met at 34.8 uW once track carries 32 fF; row ``power_macro`` (at
       most 200 uW) reads 206.1 uW in the sign-off run of commit 4c4ca19 (205.7 uW before
       the low-Vt input row) and stands in the pending list with its attempts.
   * - R15
     - The conversion at ss, -40 C already took 40.3 ns, and ready's load is on the loop
       at both edges.
     - moderate
     - No energy change may lengthen it. The sign cycle, the longest bit cycle and the
       last cycle are printed beside the conversion time.
     - ``conversion`` at ss, -40 C and 105 C, default xtrtol: 40.30 ns before (sign
       7.03, bit 5.63, last 2.62 ns) and 37.51 ns after (6.65, 5.03, 2.08 ns);
       ``test_cycles_are_split_at_the_clkc_rises`` in
       ``python/tests/test_conversion.py``.
   * - R16
     - Loosening the truncation tolerance gains nothing, and the plan undercounted the
       model's parameter decks.
     - moderate
     - Fewer devices and nodes in the whole converter (the sequencer went from 500 to
       418 devices), KLU in the block decks where it gave the same figures in less time,
       model_agreement without the lag and noise decks that a held, noiseless level
       cannot show, and the sizing tables without a .lib call. No tolerance changed.
     - The per-check times in report.json and ``time taskset -c 0,1 bash .ci/run`` on
       a clean clone (README, Running it): 86.6 CPU-minutes and 48.3 minutes for commit
       62b5ce0 at the default xtrtol (R18, R23).
   * - R17
     - The control's 30 uW target was below its registers' floor.
     - moderate
     - The target is 40 uW. Two registers left the 64 MHz clock, the clock tree lost its
       leaf buffers and the inputs their buffers, and dn[7:1] got a clock gate of their
       own that opens only in a conversion that ran out of time.
     - Row ``control_power`` on control_flow's OpenSTA power at tt, printed by group
       (clock network, registers, ports, logic); every slack positive with the 5 %
       derate.

Tolerance and track review
--------------------------

The review of the redrawn core and of the plan's sections on track distribution and CPU
found the cases below. R19 and R20 concern the drawn array and the assembled macro,
which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Codes measured at xtrtol 4 are wrong at ff: a near-Nyquist sine through the
       extracted converter read SNDR 44.1 dB at xtrtol 4 against 49.2 dB at the default.
     - serious
     - Every deck that measures codes, power or start-up keeps ngspice's default xtrtol;
       no deck sets it.
     - dc_levels at tt, ss and ff at the default (0.647 LSB at ff against 0.93 at
       xtrtol 4); ``make fft CORNER=tt`` and ``make fft CORNER=ff`` on commit 62b5ce0:
       SNDR 49.0 and 48.7 dB, SFDR 59.9 and 60.7 dB (README, Results).
   * - R21
     - With the clears off track, the control's hold check on dp/dn from track's rising
       edge read -0.07 ns at the fast corner.
     - moderate
     - The minimum input delay of dp/dn is the extracted sequencer's clear delay at ff,
       0.474 ns from track at the port to the first dp/dn falling, less the 5 % early
       derate: 0.45 ns.
     - Row ``control_hold_fast`` with track at 32 fF: 0.204 ns worst (phase register),
       0.384 ns on dp/dn (``signoff sim signoff/sar_adc.toml control_flow``).
   * - R22
     - A buffer of track inside the sequencer moves 136 fF off the port but saves no
       power, so it has to be counted in the sequencer.
     - moderate
     - The sequencer clears its rails and token stages from its own buffer, which the
       block meter of ``power_blocks`` includes; the port carries 32 fF. Driver logic a
       half-array comes with the drawn array.
     - ``power_blocks`` at tt (sequencer 106.2 uW, of which the buffer and its clear
       lanes take 8.1 uW in ``make energy``) and row ``power_macro`` (206.1 uW, pending).
   * - R23
     - The CPU budget named no machine: one commit's ``.ci/run`` took 100.8
       CPU-minutes on one idle 8-core machine and 209.7 on another.
     - moderate
     - CPU is measured with nothing else running and pinned to two cores, and held
       within 120 CPU-minutes and 100 minutes of wall time there. The codes' return to
       the default xtrtol is paid for by work no longer done twice: model_agreement
       comes from the dc_levels run, the comparator's offset from a bisection of single
       decisions, dac_weights steps from their own settling, and each planted fault
       from its shortest bench.
     - ``time taskset -c 0,1 bash .ci/run`` on a clean clone of commit 62b5ce0: 48.3
       minutes and 86.6 CPU-minutes; of commit 4c4ca19, with the rows of the input
       common-mode range: 56.4 minutes and 104.4 CPU-minutes; of commit 9c9d625, the
       same circuits and rows: 47.5 minutes and 87.1 CPU-minutes, with the per-check
       times of report.json in the README (Running it).
   * - R24
     - An input common mode below vcm stalls the loop at the slow, cold corner: with the
       input at vcm - 100 mV the extracted converter of commit 9c97135 at ss, -40 C,
       1.71 V converted in 43.6 to 47.0 ns in the review's record, and some conversions
       timed out, because the standard-Vt input pair has about 0.1 V of overdrive at
       0.8 V there (the conversion bench here: 43.9 ns, no timeout in the six
       conversions it judges).
     - serious
     - The comparator's input row (pair, dummies and tail) is low-Vt at the same size,
       so the gate area on the top plates is unchanged; layout/core.tcl draws it and
       sar_core's DRC and LVS pass. The benches take the input common mode as incm_v,
       vcm by default, and the datasheet gives 0.8 to 1.0 V as the input common-mode
       range. The 1 mV decision at ss, -40 C, 0.8 V takes 1.53 ns against 2.86 ns
       before (bench comparator, ``--samples 0``).
     - Project rows in the sign-off run of commit 4c4ca19: ``conversion_input_cm`` (ss,
       1.71 V, -40 and 105 C, input CM 0.8 and 1.0 V, at most 40.3 ns with no timeout):
       37.5, 34.5, 36.1 and 34.1 ns; ``dc_levels_input_cm`` (ss, -40 C, 0.8 V, at most
       1 LSB): 0.58 LSB; ``sampler_stress_input_cm`` (1.0 V at tt, ss and ff, at most
       1.95 V, each preset code the one its sample converts to): 1.851, 1.870 and
       1.931 V. The earlier rows hold: conversion_time 36.0 and 33.9 ns, noise 0.71 to
       0.77 mV, comparator_systematic_offset 0.50 / 0.30 / 0.84 mV, power 206.1 uW
       against 205.7 before. The offset sigma reads 13.0 mV over the row's 20 samples
       and 12.4 mV over 100 (10.7 mV over 100 with the standard-Vt row). At the
       crossing ff, 1.71 V, 105 C the systematic offset reads 1.0 mV, at its limit
       (doc/crossings.rst). Notes in doc/notes.rst, Input common-mode range.
