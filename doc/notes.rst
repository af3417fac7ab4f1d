Design notes
============

Failures met while the first cut was designed, each with its cause and the fix. The
figures come from ``signoff sim`` runs of the schematic and from scratch decks at the
corner named.

Sampler
-------

- The bootstrap capacitor's bottom plate fell up to 0.4 V below vss at turn-on and
  turn-off, because it floated between the reset device and the input device. The plate
  is now released three loaded buffer stages after the boost starts.
- Long-channel delay inverters (L 0.6) kicked their outputs 0.25 V above vdd through
  their own gate capacitance. They were replaced by normal inverters loaded with MOS
  capacitors.
- A 3 um top-to-gate PMOS raised the switch gate so fast that the switch saw 2.24 V at
  ff before its top plate moved. It is now 1 um.
- A 5 um switch gave 1.1 mV of turn-off error at ff. At 3 um it gives 0.61 mV, with
  the sampling time constant still near 0.5 ns at ss, 105 C.
- With the default ``reltol`` the sampling error wandered between 0.26 and 0.87 mV as
  the step size changed. The sampling bench sets ``reltol=1e-4`` and a 50 ps step limit.
- Tying only the gate of the bootstrap charging device off does not stop the sampler,
  because its drain junction still charges the capacitor top to about vdd - 0.5 V. The
  planted fault therefore ties all four terminals.
- The bootstrap capacitor charges only while track is low. After a long track (reset
  holds track high) the first conversion samples with a discharged capacitor, and at ss,
  -40 C the top plates reached only 1.12 / 0.21 V for a 1.4 / 0.4 V input. That
  conversion is never reported, because eoc is held low for the first conversion after
  reset release, and the start-up bench shows the second one correct.

- The switch saw 2.06 V from gate to top plate at tt at turn-on. The 1 um top-to-gate
  device raised the gate to vin plus the boost in 0.4 ns, while the top plate, which can
  start 1.5 V below vin, lagged behind it. At 0.42 um the gate takes about 1 ns and the
  peak is 1.91 V at tt.
- With that fixed, ff at 1.89 V still put 1.97 to 1.99 V on devices, because each buffer
  edge kicked the next node 50 to 100 mV past a rail through gate overlap. MOS loads on
  trackb, trackd and trackbd, a narrower trackb pull-down and a half-width dummy on the
  gate discharge node bring ff to 1.94 V, for 0.03 to 0.05 ns of extra turn-off.
- At ff, 1.89 V, -40 C the sampling bench's track buffer, loaded by the two samplers
  alone, overshot vdd by 73 mV and put 1.963 V on the track buffer's input devices. The
  converter's track net also carries the sequencer's clear gates and about 15 fF of
  wire, and the bench now loads track with both; the peak is then 1.941 V.

Capacitor DAC
-------------

- Full LVT transmission gates of 0.5 um a unit as vcm switches settled fast but drew
  39 uW from vdd at tt, since the LVT PMOS (L 0.35) costs about twice the gate
  capacitance of the LVT NMOS for the same conductance. The vcm switch is now a wide LVT
  NMOS with a small LVT PMOS beside it.
- An LVT NMOS alone took 2.85 ns to settle at ss, -40 C, because a plate pushed above vcm
  saturates it with only vdd - vcm = 0.81 V of gate drive. The 0.15 um a unit LVT PMOS
  takes over there.
- Narrow LVT NMOS devices are ten times weaker per micron at ss, -40 C (156 kohm um at
  1 um against 15 kohm um at 6 um and wider). Every vcm NMOS is at least 1.3 um and is
  built of fingers up to 8 um. The switch-resistance tables use 5 um devices for the
  same reason.
- Stronger reference switches did not settle faster, because the vcm path sets the
  speed, and were reverted.
- The driver NAND at a fan-out of 8 was the slowest stage (155 ps at ss, -40 C). It is
  now sized at a fan-out of 4.

Comparator and sequencer
------------------------

- The first cycle took 4.3 ns at tt. The ready XOR was too weak for about 35 fF of
  fan-out and the DAC delay chain was 1.7 ns. The XOR was widened, the set gates made
  small NAND3s, ready buffered before the TSPC clock gates, and the delay chain cut to
  two stages.
- Doubling the XOR pushed the comparator to 40.9 uW against its 40 uW budget. The XOR
  is now 2.2 / 1.1 um, for 39.6 uW.
