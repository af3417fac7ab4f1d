sequencer loop with the comparator as its load

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sequencer.spice

* SUPPLY
vsup vdd 0 {vdd}

* TRACK
* two conversions at 16 MS/s, 15.6 ns of track each
vtrk track_src 0 pwl(0 {vdd} 15.6n {vdd} 15.7n 0 62.5n 0 62.6n {vdd} 78.1n {vdd} 78.2n 0)
xtrkbuf1 track_src track_mid vdd 0 bench_buffer
xtrkbuf2 track_mid track vdd 0 bench_buffer

* DAC STAND-IN
* Each decided rail pulls the opposite comparator input up through a binary-weighted
* resistor (unit 1/512 of the 8 kOhm source conductance), so the loop runs a real
* successive approximation. Both inputs carry the same total conductance, which keeps
* the differential weights linear and in proportion to vdd.
* Codes 178 (10110010) and 77 (01001101) are placed at code centres:
* vin = (code - 127.5) * vdd / 512.
.param rsrc=8k vcm_in={vcm_v*(1 + 127/1024)}
.param vin1={50.5*vdd/512} vin2={-50.5*vdd/512}
vinp srcp 0 pwl(0 {vcm_in + vin1/2} 62.5n {vcm_in + vin1/2} 62.6n {vcm_in + vin2/2})
vinn srcn 0 pwl(0 {vcm_in - vin1/2} 62.5n {vcm_in - vin1/2} 62.6n {vcm_in - vin2/2})
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}
cinp inp 0 15f
cinn inn 0 15f

xbp7 dp7 bp7 vdd 0 bench_buffer
xbp6 dp6 bp6 vdd 0 bench_buffer
xbp5 dp5 bp5 vdd 0 bench_buffer
xbp4 dp4 bp4 vdd 0 bench_buffer
xbp3 dp3 bp3 vdd 0 bench_buffer
xbp2 dp2 bp2 vdd 0 bench_buffer
xbp1 dp1 bp1 vdd 0 bench_buffer
xbn7 dn7 bn7 vdd 0 bench_buffer
xbn6 dn6 bn6 vdd 0 bench_buffer
xbn5 dn5 bn5 vdd 0 bench_buffer
xbn4 dn4 bn4 vdd 0 bench_buffer
xbn3 dn3 bn3 vdd 0 bench_buffer
xbn2 dn2 bn2 vdd 0 bench_buffer
xbn1 dn1 bn1 vdd 0 bench_buffer
rwn7 bp7 inn {rsrc*8}
rwn6 bp6 inn {rsrc*16}
rwn5 bp5 inn {rsrc*32}
rwn4 bp4 inn {rsrc*64}
rwn3 bp3 inn {rsrc*128}
rwn2 bp2 inn {rsrc*256}
rwn1 bp1 inn {rsrc*512}
rwp7 bn7 inp {rsrc*8}
rwp6 bn6 inp {rsrc*16}
rwp5 bn5 inp {rsrc*32}
rwp4 bn4 inp {rsrc*64}
rwp3 bn3 inp {rsrc*128}
rwp2 bn2 inp {rsrc*256}
rwp1 bn1 inp {rsrc*512}

* DEVICES UNDER TEST
xcomp inp inn clkc outp outn ready vdd 0 sar_comparator
xseq track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd 0 sar_sequencer
xlbp0 dp0 lbp0 vdd 0 bench_buffer
xlbn0 dn0 lbn0 vdd 0 bench_buffer
xldone done ldone vdd 0 bench_buffer

* KLU takes 22 % less time here than the default solver, with the same figures.
.options klu

.save v(track) v(ready) v(clkc) v(done) v(vdd)
.save v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
.save v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.tran 50p 128n

.control
set num_threads=1
run
let vh = mean(v(vdd)) / 2
let bad = 0
let missing = 0
let loop = 0
let clkdelay = 0
let sign = 0
let cycle = 0

* BOTH RAILS HIGH
foreach k 7 6 5 4 3 2 1 0
  let both = (v(dp$k) + v(dn$k) - abs(v(dp$k) - v(dn$k))) / 2
  if vecmax(both) gt vh
    let bad = bad + 1
  end
end

* STORES AGAINST DECISIONS
* Each waveform searched for an edge gets a forced edge at the end of the window, so a
* stalled loop is counted rather than leaving a measurement without a result.
foreach conv 1 2
  meas tran tstart when v(track)=vh fall=$conv
  let tend = tstart + 46n
  let late = time gt tend
  let clkaux = v(clkc) * (1 - late) + 2 * vh * late
  meas tran tclk when clkaux=vh rise=1 td=$&tstart
  let clkdelay = max(clkdelay, tclk - tstart)
  let doneaux = v(done) * (1 - late) + 2 * vh * late
  meas tran tdone when doneaux=vh rise=1 td=$&tstart
  if tdone gt tend - 10p
    let missing = missing + 1
  else
    let loop = max(loop, tdone - tstart)
  end
  let previous = tstart
  let code = 0
  foreach k 7 6 5 4 3 2 1 0
    let resolved = (v(dp$k) + v(dn$k)) * (1 - late) + 2 * vh * late
    meas tran tset when resolved=vh rise=1 td=$&tstart
    if tset gt tend - 10p
      let bad = bad + 1
    else
      meas tran readyat find v(ready) at=$&tset
      if readyat lt vh
        let bad = bad + 1
      end
      if tset le previous
        let bad = bad + 1
      else
        if previous gt tstart
          meas tran readymin min v(ready) from=$&previous to=$&tset
          if readymin gt vh
            let bad = bad + 1
          end
        end
      end
    end
    if $k eq 7
      let sign = max(sign, tset - tstart)
      let tfirst = tset
    end
    if $k eq 0
      let cycle = max(cycle, (tset - tfirst) / 7)
    end
    let previous = tset
    meas tran level find v(dp$k) at=$&tend
    if level gt vh
      let code = code + 2^$k
    end
  end
  if tdone lt tend - 2n
    let tafter = tdone + 1.5n
    meas tran readylate max v(ready) from=$&tafter to=$&tend
    if readylate gt vh
      let bad = bad + 1
    end
  end
  echo "code$conv = $&code"
end

let bad = bad + missing
echo "bad_stores = $&bad"
if missing gt 0
  echo "loop_ns = nan"
else
  let loop_ns = loop * 1e9
  echo "loop_ns = $&loop_ns"
end
let clkc_delay_ns = clkdelay * 1e9
let sign_cycle_ns = sign * 1e9
let cycle_ns = cycle * 1e9
echo "clkc_delay_ns = $&clkc_delay_ns"
echo "sign_cycle_ns = $&sign_cycle_ns"
echo "cycle_ns = $&cycle_ns"
.endc

.end
