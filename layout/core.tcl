# Drawn core of jarasyncsar: sar_comparator, then sar_sequencer, in one Magic
# session with the kit's device generators. Run by `make layout` inside
# build/layout; writes sar_comparator.gds and sar_sequencer.gds there.
# Every device is placed and every wire drawn here; there is no router.

drc off

# SHARED PRIMITIVES
# Coordinates in um, rounded to the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_um {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# ======================================================================
# SAR_COMPARATOR
# StrongARM latch, skewed output buffers and the static XOR that makes ready.
# ======================================================================

# Start from an empty cell, not from the last build's copy.
file delete -force sar_comparator.mag
load sar_comparator
box values 0 0 0 0

# DRAWING HELPERS
# Coordinates are in um, with x = 0 on the centre line. A row's devices put their
# source and drain stubs into the channel on one side and their gate stubs into the
# channel on the other, where each net has a metal2 track. Metal3 jumpers join a
# net's tracks across channels. Stubs of two rows that meet at one x must reach
# tracks of the same net or stay apart in height.

proc cmp_reach {channel net x} {
    global cmp_reach
    lappend cmp_reach($channel,$net) $x
}

# A net listed as net< and net> has one track on each half of the centre line.
proc cmp_side {channel net x} {
    global cmp_track
    set sided $net[expr {$x < 0 ? "<" : ">"}]
    if {[dict exists $cmp_track($channel) $sided]} {
        return $sided
    }
    return $net
}