- Both +-0.1 mV decisions were wrong at ff, 105 C, because the first output inverter
  switched at 0.79 V, close to the latch's metastable level. A wider NMOS and a 0.5 um
  PMOS move its threshold to 0.66 to 0.69 V, at a cost of about 0.2 ns of decision time.
- The ``.noise`` operating point of the comparator with clkc high sat at the
  metastable point (diffusion nodes at 47 mV), which is not the integrating bias. The
  noise bench holds both latch nodes at vdd through 1 ohm.
- A stalled loop made the sequencer bench's measures fail, which signoff counts as an
  error rather than a miss. The checks now use find, min and max over fixed windows, so a
  stalled loop prints a failing count.
- done was only an output at first, and the loop was stopped by bit register 0
  directly, so a done taken from the wrong stage went unseen. The clkc generator now
  stops on done, as the conversion scheme intends.

Whole converter
---------------

- The first whole-converter deck ran nothing in batch mode: a deck with ``.save`` and
  no ``.print`` needs a ``.control`` section with ``run``.
- The control's clock through an ``adc_bridge`` with a band between ``in_low`` and
  ``in_high`` passed through the unknown state on every rising edge, which Icarus counts
  as two rising edges, so the track window came every two clock cycles. Both thresholds
  are now vdd/2.
- The bridges and ``d_cosim`` default to 1 ns delays. Every delay is set to 10 ps.
- With the supply ramped from zero and the references already up, about 17 mA flowed
  through the forward-biased junctions of the vrefp switches at time zero. The
  references of the whole-converter benches now ramp with the supply.
- A 32-conversion run took 9 CPU-minutes with ngspice's default solver. KLU makes it
  about 5, still above the 4 CPU-minute target.
- ``xtrtol`` (the trtol that ngspice uses once a deck holds an XSPICE device) was swept
  on the first six conversions of the dc_levels deck with the extracted core, tt and ss.
  At 4 and 5 the codes were those of the default 1, and the top plates 1 ns after each
  sample and 40 ns later stayed within 0.12 mV (4) and 0.26 mV (5) of it, for 67 % and
  51 % of the CPU time at tt. At 6 the first conversion after reset ended 15 mV away on
  the top plates, a bit decided wrongly, and at 7 every reported code moved by one or
  two. We took 4, two steps from the first failure.
- The first sign-off run with xtrtol 4 gave a conversion time of 41.2 ns at ss, -40 C,
  against 40.3 ns before. The same conversion deck at xtrtol 1 and 4 gave the same codes,
  with every one of its seven conversions 0.6 to 0.9 ns longer at 4, so the looser
  tolerance slows the simulated bit loop by about 2 %. A second ``.options xtrtol=1``
  line in the conversion deck changed nothing, since ngspice keeps the first value. The
  harness now leaves xtrtol alone, the decks that measure codes and power set 4, and the
  conversion bench keeps the default. Power at tt came out 297.0 uW at 4, against
  295.9 uW at 1 before.
- With the core redrawn for energy, xtrtol 4 decided codes wrongly at ff. A coherent
  near-Nyquist sine through the extracted converter (eight runs of 16 conversions) gave
  SNDR 44.1 dB at ff with xtrtol 4 against 49.2 dB at the default, with 27 of 128
  samples one code apart and single samples up to 1.5 LSB off, and 47.5 against
  48.4 dB at tt. The six conversions of the earlier sweep held no code near a threshold
  at ff. Every deck now keeps the default, and dc_levels at ff reads 0.647 LSB there
  against 0.93 LSB at xtrtol 4 (``signoff sim signoff/sar_adc.toml dc_levels --corner
  ff``). A 32-conversion run at tt takes 354 CPU-seconds at the default, pinned to one
  core with nothing else running (``make run``).
- Any XSPICE instance in a deck makes ngspice take about 2.5 times as many timepoints
  through each conversion. In a 120 ns slice of the tt dc_levels deck, 617 timepoints
  were accepted with the control replaced by a pulse source and 1520 with only an
  unconnected ``d_pullup`` and ``d_inverter`` added, and 1529 with the control's
  ``d_cosim`` and its bridges. Loading the devices takes about 80 % of the transient
  time, so the time grows with the timepoints. Every
  whole-converter bench runs the control through ``d_cosim``, so each conversion costs
  30 to 45 CPU-seconds at tt with the extracted core, as the machine is more or less
  loaded. In the same deck on this machine
  the netlists of the first landing took 43 CPU-seconds a conversion, so the
  4.8 CPU-minutes measured for them before do not reproduce here.

