# jarasyncsar datasheet

jarasyncsar is an 8-bit, 16 MS/s asynchronous SAR ADC hard macro on SKY130 at 1.8 V,
for sensor-node chips that need low-power sampling. A bootstrapped switch on each side
samples the differential input onto the top plates of a binary MIM capacitor DAC with
Vcm-based switching. A StrongARM comparator decides each bit, and its ready signal
clocks a TSPC token register, so the eight bit cycles time themselves within one sample
period. A small synthesised control turns a clock at four times the sample rate into
the track window and registers the code.

## Features

- 8 bits, 16 MS/s from a 64 MHz clock (four clock cycles a conversion)
- 2 Vpp differential full scale about a common mode of 0.9 V, input common mode
  0.8 to 1.0 V
- Bootstrapped LVT sampling switches, 15.6 ns track window
- 127 unit MIM capacitors a side with Vcm-based switching, no capacitor for bit 0
- Self-timed bit cycles, conversion within 45 ns at the slow corner (37.5 ns at most
  over the input common-mode range)
- Dual-rail static bit registers, so a stalled loop is seen and its code forced
- 1.71 to 1.89 V, -40 to 105 C, no trim

## Block diagram

```
 vinp --[sar_sampler]--+-- topp --+                 +-- outp, outn, ready --> [sar_sequencer] -- dp[7:0], dn[7:0], done
 vinn --[sar_sampler]--+-- topn --+-[sar_comparator]                      |  token register,
          ^ track      [sar_cdac]         ^ clkc <-------------------------+  bit registers,
          |               ^ dp/dn[7:1]    |                                   clkc generator
          |               +---------------+----------------------------------- dp/dn
 clk (4 fs) --> [sar_ctrl] --> track            dp/dn --> code[7:0], eoc, timeout
```

## Pins

The analog macro (sar_adc) and the control (sar_ctrl) are delivered apart. The control
is synthesised with the host chip's logic and placed beside the macro.

| Pin | Block | Direction | Description |
|---|---|---|---|
| vinp, vinn | sar_adc | analog in | Differential input, common mode vcm +- 100 mV |
| vrefp, vrefn | sar_adc | analog in | References, vcm +- 0.525 V |
| vcm | sar_adc | analog in | Common mode, 0.9 V |
| track | sar_adc, sar_ctrl | in, out | High: sample; falling edge starts the conversion |
| dp[7:0], dn[7:0] | sar_adc, sar_ctrl | out, in | Dual-rail bits; dp[k] high means bit k is 1, both low means unresolved |
| done | sar_adc | out | Bit 0 decided |
| vdd, vss | sar_adc | supply | 1.71 to 1.89 V |
| clk | sar_ctrl | in | 4 fs, 64 MHz at 16 MS/s |
| rst_n | sar_ctrl | in | Asynchronous reset, low active; holds track high |
| code[7:0] | sar_ctrl | out | Code of the last conversion, offset binary |
| eoc | sar_ctrl | out | One clock cycle high with each new code; low for the first conversion after reset |
| timeout | sar_ctrl | out | The reported code had unresolved bits and was forced |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 105 | C |
| Common mode vcm | | 0.9 | | V |
| Input common mode, (vinp + vinn) / 2 | 0.8 | 0.9 | 1.0 | V |
| Reference span vrefp - vrefn | | 1.05 | | V |
| Clock clk | 0.167 | 64 | 100 (stretch, tt only) | MHz |
| Input, differential | -1 | | +1 | V |

The corners of every figure below are tt (1.8 V, 27 C), ss (1.71 V, -40 C, resistors
and capacitors high) and ff (1.89 V, 105 C, resistors and capacitors low). Rows held at
the slow corner's other temperature name it.

## Performance