proc cmp_via {layer x y} {
    set half [expr {$layer eq "via1" ? 0.13 : 0.14}]
    paint_um $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cmp_stub {channel net x y0 halfwidth} {
    global cmp_track
    set net [cmp_side $channel $net $x]
    set y [dict get $cmp_track($channel) $net]
    paint_um metal1 [expr {$x - $halfwidth}] [expr {min($y0, $y)}] [expr {$x + $halfwidth}] [expr {max($y0, $y)}]
    paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cmp_via via1 $x $y
    cmp_reach $channel $net $x
}

# A row is {edge gate_side gate_channel drain_channel}. The edge is the diffusion
# bottom when the gates face up and the diffusion top when they face down.
proc cmp_device {name kind w l x row gate left right} {
    global cmp_cells cmp_row
    lassign $cmp_row($row) edge side gatechannel drainchannel
    set key $kind/$w/$l
    # kind n, p or nlvt, the low-Vt NMOS of the input row
    set device [expr {$kind eq "nlvt" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__${kind}fet_01v8"}]
    set kind [string index $kind 0]
    if {![info exists cmp_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device cmp_new w $w l $l nf 1 guard 0 topc 1 botc 0
        set cmp_cells($key) [instance list celldef cmp_new]
        select cell cmp_new
        delete
    }

    # the generator centres the cell between the bottom of the diffusion and the gate contact
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set reach [expr {$kind eq "n" ? 0.275 : 0.32}]
    if {$side eq "up"} {
        set y [expr {$edge + $w / 2.0 + $shift}]
        set orient {}
        set drainend [expr {$edge + 0.1}]
        set gatey [expr {$edge + $w + $reach}]
    } else {
        set y [expr {$edge - $w / 2.0 - $shift}]
        set orient v
        set drainend [expr {$edge - 0.1}]
        set gatey [expr {$edge - $w - $reach}]
    }
    box values 0 0 0 0
    getcell $cmp_cells($key) {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name

    set offset [expr {$l / 2.0 + 0.145}]
    cmp_stub $gatechannel $gate $x $gatey 0.115
    foreach net [list $left $right] sign {-1 1} {
        if {$net ne "-"} {
            cmp_stub $drainchannel $net [expr {$x + $sign * $offset}] $drainend 0.115
        }
    }
}

# An inverter of the buffer rows, the PMOS below the gate channel c5 and the NMOS
# above it, gates facing. One metal1 line beside both joins the drains, on the
# side given by sign, at the distance given by reach from the gates, and meets its
# net's track in c5.
proc cmp_inverter {name x sign reach gate out wn ln wp lp} {
    global cmp_row cmp_track cmp_gatep cmp_gaten
    set edgep [expr {$cmp_gatep - $wp - 0.32}]
    set edgen [expr {$cmp_gaten + $wn + 0.275}]
    set cmp_row($name) [list $edgep up c5 c4]
    set rails [expr {$sign < 0 ? {- vdd} : {vdd -}}]
    cmp_device ${name}p p $wp $lp $x $name $gate {*}$rails
    set cmp_row($name) [list $edgen down c5 c6]
    set rails [expr {$sign < 0 ? {- vss} : {vss -}}]
    cmp_device ${name}n n $wn $ln $x $name $gate {*}$rails

    set line [expr {$x + $sign * $reach}]
    paint_um metal1 [expr {$line - 0.115}] [expr {$edgep + 0.1}] [expr {$line + 0.115}] [expr {$edgen - 0.1}]
    foreach l [list $lp $ln] y0 [list $edgep [expr {$edgen - $wn}]] w [list $wp $wn] {
        set column [expr {$x + $sign * ($l / 2.0 + 0.145)}]
        paint_um metal1 [expr {min($column, $line) - 0.115}] $y0 [expr {max($column, $line) + 0.115}] [expr {$y0 + $w}]
    }
    set y [dict get $cmp_track(c5) $out]
    paint_um metal1 [expr {$line - 0.13}] [expr {$y - 0.16}] [expr {$line + 0.13}] [expr {$y + 0.16}]
    cmp_via via1 $line $y
    cmp_reach c5 $out $line
}

proc cmp_jumper {net x channels} {
    global cmp_track
    set ys {}
    foreach channel $channels {
        set sided [cmp_side $channel $net $x]
        set y [dict get $cmp_track($channel) $sided]
        lappend ys $y
        cmp_via via2 $x $y
        cmp_reach $channel $sided $x
    }
    paint_um metal3 [expr {$x - 0.18}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.18}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc cmp_tracks {} {
    global cmp_track cmp_reach
    foreach key [array names cmp_reach] {
        lassign [split $key ,] channel net
        set y [dict get $cmp_track($channel) $net]
        set xs $cmp_reach($key)
        paint_um metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
    }
}

proc cmp_tap {diff contact x0 y0 x1 y1} {
    paint_um $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set cx0 [expr {$x0 + 0.2}]; set cx1 [expr {$x1 - 0.2}]
        set cy0 [expr {($y0 + $y1) / 2 - 0.085}]; set cy1 [expr {($y0 + $y1) / 2 + 0.085}]
    } else {
        set cx0 [expr {($x0 + $x1) / 2 - 0.085}]; set cx1 [expr {($x0 + $x1) / 2 + 0.085}]
        set cy0 [expr {$y0 + 0.2}]; set cy1 [expr {$y1 - 0.2}]
    }
    paint_um $contact $cx0 $cy0 $cx1 $cy1
    if {$x1 - $x0 > $y1 - $y0} {
        paint_um locali [expr {$cx0 - 0.08}] $cy0 [expr {$cx1 + 0.08}] $cy1
    } else {
        paint_um locali $cx0 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]
    }
    paint_um viali $cx0 $cy0 $cx1 $cy1
    paint_um metal1 $x0 $y0 $x1 $y1
}

proc cmp_port {name layer index x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# CHANNELS AND ROWS
# Track heights in each channel, bottom to top. Twin nets of the two halves share
# a height, so their wires are mirror images. The pair's drains and the latch
# sources share channel c2, and the latch gates of both rows meet in c3. The gate
# tracks of c1 sit low enough to clear the source and drain metal of 2 um fingers.
set cmp_track(c1) {clkc 0.94 vss 1.4 inp 1.86 inn 2.32}
set cmp_track(c2) {tail 5.15 vss< 5.8 vss> 5.8 dip< 5.8 din> 5.8 din< 6.3 dip> 6.3 latchp 7.05 latchn 7.05}
set cmp_track(c3) {latchp 10.45 clkc 11.0 latchn 11.55}
set cmp_track(c4) {dip 14.5 din 14.5 latchp 15.0 latchn 15.0 vdd 15.5 rdpa 16.0 rdpb 16.5 ready 17.0}
set cmp_track(c5) {midp 20.62 midn 20.62 latchp 21.22 latchn 21.22 skewp 21.22 skewn 21.22 outp 21.72 outn 21.72}
set cmp_track(c6) {ready 24.3 rdna 24.8 rdnb 25.3 vss 25.8}

set cmp_row(pair) {4.65 down c1 c2}
set cmp_row(nlatch) {7.55 up c3 c2}
set cmp_row(platch) {14.0 down c3 c4}
# The buffer rows align their gate contacts on c5 rather than their diffusion.
set cmp_gatep 20.02
set cmp_gaten 22.32
set cmp_row(pbuffer) {17.5 up c5 c4}
set cmp_row(nbuffer) {23.695 down c5 c6}

# INPUT PAIR AND TAIL
# Two 2 um fingers a side in the order A B B A, common-centroid and the halves a
# mirror image of each other, with a shorted dummy at each end and the tail fingers
# beyond. The whole row is low-Vt, so no standard-Vt device sits beside the low-Vt
# implant of a finger. The inner fingers turn their tail terminals to the centre line,
# where the latch sources come down at the same x. The tail track lies below the drain
# tracks, so those stubs stay apart in height.
set finger 0
foreach {x gate left right} {-2.75 vss tail tail -1.75 inp tail dip -0.75 inn din tail
                             0.75 inn tail din 1.75 inp dip tail 2.75 vss tail tail} {
    cmp_device xpair_$finger nlvt 2 0.15 $x pair $gate $left $right
    incr finger
}
cmp_device xtail_0 nlvt 2 0.15 -3.75 pair clkc vss tail
cmp_device xtail_1 nlvt 2 0.15 3.75 pair clkc tail vss
foreach net {inp inn} {
    cmp_reach c1 $net -1.75
    cmp_reach c1 $net 1.75
}

# The drain tracks change height at the centre line, so that dip on the left is
# the mirror image of din on the right. dip crosses on metal1, din on metal3.
paint_um metal1 -0.23 5.64 0.03 6.46
cmp_via via1 -0.1 5.8
cmp_via via1 -0.1 6.3
cmp_reach c2 dip< -0.1
cmp_reach c2 dip> -0.1
cmp_via via2 -0.75 6.3
cmp_via via2 0.6 5.8
paint_um metal3 -0.93 5.62 -0.57 6.48
paint_um metal3 -0.93 5.62 0.78 5.98
cmp_reach c2 din< -0.75
cmp_reach c2 din> 0.6

# LATCH AND PRECHARGE
# Each latch gate is one metal1 column from the NMOS to the PMOS above it.
cmp_device xlatnp n 1 0.15 -0.75 nlatch latchn latchp dip
cmp_device xlatnn n 1 0.15 0.75 nlatch latchp din latchn
cmp_device xlatpp p 1 0.15 -0.75 platch latchn latchp vdd
cmp_device xlatpn p 1 0.15 0.75 platch latchp vdd latchn
cmp_device xrstp p 0.84 0.15 -1.75 platch clkc vdd latchp
cmp_device xrstn p 0.84 0.15 1.75 platch clkc latchn vdd
cmp_device xrsdp p 0.42 0.15 -2.75 platch clkc vdd dip
cmp_device xrsdn p 0.42 0.15 2.75 platch clkc din vdd

# OUTPUT BUFFERS
# The drains of each stage face outwards, towards the gate of the next, and keep
# away from their own gate, with which they would couple as a Miller capacitance.
foreach side {p n} sign {-1 1} latch {latchp latchn} skew {skewp skewn} mid {midp midn} out {outp outn} {
    cmp_inverter xsk$side [expr {$sign * 2.7}] $sign 0.85 $latch $skew 1.2 0.15 0.55 0.35
    cmp_inverter xmid$side [expr {$sign * 4.2}] $sign 0.7 $skew $mid 0.84 0.15 1 0.15
    cmp_inverter xout$side [expr {$sign * 5.5}] $sign 0.405 $mid $out 1 0.15 2 0.15
}

# READY, STATIC XOR
cmp_device xrdn3 n 1.1 0.15 -1.5 nbuffer midp rdnb ready
cmp_device xrdn1 n 1.1 0.15 -0.5 nbuffer outp ready rdna
cmp_device xrdn2 n 1.1 0.15 0.5 nbuffer outn rdna vss
cmp_device xrdn4 n 1.1 0.15 1.5 nbuffer midn rdnb vss
cmp_device xrdp1 p 2.2 0.15 -1.5 pbuffer midp vdd rdpa
cmp_device xrdp3 p 2.2 0.15 -0.5 pbuffer outp vdd rdpb
cmp_device xrdp2 p 2.2 0.15 0.5 pbuffer outn rdpa ready
cmp_device xrdp4 p 2.2 0.15 1.5 pbuffer midn ready rdpb

# JUMPERS
# The ready track in c4 runs as far left as right, so that it crosses both latch
# jumpers and loads the latch nodes alike.
cmp_jumper ready 0 {c4 c6}
cmp_reach c4 ready -1.28
foreach sign {-1 1} side {p n} {
    cmp_jumper clkc [expr {$sign * 3.5}] {c1 c3}
    cmp_jumper di$side [expr {$sign * 2.53}] {c2 c4}
    cmp_jumper latch$side [expr {$sign * 0.97}] {c2 c3 c4 c5}
}

# SUPPLIES AND WELL
# The vss ring of metal1 taps the substrate along the bottom and top edges. The
# vdd strips tap the n-well at both sides of the PMOS rows.
foreach channel {c1 c2 c6} {
    foreach x {-7.2 7.2} {
        cmp_stub $channel vss $x [dict get $cmp_track($channel) [cmp_side $channel vss $x]] 0.13
    }
}
foreach x {-6.4 6.4} {
    cmp_stub c4 vdd $x 15.5 0.13
}
# The vdd stubs of the precharge and skew PMOS land too close to stand apart.
foreach sign {-1 1} {
    paint_um metal1 [expr {$sign * 1.84}] 15.34 [expr {$sign * 2.435}] 15.66
}
cmp_tracks

cmp_tap psubdiff psubdiffcont -7.4 0 7.4 0.5
cmp_tap psubdiff psubdiffcont -7.4 26.3 7.4 26.8
paint_um metal1 -7.4 0 -7.0 26.8
paint_um metal1 7.0 0 7.4 26.8
cmp_tap nsubdiff nsubdiffcont -6.55 12.8 -6.25 19.75
cmp_tap nsubdiff nsubdiffcont 6.25 12.8 6.55 19.75
paint_um nwell -6.8 12.0 6.8 20.35

# PORTS AND PROBES
cmp_port inp metal2 1 -2.0 1.7 -1.6 2.02
cmp_port inn metal2 2 1.6 2.16 2.0 2.48
cmp_port clkc metal2 3 -0.4 0.78 0.4 1.1
cmp_port outp metal2 4 -5.7 21.56 -5.3 21.88
cmp_port outn metal2 5 5.3 21.56 5.7 21.88
cmp_port ready metal3 6 -0.18 18.5 0.18 19.5
cmp_port vdd metal1 7 -6.55 16.5 -6.25 17.5
cmp_port vss metal1 8 -7.4 10.0 -7.0 11.0
foreach {net x0 y0 x1 y1} {latchp -0.4 10.29 -0.2 10.61 latchn 0.2 11.39 0.4 11.71
                           dip -2.3 5.64 -2.1 5.96 din 2.1 5.64 2.3 5.96} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c metal2
}
select clear
gds write sar_comparator.gds

# ======================================================================
# SAR_SEQUENCER
# Eight identical bit slices with abutting rails, and the clkc generator.
# ======================================================================

snap internal

# PRIMITIVES
proc seq_via1 {x y} {
    paint_um m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_um m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc seq_via2 {x y} {
    paint_um m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_um m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The metal3 pad is taller than the via for its minimum area (0.24 um2), and wider
# for the 0.09 um enclosure that via3.5 asks on two adjacent edges.
proc seq_via3 {x y} {
    paint_um m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    paint_um m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_um via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal3 lane from y1 to y2
proc seq_m3 {x y1 y2 {half 0.15}} {
    paint_um m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.165}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.165}]
}

# Nets that switch in every bit cycle run their lanes on metal4, which sits further
# from the tracks and rails below than metal3.
set seq_m4_nets {ck2 ck3 ready outp outn}

proc seq_m4 {x y1 y2} {
    paint_um m4 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# One generated cell per device size, placed by the edge of its diffusion on the gate
# side: the top for an nfet, the bottom for a pfet.
proc seq_device {kind w l x yedge} {
    global seq_cells
    set key $kind/$w/$l
    if {![info exists seq_cells($key)]} {
        global seq_cell
        set name seq_[array size seq_cells]
        load seq_scratch
        box [expr {[array size seq_cells] * 10}]um 0 [expr {[array size seq_cells] * 10}]um 0
        if {$kind eq "n"} {
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 1 botc 0
        } else {
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
        }
        set seq_cells($key) [instance list celldef $name]
        load $seq_cell
    }
    if {$kind eq "n"} {
        set y [expr {$yedge - ($w / 2.0 - 0.155)}]
    } else {
        set y [expr {$yedge + ($w / 2.0 - 0.18)}]
    }
    box 0 0 0 0
    getcell $seq_cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# labelled port on metal
proc seq_pin {name index layer x1 y1 x2 y2} {
    paint_um $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# TAPS AND RAILS
proc seq_rails {x1 x2 vss_y vdd_y nwell_y} {
    foreach {y diff cont} [list $vss_y psd psc $vdd_y nsd nsc] {
        paint_um m1 $x1 $y $x2 [expr {$y + 0.48}]
        paint_um $diff [expr {$x1 + 0.2}] [expr {$y + 0.07}] [expr {$x2 - 0.2}] [expr {$y + 0.41}]
        paint_um $cont [expr {$x1 + 0.32}] [expr {$y + 0.155}] [expr {$x2 - 0.32}] [expr {$y + 0.325}]
        paint_um li [expr {$x1 + 0.24}] [expr {$y + 0.155}] [expr {$x2 - 0.24}] [expr {$y + 0.325}]
        paint_um mcon [expr {$x1 + 0.34}] [expr {$y + 0.155}] [expr {$x2 - 0.34}] [expr {$y + 0.325}]
    }
    paint_um nwell $x1 $nwell_y $x2 [expr {$vdd_y + 0.7}]
}

# rail to metal3 lane
proc seq_rail_tap {x y} {
    seq_via1 $x $y
    seq_via2 $x $y
}

# ROW
# All sizes are in um. From the bottom a row holds the vss rail, the nfets with their
# diffusion tops aligned, a channel of horizontal metal2 tracks, the pfets with their
# diffusion bottoms aligned, and the vdd rail. Each source or drain reaches a rail, a
# local-interconnect bridge to the facing terminal of the next column, or the metal1 lane
# in the gap beside it, and lanes and gate stubs drop onto the tracks.
# columns: one {pfet nfet} pair a column, each {} or {gate w l left right}
# lanes: gap index and net, the gap being the one right of that column, or {pnet nnet}
# for a gap whose p and n terminals meet different nets (the p net's track must lie
# at least two above the n net's, so that the two lanes do not meet)
# tracks: net and track index; points: net, an extra x on its track, and 1 where a via2
# to metal3 goes there; width: "" to end the rails after the last lane
proc seq_row {columns lanes tracks points rows {width ""}} {
    global seq_track_y seq_lane_x seq_col_x
    array set y $rows
    array unset seq_track_y
    for {set k 0} {$k < $y(tracks)} {incr k} {
        set seq_track_y($k) [expr {$y(t0) + $y(pitch) * $k}]
    }
    array set track $tracks
    array set xs {}

    # columns and lanes
    set x 0.6
    set i 0
    set edge 0
    foreach column $columns {
        set half 0.36
        foreach dev $column {
            if {$dev ne ""} { set half [expr {max($half, [lindex $dev 2] / 2.0 + 0.285)}] }
        }
        if {$i > 0} { set x [expr {$edge + 0.29 + $half}] }
        set seq_col_x($i) $x
        set seq_lane_x($i) [expr {$x + $half + 0.29}]
        set edge $seq_lane_x($i)
        incr i
    }
    set count $i

    # devices, rails and gate stubs
    for {set i 0} {$i < $count} {incr i} {
        set x $seq_col_x($i)
        lassign [lindex $columns $i] pdev ndev
        foreach kind {p n} dev [list $pdev $ndev] {
            if {$dev eq ""} continue
            lassign $dev gate w l left right
            if {$kind eq "p"} {
                seq_device p $w $l $x $y(pbot)
                set ytop [expr {$y(pbot) + $w}]
                set ybot $y(pbot)
            } else {
                seq_device n $w $l $x $y(ntop)
                set ytop $y(ntop)
                set ybot [expr {$y(ntop) - $w}]
            }
            set side [expr {$l / 2.0 + 0.145}]
            foreach net [list $left $right] sx [list [expr {$x - $side}] [expr {$x + $side}]] {
                if {$net eq "vdd"} {
                    paint_um m1 [expr {$sx - 0.115}] $ybot [expr {$sx + 0.115}] [expr {$y(vdd) + 0.2}]
                } elseif {$net eq "vss"} {
                    paint_um m1 [expr {$sx - 0.115}] [expr {$y(vss) + 0.3}] [expr {$sx + 0.115}] $ytop
                }
            }
            if {$gate eq "vdd" || $gate eq "vss"} { error "gate $gate in a row" }
            set ty $seq_track_y($track($gate))
            lappend xs($gate) $x
            if {$kind eq "n"} {
                paint_um m1 [expr {$x - 0.13}] [expr {$y(ntop) + 0.2}] [expr {$x + 0.13}] $ty
            } else {
                paint_um m1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] [expr {$y(pbot) - 0.25}]
            }
            seq_via1 $x $ty
        }
    }

    # bridges and lanes in each gap
    array set lane $lanes
    for {set i 0} {$i < $count} {incr i} {
        set lx $seq_lane_x($i)
        array unset reach
        set own(p) ""
        set own(n) ""
        if {[info exists lane($i)]} {
            if {[llength $lane($i)] == 2} {
                lassign $lane($i) own(p) own(n)
            } else {
                set own(p) $lane($i)
                set own(n) $lane($i)
            }
        }
        foreach kind {p n} row_index {0 1} {
            set lnet ""
            set rnet ""
            set ldev [lindex $columns $i $row_index]
            set rdev [lindex $columns [expr {$i + 1}] $row_index]
            if {$ldev ne ""} { set lnet [lindex $ldev 4] }
            if {$rdev ne ""} { set rnet [lindex $rdev 3] }
            set yb [expr {$kind eq "p" ? $y(pbot) + 0.21 : $y(ntop) - 0.21}]
            set lsx 0
            set rsx 0
            if {$ldev ne ""} {
                set lsx [expr {$seq_col_x($i) + [lindex $ldev 2] / 2.0 + 0.145}]
            }
            if {$rdev ne ""} {
                set rsx [expr {$seq_col_x([expr {$i + 1}]) - [lindex $rdev 2] / 2.0 - 0.145}]
            }
            if {$lnet ne "" && $lnet eq $rnet && $lnet ni {vdd vss}} {
                paint_um li $lsx [expr {$yb - 0.085}] $rsx [expr {$yb + 0.085}]
            }
            foreach net [list $lnet $rnet] sx [list $lsx $rsx] {
                if {$net eq "" || $net in {vdd vss}} continue
                if {$own($kind) eq $net} {
                    paint_um m1 [expr {min($sx, $lx) - 0.1}] [expr {$yb - 0.1}] [expr {max($sx, $lx) + 0.1}] [expr {$yb + 0.1}]
                    lappend reach($net) $yb
                } elseif {!($lnet eq $rnet)} {
                    # an unbridged terminal must have the lane
                    error "gap $i: $net has no lane"
                }
            }
        }
        foreach net [lsort -unique [list $own(p) $own(n)]] {
            if {$net eq "" || $net eq "-"} continue
            set ty $seq_track_y($track($net))
            lappend reach($net) $ty
            paint_um m1 [expr {$lx - 0.1}] [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.1}] \
                [expr {$lx + 0.1}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.1}]
            seq_via1 $lx $ty
            lappend xs($net) $lx
        }
    }

    # extra points on tracks
    global seq_m4_nets
    foreach {net px via} $points {
        if {$via} { seq_via2 $px $seq_track_y($track($net)) }
        if {$via && $net in $seq_m4_nets} { seq_via3 $px $seq_track_y($track($net)) }
        lappend xs($net) $px
    }

    # tracks, checked for overlap
    set used {}
    foreach net [array names xs] {
        set k $track($net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.185}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.185}]
        foreach other $used {
            lassign $other onet ok ox1 ox2
            if {$ok == $k && $x1 < $ox2 + 0.14 && $ox1 < $x2 + 0.14} {
                error "track $k: $net meets $onet"
            }
        }
        lappend used [list $net $k $x1 $x2]
        set ty $seq_track_y($k)
        paint_um m2 $x1 [expr {$ty - 0.07}] $x2 [expr {$ty + 0.07}]
        # Minimum-width tracks couple less. Pads closer than 0.8 um are joined, so that no
        # notch is left between them.
        set points [lsort -real $xs($net)]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            if {$b - $a < 0.8} {
                paint_um m2 $a [expr {$ty - 0.13}] $b [expr {$ty + 0.13}]
            }
        }
    }

    if {$width eq ""} { set width [expr {$edge + 0.4}] }
    seq_rails 0 $width $y(vss) $y(vdd) [expr {$y(pbot) - 0.8}]
    return $width
}

# supply lanes on metal3, tied to both rails
proc seq_supply {rows height} {
    global x_vss x_vdd
    array set y $rows
    foreach x [list $x_vss $x_vdd] {
        paint_um m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $height
    }
    seq_rail_tap $x_vss [expr {$y(vss) + 0.24}]
    seq_rail_tap $x_vdd [expr {$y(vdd) + 0.24}]
}

proc seq_cell_new {name} {
    global seq_cell
    set seq_cell $name
    load $name
}

foreach name {sar_sequencer sar_seq_slice sar_seq_clkgen seq_scratch} {
    file delete -force $name.mag
}

# LANES
# x of the lanes that run through the rows, on metal3 or, for seq_m4_nets, metal4.
# Every slice column is 1.3 um wide, so a lane sits on a column's gate stub or in a gap.
# The generator sits between bit 4 and bit 3, so each half of the slices has its own
# clock lanes at x_ck2 and x_ck3, which end in the generator. The track port's lane
# comes down from the top to the gate of the track inverter (generator column 17) and
# touches nothing else. clear goes up and down to every slice on the gate stub of the
# second finger of its driver (column 19).
set x_ready 0.6
set x_ck2 3.2
set x_track 22.7
set x_ck3 5.8
set x_qb 7.75
set x_q 9.05
set x_vss 10.35
set x_outp 13.6
set x_vdd 16.2
set x_outn 20.1
set x_dn0 24.65
set x_dp0 26.6
set x_clear 25.3
lappend seq_m4_nets ck2lo ck3lo ck2hi ck3hi

# CLKC GENERATOR
# Clock gates of the lower and upper slices, the track buffer and delay, the resolved
# NAND4s below the slices' resn lanes, go, the clkc driver and done.
seq_cell_new sar_seq_clkgen
set gen_rows {vss 0 ntop 2.9 t0 3.45 tracks 9 pitch 0.42 pbot 7.41 vdd 10.89}
set gen_columns {
    {{ready 1 0.15 vdd ck2lo} {ready 0.84 0.15 vss ck2lom2}}
    {{q4 0.42 0.15 ck2lo vdd} {q4 0.84 0.15 ck2lom2 ck2lom1}}
    {{ck3blo 0.42 0.15 vdd ck2lo} {ck3blo 0.84 0.15 ck2lom1 ck2lo}}
    {{q4 0.42 0.15 vdd ck3lopm} {q4 0.64 0.15 vss ck3lom}}
    {{ready 1 0.15 ck3lopm vdd} {ready 0.64 0.15 ck3lom ck3lo}}
    {{ck2blo 2 0.15 ck3lopm ck3lo} {ck2blo 0.42 0.15 ck3lo vss}}
    {{ck2lo 0.84 0.15 vdd ck2blo} {ck2lo 0.42 0.15 vss ck2blo}}
    {{ck3lo 0.84 0.15 vdd ck3blo} {ck3lo 0.42 0.15 vss ck3blo}}
    {{q4 0.84 0.15 vdd enhi} {q4 0.42 0.15 vss enhi}}
    {{ready 1 0.15 vdd ck2hi} {ready 0.84 0.15 vss ck2him2}}
    {{enhi 0.42 0.15 ck2hi vdd} {enhi 0.84 0.15 ck2him2 ck2him1}}
    {{ck3bhi 0.42 0.15 vdd ck2hi} {ck3bhi 0.84 0.15 ck2him1 ck2hi}}
    {{enhi 0.42 0.15 vdd ck3hipm} {enhi 0.64 0.15 vss ck3him}}
    {{ready 1 0.15 ck3hipm vdd} {ready 0.64 0.15 ck3him ck3hi}}
    {{ck2bhi 2 0.15 ck3hipm ck3hi} {ck2bhi 0.42 0.15 ck3hi vss}}
    {{ck2hi 0.84 0.15 vdd ck2bhi} {ck2hi 0.42 0.15 vss ck2bhi}}
    {{ck3hi 0.84 0.15 vdd ck3bhi} {ck3hi 0.42 0.15 vss ck3bhi}}
    {{track 1.68 0.15 vdd trackb} {track 0.42 0.15 vss trackb}}
    {{trackb 2 0.15 vdd clear} {trackb 1 0.15 vss clear}}
    {{trackb 2 0.15 clear vdd} {trackb 1 0.15 clear vss}}
    {{trackb 1 0.15 vdd trackdly} {trackb 0.42 0.5 vss trackdly}}
    {{trackdly 0.42 0.5 vdd trackd} {trackdly 0.84 0.15 vss trackd}}
    {{resn4 0.84 0.15 vdd curhi} {resn4 1 0.15 vss curhim3}}
    {{resn5 0.84 0.15 curhi vdd} {resn5 1 0.15 curhim3 curhim2}}
    {{resn6 0.84 0.15 vdd curhi} {resn6 1 0.15 curhim2 curhim1}}
    {{resn7 0.84 0.15 curhi vdd} {resn7 1 0.15 curhim1 curhi}}
    {{resn0 0.84 0.15 vdd curlo} {resn0 1 0.15 vss curlom3}}
    {{resn1 0.84 0.15 curlo vdd} {resn1 1 0.15 curlom3 curlom2}}
    {{resn2 0.84 0.15 vdd curlo} {resn2 1 0.15 curlom2 curlom1}}
    {{resn3 0.84 0.15 curlo vdd} {resn3 1 0.15 curlom1 curlo}}
    {{curhi 1.68 0.15 vdd gom1} {curhi 0.42 0.15 vss go}}
    {{curlo 1.68 0.15 gom1 gom2} {curlo 0.42 0.15 go vss}}
    {{done 1.68 0.15 gom2 go} {done 0.42 0.15 vss go}}
    {{trackd 1 0.15 vdd clkcb} {trackd 1 0.15 vss clkbm}}
    {{go 1 0.15 clkcb vdd} {go 1 0.15 clkbm clkcb}}
    {{clkcb 2 0.15 vdd clkc} {clkcb 1 0.15 vss clkc}}
    {{doneb 1.26 0.15 vdd done} {doneb 0.64 0.15 vss done}}
    {{dp0 0.84 0.15 vdd donem} {dp0 0.42 0.15 vss doneb}}
    {{dn0 0.84 0.15 donem doneb} {dn0 0.42 0.15 doneb vss}}
}
set gen_lanes {
    0 ck2lo 2 ck2lo 3 {ck3lopm -} 4 {ck3lopm ck3lo} 5 ck3lo 6 ck2blo 7 ck3blo 8 enhi 9 ck2hi 11 ck2hi 12 {ck3hipm -} 13 {ck3hipm ck3hi} 14 ck3hi 15 ck2bhi 16 ck3bhi 17 trackb 18 clear 20 trackdly 21 trackd 22 curhi 24 curhi 25 curhi 26 curlo 28 curlo 29 curlo 30 go 32 go 33 clkcb 34 clkcb 35 clkc 36 done 37 doneb 38 doneb
}
set gen_tracks {
    done 0 resn0 0 resn1 0 resn2 0 resn3 0 resn4 0 resn5 0 resn6 0 resn7 0 track 0 trackb 0 trackdly 0
    ck2bhi 1 dn0 1 ready 1
    ck2hi 2 clear 2 dp0 2
    ck3hi 3 clkc 3 clkcb 3 doneb 3 trackd 3
    ck3bhi 4 curhi 4 go 4 q4 4
    ck2lo 5 ck3hipm 5 curlo 5 enhi 5
    ck3lo 6
    ck3blo 7
    ck2blo 8 ck3lopm 8
}
set gen_points [list ck2lo $x_ck2 1 ck3lo $x_ck3 1 ck2hi $x_ck2 1 ck3hi $x_ck3 1 \
    track $x_track 1 clear $x_clear 1 ready $x_ready 1 q4 $x_q 1 dp0 $x_dp0 1 dn0 $x_dn0 1]
set width [seq_row $gen_columns $gen_lanes $gen_tracks $gen_points $gen_rows]
array set gen_track $gen_tracks

# resn lands on the gate stub of its NAND4 input
foreach k {4 5 6 7 0 1 2 3} column {22 23 24 25 26 27 28 29} {
    set x_resn($k) $seq_col_x($column)
    seq_via2 $x_resn($k) $seq_track_y(0)
}
set gen_height 11.99
seq_supply $gen_rows $gen_height
array set gen_y [array get seq_track_y]
array set gen_lane [array get seq_lane_x]

# Lanes that cross the generator. The upper slices' clocks come down to their tracks and
# the lower slices' clocks go up from theirs, at least three tracks higher.
foreach net {ck2hi ck3hi} x [list $x_ck2 $x_ck3] {
    seq_m4 $x 0 $gen_y($gen_track($net))
}
foreach net {ck2lo ck3lo} x [list $x_ck2 $x_ck3] {
    seq_m4 $x $gen_y($gen_track($net)) $gen_height
}
foreach x [list $x_clear $x_q $x_qb] {
    seq_m3 $x 0 $gen_height
}
foreach x [list $x_outp $x_outn] {
    paint_um m4 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $gen_height
}

# BIT SLICE
# The first slice's qin and qbin are tied to vdd and vss in the top cell. Each rail of
# the bit register takes five columns (set gate with hold, then the output NOR), and the
# resolved gate closes the row. outp and outn reach only their own rail's columns.
seq_cell_new sar_seq_slice
set slice_rows {vss 0 ntop 1.9 t0 2.45 tracks 7 pitch 0.42 pbot 5.57 vdd 7.72}
set slice_height 8.82
set slice_columns {
    {{qin 0.42 0.15 vdd s1} {qin 0.42 0.15 vss n1}}
    {{ck2 0.42 0.15 s1 n1} {ck2 0.42 0.15 vss s3}}
    {{clear 0.42 0.15 vdd s2} {n1 0.42 0.15 s3 n2}}
    {{ck2 0.42 0.15 s2 n2} {clear 0.42 0.15 n2 vss}}
    {{n2 0.42 0.15 vdd qb} {ck3 0.64 0.15 vss s4}}
    {{} {n2 0.64 0.15 s4 qb}}
    {{qb 0.84 0.15 vdd q} {qb 0.42 0.15 vss q}}
    {{qbin 1 0.15 vdd tokenm} {qbin 0.64 0.15 vss token}}
    {{q 1 0.15 tokenm token} {q 0.64 0.15 token vss}}
    {{token 0.42 0.15 vdd mpp} {token 0.64 0.15 vss msp}}
    {{outp 0.42 0.15 mpp vdd} {outp 0.64 0.15 msp dbp}}
    {{dp 0.42 0.15 mpp dbp} {dp 0.42 0.15 dbp vss}}
    {{clear 1.68 0.15 vdd mdp} {clear 0.42 0.15 vss dp}}
    {{dbp 1.68 0.15 mdp dp} {dbp 0.42 0.15 dp vss}}
    {{token 0.42 0.15 vdd mpn} {token 0.64 0.15 vss msn}}
    {{outn 0.42 0.15 mpn vdd} {outn 0.64 0.15 msn dbn}}
    {{dn 0.42 0.15 mpn dbn} {dn 0.42 0.15 dbn vss}}
    {{clear 1.68 0.15 vdd mdn} {clear 0.42 0.15 vss dn}}
    {{dbn 1.68 0.15 mdn dn} {dbn 0.42 0.15 dn vss}}
    {{token 0.84 0.15 vdd resn} {token 0.64 0.15 vss resnm}}
    {{dp 0.42 0.15 resn resnp} {dp 0.64 0.15 resnm resn}}
    {{dn 0.42 0.15 resnp vdd} {dn 0.64 0.15 resn resnm}}
}
set slice_lanes {
    0 n1 1 n1 2 n2 3 n2 4 qb 5 qb 6 q 7 token 8 token
    9 {mpp -} 10 {mpp dbp} 11 dbp 12 {- dp} 13 dp
    14 {mpn -} 15 {mpn dbn} 16 dbn 17 {- dn} 18 dn
    19 {resn resnm} 20 resn 21 resnm
}
set slice_tracks {
    n1 0 ck3 0 qbin 0 token 0 resnm 0
    qin 1 dn 1
    clear 2 resn 2
    n2 3 q 3 dbp 3 dbn 3
    ck2 4 qb 4 outp 4 outn 4
    mpp 5 mpn 5
    dp 6
}
set slice_points [list ck2 $x_ck2 1 clear $x_clear 1 ck3 $x_ck3 1 \
    outp $x_outp 1 outn $x_outn 1 \
    q $x_q 0 qin $x_q 0 qb $x_qb 0 qbin $x_qb 0]
foreach k {0 1 2 3 4 5 6 7} {
    lappend slice_points resn $x_resn($k) 0
}
seq_row $slice_columns $slice_lanes $slice_tracks $slice_points $slice_rows $width
array set slice_y [array get seq_track_y]
array set slice_lane [array get seq_lane_x]
seq_supply $slice_rows $slice_height
paint_um m3 [expr {$x_clear - 0.15}] 0 [expr {$x_clear + 0.15}] $slice_height
foreach x [list $x_outp $x_outn] {
    paint_um m4 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $slice_height
}

# TOP
# Slice r holds bit 7 - r. Slices 0 to 3 lie below the generator and 4 to 7 above it.
# The token chain climbs from slice to slice on metal3, across the generator between
# slices 3 and 4.
seq_cell_new sar_sequencer
set gen_base [expr {4 * $slice_height}]
for {set r 0} {$r < 8} {incr r} {
    set slice_base($r) [expr {$r * $slice_height + ($r < 4 ? 0 : $gen_height)}]
    box 0 0 0 0
    getcell sar_seq_slice child 0 0 parent 0um [format %.3fum $slice_base($r)]
}
box 0 0 0 0
getcell sar_seq_clkgen child 0 0 parent 0um [format %.3fum $gen_base]
set top [expr {$slice_base(7) + $slice_height}]

for {set r 0} {$r < 7} {incr r} {
    set next [expr {$r + 1}]
    foreach x [list $x_q $x_qb] from [list $slice_y(3) $slice_y(4)] to [list $slice_y(1) $slice_y(0)] {
        seq_via2 $x [expr {$slice_base($r) + $from}]
        seq_via2 $x [expr {$slice_base($next) + $to}]
        seq_m3 $x [expr {$slice_base($r) + $from}] [expr {$slice_base($next) + $to}]
    }
}

# clocks of each half
foreach x [list $x_ck2 $x_ck3] {
    seq_m4 $x 0 $gen_base
    seq_m4 $x [expr {$gen_base + $gen_height}] $top
}

# first slice: q before it is vdd, qb is vss
set x_tie 1.25
set vdd_tap [expr {[dict get $slice_rows vdd] + 0.24}]
seq_via2 $x_tie $slice_y(1)
seq_m3 $x_tie $slice_y(1) $vdd_tap
seq_rail_tap $x_tie $vdd_tap
seq_via2 $x_qb $slice_y(0)
seq_m3 $x_qb $slice_y(0) 0.24
seq_rail_tap $x_qb 0.24

# resolved signals to the NAND4 gates at the generator's lowest track
set resn_y [expr {$gen_base + $gen_y(0)}]
foreach k {7 6 5 4 3 2 1 0} {
    set y [expr {$slice_base([expr {7 - $k}]) + $slice_y(2)}]
    seq_via2 $x_resn($k) $y
    seq_m3 $x_resn($k) $y $resn_y
}

# bit 0's rails down to the done gate
foreach x [list $x_dp0 $x_dn0] net {dp0 dn0} track {6 1} {
    set y [expr {$slice_base(7) + $slice_y($track)}]
    seq_via2 $x $y
    seq_m3 $x $y [expr {$gen_base + $gen_y($gen_track($net))}]
}

# track from its pin down to the track inverter
paint_um m3 [expr {$x_track - 0.15}] [expr {$gen_base + $gen_y($gen_track(track)) - 0.165}] \
    [expr {$x_track + 0.15}] $top

# PORTS
# ready enters at the generator's left edge, the other inputs at the top.
set index 1
foreach {name x layer half} [list track $x_track m3 0.15] {
    seq_pin $name $index $layer [expr {$x - $half}] [expr {$top - 0.6}] [expr {$x + $half}] $top
    incr index
}
set y [expr {$gen_base + $gen_y($gen_track(ready))}]
seq_pin ready $index m4 [expr {$x_ready - 0.17}] [expr {$y - 0.4}] [expr {$x_ready + 0.17}] [expr {$y + 0.4}]
incr index
foreach {name x layer half} [list outp $x_outp m4 0.17 outn $x_outn m4 0.17] {
    seq_pin $name $index $layer [expr {$x - $half}] [expr {$top - 0.6}] [expr {$x + $half}] $top
    incr index
}
set y [expr {$gen_base + $gen_y($gen_track(clkc))}]
seq_pin clkc $index m2 [expr {$gen_lane(35) - 0.16}] [expr {$y - 0.13}] [expr {$gen_lane(35) + 0.16}] [expr {$y + 0.13}]
incr index
foreach rail {dp dn} lane {13 18} track {6 1} {
    foreach k {7 6 5 4 3 2 1 0} {
        set y [expr {$slice_base([expr {7 - $k}]) + $slice_y($track)}]
        seq_pin $rail$k $index m2 [expr {$slice_lane($lane) - 0.16}] [expr {$y - 0.13}] \
            [expr {$slice_lane($lane) + 0.16}] [expr {$y + 0.13}]
        incr index
    }
}
set y [expr {$gen_base + $gen_y($gen_track(done))}]
seq_pin done $index m2 [expr {$gen_lane(36) - 0.16}] [expr {$y - 0.13}] [expr {$gen_lane(36) + 0.16}] [expr {$y + 0.13}]
incr index
foreach name {vdd vss} x [list $x_vdd $x_vss] {
    seq_pin $name $index m3 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
    incr index
}

writeall force
gds write sar_sequencer.gds
quit -noprompt