Layout and extraction
---------------------

- In the comparator's first layout the drain tracks of the input pair sat at two
  heights, dip nearer the pair than din, and the extracted offset was 2.4 mV at tt.
  The tracks now change height at the centre line, so that dip on the left is the mirror
  image of din on the right, and twin nets share a track height in every channel.
- The comparator's drawn wiring was 15 to 30 times the schematic's estimates (9 fF on
  dip and din, 7 fF on each latch node), and the first extracted decision took 1.21 ns
  at tt against 0.61 ns on the schematic. The second layout lets the pair's drains
  and the latch sources share one channel and the latch gates of both rows meet in the
  next, which shortens the jumpers; the extracted
  decision is 0.84 ns at tt with a large input.
- Netgen kept the input pair's shorted dummies as devices and LVS failed on a count.
  The schematic now holds the two dummies (gate, drain and source on the tail), as they
  are drawn.
- Magic's Tcl took ``7 / 2`` as integer division and placed a row half a pitch off; every
  coordinate is now computed in floating point.
- A second run of the layout script loaded the last build's ``.mag`` and drew on top of
  it. The script deletes each cell's ``.mag`` before drawing it.
- ``magic::gencell`` drew nothing on its first call in a fresh cell without a box, and
  two calls with one name returned the first device. The script sets a box first and
  names each generated device by its size.
- The sequencer's drawn wires loaded ready with 43 fF, trackb with 44 fF and the clkc
  generator's inner nets with 27 fF, against the few femtofarads of the estimates. The
  loop at ss went from 22.8 ns on the schematic to 36.0 ns extracted, 43.7 ns with the
  first comparator layout as well. The ready and track buffers were widened, the DAC
  delay line shortened (0.15 um gates) and the track delay line cut to one 0.5 um stage.
- A wider track pitch in the slice gave less coupling but longer wires, and the loop
  was slower; the pitch is back at 0.42 um.
- Notches narrower than the minimum spacing where a via pad met a track end failed
  met1.2 and met2.2 in the KLayout deck. The pads and track ends were redrawn to fill
  them.
- The per-slice OAI21 that makes resn needs a seventh horizontal track in the slice.
- Shortening the clkc generator's delay lines further gained little loop time and took
  margin from ck3 against the token clock, so they were shortened only as far as above.
- With the core extracted the whole converter drew 303.8 uW at tt against 300 (171 on
  the schematic). In the sequencer bench at tt the comparator's supply went from 38 to
  73 uW, since it drives ready, outp and outn through the sequencer's wiring, and the
  sequencer's from 97 to 170 uW. ready alone carries 43 fF of drawn wire; its largest
  couplings are to token and setpb, beside its metal2 tracks in the slices, to the
  rails, and to the outp lane. Moving the lanes of the nets that switch in every bit
  cycle (ck2, ck3, ready, outp, outn) from metal3 to metal4 gave 300.3 uW. Placing the
  two set NAND3s of each slice side by side, ahead of their latches, cut ready's track
  in each slice from 9 to 4 um and its drawn wire from 43 to 32 fF: 295.9 uW, and the
  loop at ss, -40 C fell from 41.3 to 40.3 ns.
- The 25 MS/s run with the extracted core stopped at 151 ns, at 71 ns after the
  sequencer's lanes moved to metal4 and at 151 ns again after the slice reorder, with
  ngspice's 'time reversal in Icarus Shim VPI': a timepoint that had already called
  the control's ``d_cosim`` was rejected, and the next call came earlier. The 16 MS/s runs did not
  meet it. The shim reports a reversal only when ngspice asks for a time more than one
  step of the simulation's precision behind Icarus, and the reversals were 3 to 4 ps
  at a precision of 1 ps. At a precision of 10 ps, the delay of the bridges, the
  25 MS/s run at tt gave all 32 levels with no error (max_error_lsb 0).

Regeneration bench
------------------

- In the first regeneration deck the altered source values went through as six-digit
  text, so inputs below about 1 uV rounded away and the 1 uV decision read 2.2 to 2.9 ns.
  The input halves now sit in series with the common mode.

