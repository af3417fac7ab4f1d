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

proc cmp_um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc cmp_paint {layer x0 y0 x1 y1} {
    box values [cmp_um $x0] [cmp_um $y0] [cmp_um $x1] [cmp_um $y1]
    paint $layer
}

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
    cmp_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cmp_stub {channel net x y0 halfwidth} {
    global cmp_track
    set net [cmp_side $channel $net $x]
    set y [dict get $cmp_track($channel) $net]
    cmp_paint metal1 [expr {$x - $halfwidth}] [expr {min($y0, $y)}] [expr {$x + $halfwidth}] [expr {max($y0, $y)}]
    cmp_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cmp_via via1 $x $y
    cmp_reach $channel $net $x
}

# A row is {edge gate_side gate_channel drain_channel}. The edge is the diffusion
# bottom when the gates face up and the diffusion top when they face down.
proc cmp_device {name kind w l x row gate left right} {
    global cmp_cells cmp_row
    lassign $cmp_row($row) edge side gatechannel drainchannel
    set key $kind/$w/$l
    if {![info exists cmp_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 cmp_new w $w l $l nf 1 guard 0 topc 1 botc 0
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
    getcell $cmp_cells($key) {*}$orient child 0 0 parent [cmp_um $x] [cmp_um $y]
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
    cmp_paint metal1 [expr {$line - 0.115}] [expr {$edgep + 0.1}] [expr {$line + 0.115}] [expr {$edgen - 0.1}]
    foreach l [list $lp $ln] y0 [list $edgep [expr {$edgen - $wn}]] w [list $wp $wn] {
        set column [expr {$x + $sign * ($l / 2.0 + 0.145)}]
        cmp_paint metal1 [expr {min($column, $line) - 0.115}] $y0 [expr {max($column, $line) + 0.115}] [expr {$y0 + $w}]
    }
    set y [dict get $cmp_track(c5) $out]
    cmp_paint metal1 [expr {$line - 0.13}] [expr {$y - 0.16}] [expr {$line + 0.13}] [expr {$y + 0.16}]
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
    cmp_paint metal3 [expr {$x - 0.18}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.18}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc cmp_tracks {} {
    global cmp_track cmp_reach
    foreach key [array names cmp_reach] {
        lassign [split $key ,] channel net
        set y [dict get $cmp_track($channel) $net]
        set xs $cmp_reach($key)
        cmp_paint metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
    }
}

proc cmp_tap {diff contact x0 y0 x1 y1} {
    cmp_paint $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set cx0 [expr {$x0 + 0.2}]; set cx1 [expr {$x1 - 0.2}]
        set cy0 [expr {($y0 + $y1) / 2 - 0.085}]; set cy1 [expr {($y0 + $y1) / 2 + 0.085}]
    } else {
        set cx0 [expr {($x0 + $x1) / 2 - 0.085}]; set cx1 [expr {($x0 + $x1) / 2 + 0.085}]
        set cy0 [expr {$y0 + 0.2}]; set cy1 [expr {$y1 - 0.2}]
    }
    cmp_paint $contact $cx0 $cy0 $cx1 $cy1
    if {$x1 - $x0 > $y1 - $y0} {
        cmp_paint locali [expr {$cx0 - 0.08}] $cy0 [expr {$cx1 + 0.08}] $cy1
    } else {
        cmp_paint locali $cx0 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]
    }
    cmp_paint viali $cx0 $cy0 $cx1 $cy1
    cmp_paint metal1 $x0 $y0 $x1 $y1
}

proc cmp_port {name layer index x0 y0 x1 y1} {
    box values [cmp_um $x0] [cmp_um $y0] [cmp_um $x1] [cmp_um $y1]
    label $name c $layer
    port make $index
}

# CHANNELS AND ROWS
# Track heights in each channel, bottom to top. Twin nets of the two halves share
# a height, so their wires are mirror images. The pair's drains and the latch
# sources share channel c2, and the latch gates of both rows meet in c3.
set cmp_track(c1) {clkc 1.0 vss 1.5 inp 2.0 inn 2.5}
set cmp_track(c2) {vss< 5.15 vss> 5.15 dip< 5.15 din> 5.15 din< 5.65 dip> 5.65 tail 6.3 latchp 7.05 latchn 7.05}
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
# Four 1.25 um fingers a side in the order A B B A B A A B, common-centroid and a
# mirror image of each other, with a shorted dummy at each end and the tail
# fingers beyond. Neighbouring fingers put like terminals side by side, so that
# no drain stub runs between two tail stubs.
set finger 0
foreach {x gate left right} {-4.75 vss tail tail -3.75 inp dip tail -2.75 inn tail din -1.75 inn din tail
                             -0.75 inp tail dip 0.75 inn din tail 1.75 inp tail dip 2.75 inp dip tail
                             3.75 inn tail din 4.75 vss tail tail} {
    cmp_device xpair_$finger n 1.25 0.15 $x pair $gate $left $right
    incr finger
}
cmp_device xtail_0 n 2 0.15 -5.75 pair clkc vss tail
cmp_device xtail_1 n 2 0.15 5.75 pair clkc tail vss
foreach net {inp inn} {
    cmp_reach c1 $net -3.75
    cmp_reach c1 $net 3.75
}

# The drain tracks change height at the centre line, so that dip on the left is
# the mirror image of din on the right. dip crosses on metal1, din on metal3.
cmp_paint metal1 -0.23 4.99 0.03 5.81
cmp_via via1 -0.1 5.15
cmp_via via1 -0.1 5.65
cmp_reach c2 dip< -0.1
cmp_reach c2 dip> -0.1
cmp_via via2 -0.75 5.65
cmp_via via2 0.6 5.15
cmp_paint metal3 -0.93 4.97 -0.57 5.83
cmp_paint metal3 -0.93 4.97 0.78 5.33
cmp_reach c2 din< -0.75
cmp_reach c2 din> 0.6

# LATCH AND PRECHARGE
# Each latch gate is one metal1 column from the NMOS to the PMOS above it.
cmp_device xlatnp n 1.5 0.15 -0.75 nlatch latchn latchp dip
cmp_device xlatnn n 1.5 0.15 0.75 nlatch latchp din latchn
cmp_device xlatpp p 1.5 0.15 -0.75 platch latchn latchp vdd
cmp_device xlatpn p 1.5 0.15 0.75 platch latchp vdd latchn
cmp_device xrstp p 0.84 0.15 -1.75 platch clkc vdd latchp
cmp_device xrstn p 0.84 0.15 1.75 platch clkc latchn vdd
cmp_device xrsdp p 0.84 0.15 -2.75 platch clkc vdd dip
cmp_device xrsdn p 0.84 0.15 2.75 platch clkc din vdd

# OUTPUT BUFFERS
# The drains of each stage face outwards, towards the gate of the next, and keep
# away from their own gate, with which they would couple as a Miller capacitance.
foreach side {p n} sign {-1 1} latch {latchp latchn} skew {skewp skewn} mid {midp midn} out {outp outn} {
    cmp_inverter xsk$side [expr {$sign * 2.7}] $sign 0.85 $latch $skew 1.2 0.15 0.84 0.5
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
    cmp_paint metal1 [expr {$sign * 1.84}] 15.34 [expr {$sign * 2.435}] 15.66
}
cmp_tracks

cmp_tap psubdiff psubdiffcont -7.4 0 7.4 0.5
cmp_tap psubdiff psubdiffcont -7.4 26.3 7.4 26.8
cmp_paint metal1 -7.4 0 -7.0 26.8
cmp_paint metal1 7.0 0 7.4 26.8
cmp_tap nsubdiff nsubdiffcont -6.55 12.8 -6.25 19.75
cmp_tap nsubdiff nsubdiffcont 6.25 12.8 6.55 19.75
cmp_paint nwell -6.8 12.0 6.8 20.35

# PORTS AND PROBES
cmp_port inp metal2 1 -4.0 1.84 -3.6 2.16
cmp_port inn metal2 2 3.6 2.34 4.0 2.66
cmp_port clkc metal2 3 -0.4 0.84 0.4 1.16
cmp_port outp metal2 4 -5.7 21.56 -5.3 21.88
cmp_port outn metal2 5 5.3 21.56 5.7 21.88
cmp_port ready metal3 6 -0.18 18.5 0.18 19.5
cmp_port vdd metal1 7 -6.55 16.5 -6.25 17.5
cmp_port vss metal1 8 -7.4 10.0 -7.0 11.0
foreach {net x0 y0 x1 y1} {latchp -0.4 10.29 -0.2 10.61 latchn 0.2 11.39 0.4 11.71
                           dip -3.0 4.99 -2.8 5.31 din 2.8 4.99 3.0 5.31} {
    box values [cmp_um $x0] [cmp_um $y0] [cmp_um $x1] [cmp_um $y1]
    label $net c metal2
}

select clear
writeall force
gds write sar_comparator.gds
quit -noprompt