Every row of the specification and of the project, from the sign-off run that `.ci/run`
made on a clean clone of commit 9c9d625, pinned to two cores (`signoff run
signoff/sar_adc.toml`; the table is typed by python/jarasyncsar/datasheet.py from that
run's spec/values.csv). Each row's figure in it equals, to the digits printed, that
of the same run on commit 4c4ca19, which has the same circuits and decks, and which the
text below names. Every whole-converter run keeps ngspice's default tolerances.
Min and max are over the corners or samples in the Conditions column, and Typ is the tt
value; a row held at one other corner gives its figure as Max. The control's rows come
from one run each, with no corner. "Input CM" is the input's common mode where a row
sets it (vcm otherwise), and "codes as converted" marks the sampling bench with each
preset code the one that its sample converts to (Input common-mode range, below). The
run ends in `SIGNOFF OPEN`: the project's row power_macro (at most 200 uW) reads
206.1 uW and stands in the pending list. Every row of the specification itself is met,
and so is the stretch row rate_25msps.

| Row | Figure | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| function_typical | dc_levels.max_error_lsb | tt |  | 0.5765 |  | <= 1 | LSB | extracted |
| dc_levels | dc_levels.max_error_lsb | tt, ss, ff | 0.5765 | 0.5765 | 0.7882 | <= 1 | LSB | extracted |
| startup | startup.bad_conversions | tt, ss, ff | 0 | 0 | 0 | <= 0 | conversions | extracted |
| conversion_time | conversion.time_ns | ss at -40 C, ss at 105 C | 33.92 |  | 36.03 | <= 45 | ns | extracted |
| dnl | dac_weights.max_dnl_lsb | tt, ss, ff | 0.02072 | 0.02127 | 0.02504 | <= 0.5 | LSB | extracted (comparator load) |
| dnl_mismatch | dac_weights.max_dnl_lsb | tt, 20 mismatch samples | 0.01134 |  | 0.07099 | <= 0.5 | LSB | extracted (comparator load) |
| sampling_error | sampling.error_mv | tt, ss, ff | 0.4485 | 0.5131 | 0.6306 | <= 2.2 | mV | extracted (comparator load) |
| noise | noise.input_noise_mv | tt at 105 C, ss at 105 C, ff at 105 C | 0.6659 | 0.7064 | 0.7712 | <= 1.5 | mV | extracted |
| sndr | model.sndr_db | tt, ss, ff | 48.3 | 48.5 | 48.55 | >= 43.5 | dB | model |
| power | power.power_uw | tt |  | 206.1 |  | <= 300 | uW | extracted |
| model_agreement | dc_levels.model_difference_lsb | tt, ss, ff | 0 | 0 | 0 | <= 1 | LSB | model and extracted |
| comparator_offset | comparator.offset_mv | tt, sigma of 20 samples |  | 13.04 |  | reported | mV | extracted |
| rate_25msps | dc_levels_25msps.max_error_lsb | tt |  | 0.5765 |  | <= 1 | LSB | extracted |
| sfdr | model.sfdr_db | tt, ss, ff | 63.52 | 67.47 | 67.47 | >= 60 | dB | model |
| control_bench | control_bench.failures | one run |  | 0 |  | <= 0 | failures | model (RTL) |
| control_reset | control_reset.unknown_outputs | one run |  | 0 |  | <= 0 | outputs | RTL |
| control_routing | control_flow.route_violations | one run |  | 0 |  | <= 0 | violations | routed control |
| control_setup_slow | control_flow.setup_slack_slow_ns | one run |  | 0.629 |  | >= 0 | ns | routed control |
| control_hold_slow | control_flow.hold_slack_slow_ns | one run |  | 0.449 |  | >= 0 | ns | routed control |
| control_setup_fast | control_flow.setup_slack_fast_ns | one run |  | 1.427 |  | >= 0 | ns | routed control |
| control_hold_fast | control_flow.hold_slack_fast_ns | one run |  | 0.204 |  | >= 0 | ns | routed control |
| sequencer_order | sequencer.bad_stores | tt, ss, ff | 0 | 0 | 0 | <= 0 | stores | extracted |
| clkc_after_switch_off | conversion.clkc_before_switch_off | ss at -40 C, ss at 105 C | 0 |  | 0 | <= 0 | conversions | extracted |
| reset_clears_rails | startup.rails_in_reset | tt, ss, ff | 0 | 0 | 0 | <= 0 | rails | extracted |
| sampling_error_slow | sampling.error_mv | ss at -40 C, ss at 105 C | 0.4485 |  | 0.4577 | <= 2.2 | mV | extracted (comparator load) |
| sampler_stress | sampling.stress_peak_v | tt, ss, ff | 1.922 | 1.922 | 1.931 | <= 1.95 | V | extracted (comparator load) |
| full_scale | model.full_scale_v | tt, ss, ff | 2.013 | 2.03 | 2.043 | >= 2 | V | model |
| conversion_input_cm | conversion_input_cm.time_ns | ss at -40 C, input CM 0.8 V; ss at 105 C, input CM 0.8 V; ss at -40 C, input CM 1 V; ss at 105 C, input CM 1 V | 34.11 |  | 37.55 | <= 40.3 | ns | extracted |
| sampler_stress_input_cm | sampling_input_cm.stress_peak_v | tt, codes as converted, input CM 1 V; ss, codes as converted, input CM 1 V; ff, codes as converted, input CM 1 V | 1.851 | 1.851 | 1.931 | <= 1.95 | V | extracted (comparator load) |
| dc_levels_input_cm | dc_levels_input_cm.max_error_lsb | ss, input CM 0.8 V |  |  | 0.5765 | <= 1 | LSB | extracted |
| control_gate_level | control_flow.gate_level_failures | one run |  | 0 |  | <= 0 | failures | routed control |
| control_power | control_flow.power_uw | one run |  | 34.8 |  | <= 40 | uW | routed control |
| power_macro | power.power_uw | tt |  | 206.1 |  | <= 200 | uW | extracted |

Other figures of the same run:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Full scale, model's weights deck (Vpp) | 2.030 | 2.043 | 2.013 | extracted |
| Full scale, CDAC and comparator alone (Vpp) | 2.048 | 2.058 | 2.035 | extracted (comparator load) |
| Comparator offset, nominal matching (mV) | 0.50 | 0.30 | 0.84 | extracted (sar_core) |
| Sampler lag of the held sample at mid scale (ps) | 231 | 425 | 191 | extracted (comparator load) |
| Sampler turn-off after track falls (ns) | 0.127 | 0.161 | 0.108 | extracted (comparator load) |
| Loop with the comparator, track falling to done (ns) | 25.3 | 35.2 | 20.0 | extracted |
| SNDR, interleaved 128-point transistor record (dB) | 49.0 | | 48.7 | extracted (make fft) |

The reference span of 1.05 V gives at least 2 Vpp at every corner with each top plate
at its 27 fF budget, so the end levels of dc_levels no longer clip. The endpoint fit
then leaves the quantization of the other levels, which is why dc_levels reads 0.58 to
0.79 LSB on codes that are otherwise ideal to within a code. The transistor records
come from `make fft` at tt and ff on commit 4c4ca19 (README, Results), not from the
sign-off run.

The Source column says what was simulated. Only the comparator and the sequencer are
drawn, so "extracted" is a run in which they are simulated as Magic extracts them from
their layout (capacitance only), with the sampler and the CDAC as schematics with
estimated wire loads. "Extracted (comparator load)" marks a sampler or CDAC bench whose
only drawn cell is the comparator on the top plates. "Model" is the real-number model
with its parameters from block simulations at the same corner, "RTL" a logic
simulation of the control, and "routed control" its routed netlist with the
parasitics that the stock flow extracts. Noise is an estimate from .noise, because
ngspice devices are silent in a transient.

Sampler stress (rows sampler_stress and sampler_stress_input_cm) is the largest
gate-to-source or gate-to-drain voltage of a sampler device. The drain-to-source voltage
of the gate-discharge cascode is not counted, and it exceeds 1.95 V for tens of
picoseconds at each turn-off at ss, and at tt with the input common mode at 1.0 V. As
track falls, the off device pulls the cascode's source to vss faster than the boosted
gate discharges through it. The excess was seen in the sampler whose input sits at the
top of the range after the benches' full-scale steps, and inputs between the ends were
not run. The sampling benches at each corner on commit 1d37fcc, with each sampler's gate
minus gateoff written out from the deck that `signoff sim` left (sampler and CDAC
schematics, comparator extracted, the deck's 50 ps maximum step), give:

| Cascode drain to source, peak and time above 1.95 V at each turn-off | tt | ss | ff |
|---|---|---|---|
| Input CM 0.9 V (vcm), crossing codes, bench sampling | 1.949 V | 2.049 V, 30 ps | 1.797 V |
| Input CM 1.0 V, codes as converted, bench sampling_input_cm | 2.039 V, 12 to 23 ps | 2.149 V, 30 to 47 ps | 1.881 V |

With a 5 ps maximum step the ss figure at 1.0 V reads 2.18 V, above 1.95 V for 35 ps at
each turn-off.

## Conversion timing

```
edge    E0      E1      E2      E3      E4      E5      E6      E7      E8
clk     |^^^|___|^^^|___|^^^|___|^^^|___|^^^|___|^^^|___|^^^|___|^^^|___|^^^|___
track   |^^^^^^^|_______________________|^^^^^^^|_______________________|^^^^^^^
bits             7 6 5 4 3 2 1 0                 7 6 5 4 3 2 1 0
done    ____________________________|^^^|___________________________|^^^|_______
code    ================================X===============================X=======
eoc     ________________________________|^^^^^^^|_______________________|^^^^^^^
```

Track is high for one clock cycle of every four (15.6 ns at 64 MHz) and falls at a
rising clock edge. The switches open about 0.13 ns later (tt), the sequencer then
raises clkc, and the bits are decided from bit 7 down. At the rising edge that starts
the next track window, three clock cycles (46.9 ns) after track fell, the control
registers dp/dn, forces any unresolved bits (the first one to 1, the rest to 0), raises
timeout with such a code, and pulses eoc for one clock cycle. The host reads code while
eoc is high. eoc stays low for the first conversion after reset release.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Clock frequency, 4 fs | 0.167 | 64 | 100 (stretch, tt only) | MHz | |
| Track window, one clock cycle | | 15.6 | | ns | at 64 MHz |
| Sampler turn-off after track falls | 0.108 (ff) | 0.127 | 0.161 (ss) | ns | extracted (comparator load) |
| Track falling to done | 20.0 (ff) | 25.3 | 36.0 (ss, -40 C) | ns | extracted (sequencer bench at tt and ff, conversion bench at ss) |
| Track falling to done, input CM 0.8 V and 1.0 V | | | 37.5 (ss, -40 C, 0.8 V) | ns | extracted (conversion bench at ss, Input common-mode range) |
| Track falling to the capture edge | | 46.875 | | ns | three clock cycles |
| eoc high | | 15.6 | | ns | one clock cycle |

At 25 MS/s (100 MHz clock) the window is 10 ns and the capture edge comes 30 ns after
track falls. The stretch row rate_25msps reads 0.58 LSB at tt on the 32 DC levels. At
ss the conversion does not finish by the capture edge at 25 MS/s (36.0 ns at -40 C and
33.9 ns at 105 C, row conversion_time), so codes are forced and timeout is raised.

## Lowest sample rate

The bit registers are static and the token register is refreshed in every bit cycle, so
only the bootstrap capacitor must hold its charge for a whole clock cycle, while track
is high. A long track window was simulated at ff, 105 C (bench bench/droop.sp, sampler
and CDAC schematics, comparator extracted), with a full-scale step in its last 15 ns:

| Track window | Clock | Sample rate | Boost droop, P / N side | Sampling error |
|---|---|---|---|---|
| 15.6 ns | 64 MHz | 16 MS/s | | 0.67 mV |
| 250 ns | 4 MHz | 1 MS/s | 58 / 49 mV | 0.85 mV |
| 1 us | 1 MHz | 250 kS/s | 165 / 175 mV | 0.98 mV |
| 4 us | 250 kHz | 62.5 kS/s | 188 / 507 mV | 1.79 mV |
| 6 us | 167 kHz | 41.7 kS/s | 188 / 653 mV | 1.84 mV |

The error stays within the 2.2 mV of the sampling row down to 41.7 kS/s (a 167 kHz
clock), the lowest rate simulated, and this is the lowest rate on this sheet. A 20 us
window did not finish within the bench's 60 minutes. The droop is the fall of the
boosted gate above the input over the window, on the side held low (P) and high (N)
until the step. The runs: bench droop at ff, the first four windows in one `signoff sim
... droop --corner ff --at track_ns=15.625,250,1000,4000` and 6 us alone, from a
scratch configuration before the bench joined signoff/sar_adc.toml, on the netlists of
commit 1c7dcd9.

## Comparator regeneration and timeout window

The comparator regenerates with a time constant of 64 ps at tt, 227 ps at ss and 44 ps
at ff (the model's parameter bench, extracted comparator, in the sign-off run named
above). At tt the regeneration bench (`signoff sim signoff/sar_adc.toml regeneration
--corner tt`, low-Vt input row, extracted core, commit 4c4ca19; it gates nothing) gave
decisions of 0.83, 0.97, 1.12 and 1.27 ns at 1 mV, 100 uV, 10 uV and 1 uV of input
about its trip point, a time constant of 64 ps.

A conversion ends 36.0 ns after track falls at ss, -40 C (37.5 ns with the input common
mode at 0.8 V), and the control reads the bits 46.875 ns after track falls, with dp/dn
constrained to arrive by 45 ns. A decision may therefore take about 7.5 ns longer than
usual, which only an input within a few fV of a threshold needs. Such a conversion is not lost: the control forces the unresolved bits
(the first to 1, the rest to 0), which is within 1 LSB of the input, and raises
timeout with the code.

## Input common-mode range

The input's common mode may sit anywhere from 0.8 to 1.0 V (vcm +- 100 mV), the
tolerance to which a host's driver commonly holds it. The comparator's input pair is
low-Vt, so it keeps its overdrive at the low end: with a standard-Vt pair a conversion at
ss, -40 C took 43.9 ns with the input at 0.8 V. The benches take the common mode as the
parameter incm_v, and these rows of the sign-off run named above hold the range:

| Figure | Input CM 0.8 V | 0.9 V (vcm) | 1.0 V | Limit | Source |
|---|---|---|---|---|---|
| Conversion time, ss, 1.71 V, -40 C (ns) | 37.5 | 36.0 | 36.1 | <= 40.3, no timeout | extracted |
| Conversion time, ss, 1.71 V, 105 C (ns) | 34.5 | 33.9 | 34.1 | <= 40.3, no timeout | extracted |
| 32 DC levels after an endpoint fit, ss, -40 C (LSB) | 0.58 | 0.79 | | <= 1 | extracted |
| Sampler stress (largest gate-to-source or gate-to-drain voltage), tt / ss / ff (V) | | 1.922 / 1.928 / 1.931 | 1.851 / 1.870 / 1.931 | <= 1.95 | extracted (comparator load) |

Every conversion of those runs finished, with no timeout. The limit of 40.3 ns is the
conversion time measured at vcm when the core was first drawn, and holds the window to
the capture edge at 46.9 ns. The sampler stress at 1.0 V is taken with each preset code
of the sampling bench the one that its sample converts to: the bench's crossing codes
push a top plate half a span beyond the input's range in hold, a state that no
conversion reaches, and there read 2.02 / 2.03 / 2.01 V (`signoff sim
signoff/sar_adc.toml sampling --at incm_v=1.0`, commit 4c4ca19). The common mode sets
the comparator's own offset at nominal matching a little (-0.17, -0.36 and -1.02 mV at
0.8, 0.9 and 1.0 V at ss, -40 C, bench comparator with its sequencer load,
`--samples 0`), which stays a fixed offset of at most about 0.13 LSB.

## Reference, vcm, input and clock

| Input | Requirement |
|---|---|
| vrefp, vrefn | 1.425 V and 0.375 V (span 1.05 V about vcm), each from at most 20 ohm with 200 pF of decoupling on chip |
| vcm | 0.9 V from at most 20 ohm with 200 pF of decoupling |
| vinp, vinn | Common mode within vcm +- 100 mV, each side from 100 ohm; each side loads the source with about 0.9 pF during the 15.6 ns track window |
| clk | 64 MHz at 16 MS/s, 50 % duty cycle; track reaches the macro through a buffer with about 100 ps edges |
| rst_n | Low for at least one clock cycle after the supply is up; track stays high while it is low |

All figures on this sheet were simulated with these sources. At tt and 16 MS/s with a
-1 dBFS sine, vrefp supplies 4.8 uA on average and vrefn sinks 4.2 uA, vcm carries
0.3 uA, and the decoupling delivers the DAC's charge within each conversion (peaks of
about 40 uA reach the sources). The supply draws 160 uA on average with peaks of
3.9 mA (bench power_blocks, extracted core, commit 3bbc25b, before the sequencer took
its own buffer of track).