Model and its parameters
------------------------

- The first weights deck of the parameter bench held only the CDAC and the comparator,
  as the dac_weights bench does. It left out the samplers' junctions and the 3 fF of
  wire on each top plate, so the model's full scale came out wide and at tt it read
  1, 10, 19, 28 and 245, 254 where the transistors read 0, 9, 18, 27 and 246, 255
  (model_agreement 1 LSB). bench/model_weights.sp now holds both samplers, switched off,
  and the wire load, and the model's codes on the same transistor record all agree.
- With those loads on the array, full scale at ff is 1.982 Vpp, short of the 2 Vpp that
  the reference span was set for from the estimated parasitic. A span large enough for
  2 Vpp at ff would put ss at about 2.03 Vpp, where the start-up bench's levels come
  out 181 codes apart against its 184 +- 2, so the span was left and the shortfall
  stands in the pending list.
- A single decision from reset trips 0.1 to 0.2 mV lower than the comparator's input
  ramp says, since a ramp decision depends on the one before. The model takes the
  ramp's trip point.

Control
-------

- With dp/dn constrained to arrive 45 ns after track falls, the first control had
  -1.12 ns of setup slack at the slow corner. Its whole share of the window is
  46.875 - 45 = 1.875 ns, and clock to track alone took about 1.6 ns. The code register
  now takes dp/dn straight from the pins on a clock gated to the capture edge, with the
  forcing decoded behind it. Track first came from a register that resets to 0 through
  an inverter (the set-type register is about 0.25 ns slower), and now from a Gray-coded
  phase counter through one gate, which saves a register on the 64 MHz clock.
- In an intermediate version the conversion log of the transistor benches, which reads
  the code on the rising edge of eoc, logged the previous conversion's code. eoc is now
  assigned after the code in the same block.
- The flow's port buffering picked a delay cell for track, which put 0.6 ns on a clock
  that timing repair never resizes; track takes buf_4. Left to itself, the clock tree
  balanced the clock gate's delay away and the slow setup slack fell to 0.03 ns, so the
  tree is built without insertion delay.
- The first routed control drew 90.3 uW at tt (OpenSTA with the gate-level testbench's
  activity), 35 uW of it in a tree of clkbuf_8 cells and dummy loads for six registers.
  A tree of clkbuf_1 on clk alone, with the clock gate driving the code register
  directly, and buf_1 on every port but track give 54.2 uW with every slack still
  positive. Without input buffers the hold slack at the fast corner went negative.
- That 54.2 uW split as clock network 12.7, registers 29.1, port buffers 9.4 and logic
  2.9 uW. Two registers on the 64 MHz clock only marked the first conversion (started)
  and delayed eoc (6.1 uW), and CTS put two leaf clkbuf_1 under the root for five sinks
  whatever the clustering options (7.9 uW for the three). eoc is now track gated by a
  flag that the capture clock sets once, started is clocked by the fall of phase[1], and
  flow/clock.tcl moves the leaves' sinks onto the root net and deletes them (45.6 uW).
  ``remove_buffers`` with a list of names removed all 35 buffers of the design in this
  OpenROAD, port buffers included, so the script edits the database instead.
- With the clock tree shorter the inputs keep their hold margin unbuffered (0.063 ns at
  the fast corner), which gave 42.0 uW.
- Clocking the code register by the fall of phase[1] instead of the clock gate gave
  40.0 uW but -0.20 ns of hold slack at the slow corner. The phase[1] net carried twenty
  loads with a 0.54 ns slew, where the negative-edge register needs 0.31 ns of hold, and
  track rises only one gate after it. We kept the clock gate.
- Since the bits resolve from the top, dn[7:1] are only needed when bit 0 is
  unresolved. A second clock gate on clk with that enable from the pins had -0.18 ns of
  setup slack at the slow corner, since the enable meets the gate's setup one gate
  after the pins. Clocked by the capture clock instead, it gave 36.2 uW with -0.07 ns of
  hold at the fast corner on dn[7:1], whose clock now comes through two gates. Track on
  buf_2 left -0.024 ns. A delay cell on each of dn[7:1] fixes it, but timing repair took
  them out as buffers until flow/keep.tcl marked them.
- That control drew 38.2 uW at tt with track at 50 fF (clock network 8.3, registers
  17.9, port buffers 5.6, logic 6.4 uW, of which 2.6 in the delay cells), from
  ``signoff sim signoff/sar_adc.toml control_flow`` on commit 003bcd4.
- The redrawn sequencer clears its bit rails from track, and track now carries about
  160 fF (samplers 8 fF, sequencer about 136 fF with its lanes, 15 fF of wire). Timed and
  metered with that load, the control's track edge comes later, which gives dn[7:1]
  their hold margin without the delay cells (0.204 ns at the fast corner), but track's
  own switching takes 8.3 uW and the control draws 41.7 uW.
- With the sequencer's own buffer of track the port carries 32 fF, and the hold check
  of dp/dn from track's rising edge at the fast corner read -0.066 ns with no delay in
  the sequencer. The rails now clear one buffer after the port: the first dp/dn fell
  0.474 ns after track rose in a whole-converter run at ff, 1.89 V, -40 C (0.505 ns at
  105 C), with the sequencer extracted. The control's minimum input delay on dp/dn is
  that delay less the 5 % early derate, 0.45 ns, which gives 0.384 ns of hold on dp/dn
  at the fast corner. The control then draws 34.8 uW at tt (clock network 8.3,
  registers 18.1, port buffers 4.7, logic 3.8 uW), ``signoff sim signoff/sar_adc.toml
  control_flow``.

Energy
------

``make energy`` counts each extracted net of the comparator and the sequencer in the
metered converter of bench power_blocks at tt: its capacitance (drawn wiring and device
terminals) times vdd times its rising swing in a conversion. The table below groups it,
before the redesign (commit 5c9312f) and after (the final commit), in uW at 16 MS/s.

.. list-table::
   :header-rows: 1

   * - Block
     - Group
     - Before
     - After
   * - comparator
     - ready, outp and outn lanes
     - 45.0
     - 27.8
   * - comparator
     - input pair and latch
     - 22.3
     - 17.6
   * - comparator
     - output buffers
     - 8.3
     - 8.3
   * - comparator
     - ready XOR
     - 2.3
     - 2.3
   * - sequencer
     - ck2, ck3 and their buffers or gates
     - 53.5
     - 29.5
   * - sequencer
     - token stages
     - 44.3
     - 26.6
   * - sequencer
     - clkc generator and delay lines
     - 40.4
     - 27.0
   * - sequencer
     - resn and the dp/dn lanes
     - 21.2
     - 16.9
   * - sequencer
     - set gates and bit registers
     - 19.2
     - 7.3
   * - sequencer
     - trackb and other
     - 7.8
     - 0
   * - comparator
     - count against supply
     - 78.0 / 70.3
     - 56.0 / 52.1
   * - sequencer
     - count against supply
     - 186.4 / 176.8
     - 107.4 / 99.3

The sequencer's set gates no longer take ready, since the token moves only after both
comparator outputs are back in reset, so ready feeds four clock gates instead of
sixteen NAND3 inputs and a lane through every slice. Each bit rail is a static AOI21
held by its own output and cleared by track through a NOR2. ck2 and ck3 come from
cross-coupled gates, whose feedback orders their edges, and they are gated by halves:
the upper four stages are clocked until stage 4 is set and the lower four after it.
The generator sits between bit 4 and bit 3, so each half has short clock lanes. The
DAC delay line went, since store to the next clkc rise already takes more than 3 ns at
ss, -40 C. The cell has 418 devices against 500. The comparator's pair is two 2 um
fingers a side, its latch devices 1 um and its first buffer's PMOS 0.55 / 0.35 um,
which switches at 0.67 to 0.72 V over tt, ss and ff at both temperature ends.

- With the sequencer's clock gating and the generator above the slices, the upper
  half's clock lanes still crossed the lower half (33 fF on ck2hi), so gating saved
  1.5 uW on the clocks and cost 4.6 uW on ready. Moving the generator between bit 4 and
  bit 3 fixed it.
- The rail PMOS was 2 um in the netlist, but the slice row fits 1.68 um, and LVS failed.
  A met3.2 violation came from clock via stacks 0.16 um from the vss lane in the
  generator, and the metal4 ready pin was under the minimum area at 0.204 um2.