## Power by block

At tt, 1.8 V, 27 C and 16 MS/s with a -1 dBFS sine near Nyquist. The macro's blocks were
measured with an ammeter in each block's supply (bench power_blocks, `signoff sim
signoff/sar_adc.toml power_blocks --corner tt` on the netlists and layout of commit
4c4ca19, comparator and sequencer extracted, default xtrtol, 8 conversions). The control's power comes from OpenSTA at the tt
Liberty on its routed netlist and parasitics, with the activity of its gate-level
testbench (bench control_flow).

| Block | Power (uW) |
|---|---|
| Samplers, both sides | 9.6 |
| CDAC drivers | 27.1 |
| References and vcm | 8.7 |
| Comparator | 52.0 |
| Sequencer, its own buffer of track included | 106.3 |
| Bench track buffer | 2.4 |
| Macro, as the power row counts it (bench power) | 206.1 |
| Control (OpenSTA, track switching included) | 34.8 |
| Macro with its control, track counted once | 238.5 |

The power row of the specification (at most 300 uW) holds the transistor macro and is
met. The project's own rows ask at most 200 uW for the macro, to leave room for the
drawn array, and at most 40 uW for the control. The control's row is met, and the
macro's is pending at 206.1 uW. The sequencer and the comparator still draw most of the
macro's power, in their clock lanes and in the ready, outp and outn lanes. Track carries
32 fF (the samplers' track buffers, the input of the sequencer's own buffer of track
and the wire); the sequencer's buffer drives the clears of its bit rails and token
stages.

## Plots

![DNL and INL](dnl_inl.png)

![Model spectrum](spectrum_model.png)

![Transistor record spectrum](spectrum_transistor.png)

![One conversion at ss](conversion_ss.png)

DNL and INL come from the bit weights of the dac_weights bench (CDAC schematic with its
drivers, extracted comparator as load) at tt, ss and ff. The model's spectrum is its
8192-point record at tt, with parameters from the blocks at tt. The transistor spectrum
is the 128-point record of `make fft CORNER=tt`: eight runs of the whole converter at tt
(extracted core), each 16 conversions of a -1 dBFS sine of 63 cycles in 128 samples
(7.875 MHz), with input phases shifted by 16 samples and interleaved. The conversion
waveforms are the first reported conversion of bench waveforms, 1/8 LSB above mid
scale, at ss, -40 C, 1.71 V, extracted core. Every plot comes from `make plots` and
`make fft CORNER=tt` on commit 4c4ca19 (low-Vt comparator input row), at the default
xtrtol.

## Layout

| Cell | Size | Devices |
|---|---|---|
| sar_comparator | 15.05 x 27.05 um | 36 |
| sar_sequencer | 51.75 x 82.89 um | 422 |

![sar_comparator](sar_comparator.png) ![sar_sequencer](sar_sequencer.png)