- Clearing the rails from a copy of track made in the generator took their gates and
  lanes off track, but dc_levels at ff read 2.29 LSB, 1.75 LSB with a 1 um pull-down in
  the copy's inverter, against 0.93 LSB with the rails on track. All three figures were
  taken at xtrtol 4, which decided codes wrongly at ff (Whole converter above). The
  copy of track that the sequencer now has reads 0.647 LSB at ff at the default, the
  same as with the rails on track (Track distribution below).
- dc_levels at ff reads 0.93 LSB with the redesigned core, where the old core read
  0 LSB at the same span. The loop without its DAC delay line is fastest at ff, which
  may leave the top plates least settled there, but this was not measured. The row is
  met with little margin.
- Driving clkc straight from a NOR3 of the resolved signals, without go, clkcb and the
  clkc inverter, saved 5.5 uW in the sequencer and 2 ns of conversion at ss, -40 C,
  but dc_levels at tt read 1.012 LSB and one conversion at ff timed out. clkc then
  rises two gates sooner after the token moves, which likely leaves the DAC less time
  to settle; the change was not kept.
- In the comparator, removing the dip/din precharge devices left the losing side
  lower at the next decision, and decisions alternated near the trip point, so they
  stay at 0.42 um. A 1.6 / 0.8 um XOR with a 0.64 um latch precharge made the
  conversion 42.6 ns at ss, -40 C, and a 2 x 1.5 um tail 40.53 ns, so both went back.
- The 2 um fingers' bottom edge moved down, and LVS merged inn with dip, din and tail
  through the gate track's via pad, so the c1 tracks were lowered by 0.06 to 0.18 um.
  With A B B A the inner fingers' tail stubs overlapped the latch sources, so the tail
  track now lies below the drain tracks.
- The comparator's mismatch offset sigma rose from 7.8 mV (schematic, 20 samples) to
  11.9 mV (extracted, 20 samples) because the layout split each side of the pair into
  four 1.25 um fingers while the schematic held one 5 um device. The kit draws a
  threshold for each device and widens it for narrow ones, so four narrow fingers spread
  more than one wide device of the same area. An operating-point Monte Carlo of 400
  samples gave 7.6 mV for one 5 um device and 11.1 mV for four 1.25 um fingers, and
  10.9 mV for the new two 2 um fingers. The extracted wiring of dip/din and of the latch
  nodes agrees within 0.02 fF, so it adds no offset. The schematic now has one instance
  a finger, and the 20 extracted samples give 8.0 mV, within the spread of a 20-sample
  estimate of about 11 mV.
- The sampling, model lag and droop benches loaded track with the earlier sequencer's
  clear gates and 15 fF of wire, about 40 fF. With the rails of the redrawn sequencer on
  track it carried about 160 fF, and with that load the sampling bench read 1.979 V of
  device stress at ss against 1.95 V (1.917 at tt and 1.930 at ff), since the slower
  edge reaches the samplers' own track buffers. The sequencer's own buffer of track
  mends it (Track distribution below).
- The comparator bench's ramp spanned +-24 mV, and an offset beyond it read as the
  ramp's end. It printed nan there, and the bisection that replaced the ramp prints nan
  for a trip point outside +-64 mV.
- With full scale above 2 Vpp the end levels of dc_levels read codes 1 and 254, and
  the endpoint fit leaves up to about 0.97 LSB of quantization error on an ideal
  quantizer, depending on its offset. The dc_levels row therefore has less margin than
  its 0 LSB before the span change suggests.

Track distribution
------------------

The sequencer clears its sixteen bit rails and eight token stages from ``clear``, its
own copy of track: the port drives one inverter (0.42 / 1.68 um), whose output trackb
drives two 1 / 2 um inverters onto about 140 fF of clear gates and lanes. The port takes
10.6 fF at tt from the extracted cell (the charge of a 200 ps edge), the samplers
2.9 fF each and the wire 15 fF, 31.4 fF in all. clear falls 0.29 ns after track at ss,
-40 C and 0.21 ns at ff, well ahead of the first clkc (1.22 and 0.69 ns). The figures
below are from ``signoff sim signoff/sar_adc.toml`` with the core extracted, at the
default xtrtol.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rails on the track port
     - Sequencer's own buffer
   * - dc_levels at tt / ff (LSB)
     - 0.576 / 0.647
     - 0.576 / 0.647
   * - conversion at ss, -40 C (ns)
     - 37.51
     - 37.30
   * - sampler stress at tt / ss / ff (V)
     - 1.917 / 1.979 / 1.930
     - 1.922 / 1.928 / 1.931
   * - power at tt (uW)
     - 205.3
     - 205.7
   * - control at tt (uW)
     - 41.7
     - 34.8

- The first drawing took clear out on a lane of its own in the clkc generator, which
  needed a tenth generator track and 0.42 um more height. Every loop net there gained
  0.1 to 0.4 fF, the bit cycle at ss rose from 4.787 to 4.822 ns in the sequencer
  bench, and the conversion at ss, -40 C from 37.51 to 37.71 ns. An ideal copy of track
  on clear gave the same 4.821 ns, so the driver was not the cause. clear now runs on
  its driver's gate stub without the extra track, and the bit cycle is 4.781 ns.
- Moving 136 fF from the port to the sequencer's buffer saves no power, as expected:
  the macro reads 205.7 uW at tt against 205.3, and the buffer with its clear lanes
  takes 8.1 uW in the energy count (``make energy``), now inside the sequencer's
  106.2 uW (``power_blocks``).

Sign-off CPU
------------

- The comparator's offset now comes from a bisection of single decisions from reset on
  the sequencer's load: the ends of +-64 mV first, then twelve halvings to a bracket of
  0.03 mV, each decision a 7 ns run. It takes 12 to 13 CPU-seconds a mismatch sample
  against 25 for the 48-cycle ramp. The ramp read in 1 mV steps and could not show a
  0.1 mV agreement, so three mismatch samples at tt were compared with a scratch ramp
  of 0.02 mV steps: 3.16 / 11.54 / -5.62 mV against 3.078 / 11.484 / -5.641 mV from the
  bisection. The same bisection at reltol 1e-5 and 5 ps steps gave the same offsets.
- A rerun of a run.sp that signoff wrote, with plain ``ngspice -b`` and without
  signoff's start-up file, drew a different mismatch (sample 2 read -14.39 mV against
  11.48 mV), because that file sets ngbehavior=hsa. Scratch reruns set
  ``SPICE_USERINIT_DIR`` to the run's ``spice`` folder and ``PDK=sky130A``.
- Shortening every dac_weights step to the 64-unit bit's settling moved the DNL,
  because the plateaus of bits 7 and 6 creep by 0.012 and 0.005 LSB/ns while held at tt
  and ff, and the returns to vcm after bits 3 and 7 take 3.7 and 3.5 ns at ss, -40 C.
  Each bit now has its own hold and return time (bits 7 to 5 held 3.9 ns, bits 4 to 1
  3.0 ns, each return its need at ss plus 0.25 ns), 48.8 ns of transient against 59,
  and max_dnl_lsb moves by less than 0.001 LSB at tt, ss, ff and on three samples.
- A dead bootstrap leaves the sampling bench without a gate turn-off edge at ff, which
  is an error and no catch, so the planted fault bootstrap_charge_off is aimed at
  sampling_error_slow (ss at -40 C and 105 C: 1013.9 and 1049.9 mV against 2.2).
  done_three_cycles_early is aimed at sequencer_order (6, 10 and 6 bad stores at tt, ss
  and ff, codes 176 and 72 for 180 and 78).

Input common-mode range
-----------------------

The benches take the input's common mode as ``incm_v`` (vcm unless a row sets it), and
the project rows of the range run it at 0.8 and 1.0 V. The figures below are from
``signoff sim signoff/sar_adc.toml`` runs with the core extracted, at the default
xtrtol, unless a line names the schematic.

- With the standard-Vt input pair, an input common mode of 0.8 V left the pair about
  0.1 V of overdrive at ss, -40 C, 1.71 V: a 1 mV decision took 2.86 ns against 1.45 ns
  at 0.9 V and 1.24 ns at 1.0 V (bench comparator, ``--samples 0 --at
  incm_v=0.8,0.9,1.0``), and the conversion 43.9 ns against 36.2 ns at 1.0 V (bench
  conversion at ss, -40 C). At 105 C the same decision took 1.46 ns.
- A stronger tail does not help, since the pair's threshold, not the tail, starves it:
  on the schematic at ss, -40 C and 0.8 V the 1 mV decision took 1.65 ns with the
  standard tail, 1.63 ns with low-Vt tail fingers and 1.60 ns with four tail fingers.
  The fix is a low-Vt input row (pair, dummies and tail) of the same size: 1.53 ns at
  0.8 V, and the conversion at ss reads 37.5 / 34.5 ns (-40 / 105 C) at 0.8 V and
  36.1 / 34.1 ns at 1.0 V. The gate area on the top plates is unchanged, and full scale
  at ff reads 2.013 Vpp as before (bench model at ff). Noise at 105 C reads 0.71,
  0.67 and 0.77 mV (tt, ss, ff), and power at tt 206.1 uW against 205.7.
- The 20-sample offset sigma read 13.0 mV against 7.97 mV before. Over 100 samples at
  tt (``--samples 100``) the drawn cell reads 12.4 mV with the low-Vt row against
  10.7 mV with the standard one, so the 20-sample figures sat low and high. The kit
  scales the standard device's Vth spread up by 1.83 for a 2 / 0.15 um finger and does
  not scale the low-Vt one, so the pair's own spread is a little lower (about 10.0 mV
  against 11.2 mV differential); the schematic's 20 samples read 9.8 and 10.9 mV. The
  drawn cell's rise comes from the latch side, which the low-Vt pair's lower
  integration gain lets through.
- For the same reason the drawn cell's systematic offset rose from 0.22 / 0.16 /
  0.26 mV to 0.50 / 0.30 / 0.84 mV (tt, ss, ff; sar_core bench comparator_offset, at
  most 1 mV). The schematic reads 0 at ff. Scratch edits of the extracted netlist at ff
  show how little asymmetry that takes: 0.017 fF more from clkc to din gave 1.4 mV,
  0.046 fF more from din to vss 1.7 mV, din's coupling to latchp set equal to dip's
  to latchn 0.6 mV, and latchp's coupling to ready set equal to latchn's (0.052 fF
  more) 0.18 mV. Most of it is the ready net: in the XOR's PMOS row ready's drain stubs
  flank the latchn jumper, and latchp's jumper has vdd and rdpa beside it. At the
  crossing ff, 1.71 V, 105 C the sar_core bench reads 1.0 mV, at its limit
  (doc/crossings.rst). The layout is left as drawn: moving the latch jumpers out of the
  XOR row takes a new track plan for that row.
- The regeneration bench bisected its trip point within +-500 uV, and at tt the drawn
  low-Vt cell trips at -550 uV, so the bisection ended at its edge and the decisions
  were taken about the wrong point (two wrong, tau 27 ps). The bracket is now +-2 mV
  with 21 halvings: tau 64 ps at tt. At ss the trip point (-331 uV) lay inside the old
  bracket, and tau reads 224 ps.
- At an input common mode of 1.0 V the sampling bench read 2.02, 2.03 and 2.01 V of
  sampler stress (tt, ss, ff), above 1.95 V for 24 ns a run. The peak is the grounded
  switch gate against a top plate held at 2.0 V: the bench's codes after windows 2 and
  3 cross their samples and push each top plate a further half span from the common
  mode, which a conversion never does. With each code the one that its sample
  converts to (``follow_codes=1``) the top plates end each hold near the common mode,
  and the stress reads 1.851, 1.870 and 1.931 V. Row sampler_stress_input_cm runs the
  bench so; the rows at vcm keep the crossing codes, under which the bench reads
  1.92 to 1.93 V.
- The first rows of the range read the dc_levels, conversion and sampling benches
  themselves, and signoff sim runs a bench at the settings of every row that reads it,
  so ``make run`` ran the 32 levels at 0.8 V as well as at vcm, and the crossings ran
  the sampling bench twice a case. The rows now read benches of their own names
  (dc_levels_input_cm, conversion_input_cm, sampling_input_cm) with the same decks.
- The 32-conversion run of ``make run``, pinned to one core with nothing else running,
  took 656 CPU-seconds for the transistors, against 354 a day earlier on commit
  62b5ce0. The same run of commit 43d838b, before the low-Vt input row, took 718
  CPU-seconds that day, and the conversion bench at tt took 4 min 27 s and 4 min 28 s
  of one core with the standard-Vt and the low-Vt row, run side by side on two cores:
  the machine had slowed, not the circuit.

Records
-------

- Reading each staircase plateau as a plain 0.5 ns average gave a DNL of 0.0216 LSB at
  tt against 0.0204 from the deck's measures, because the plateaus still creep by about
  0.005 LSB. Each plateau is now a straight-line fit read at its end.
