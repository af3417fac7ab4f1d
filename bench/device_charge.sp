device charge of one full swing, for the switched-capacitance count

* Each terminal is swung from its off rail to the other rail while the other terminals
* stay on the device's own rail. The charge that its source delivers, over the swing,
* is the terminal's effective switched capacitance. Gates at two lengths give the
* channel and overlap terms; drains at three geometries give overlap, area and perimeter.

.param swing_start=1n swing_stop=1.2n

* NFET GATE
vgn1 gn1 0 pwl(0 0 {swing_start} 0 {swing_stop} {vdd})
xgn1 0 gn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
vgn2 gn2 0 pwl(0 0 {swing_start} 0 {swing_stop} {vdd})
xgn2 0 gn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0 as=0 pd=0 ps=0

* PFET GATE
vgp1 gp1 0 pwl(0 {vdd} {swing_start} {vdd} {swing_stop} 0)
xgp1 vdd gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
vgp2 gp2 0 pwl(0 {vdd} {swing_start} {vdd} {swing_stop} 0)
xgp2 vdd gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0 as=0 pd=0 ps=0

* NFET DRAIN
vdn1 dn1 0 pwl(0 0 {swing_start} 0 {swing_stop} {vdd})
xdn1 dn1 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
vdn2 dn2 0 pwl(0 0 {swing_start} 0 {swing_stop} {vdd})
xdn2 dn2 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=4 as=0 pd=0 ps=0
vdn3 dn3 0 pwl(0 0 {swing_start} 0 {swing_stop} {vdd})
xdn3 dn3 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=8 ps=0

* PFET DRAIN
vdp1 dp1 0 pwl(0 {vdd} {swing_start} {vdd} {swing_stop} 0)
xdp1 dp1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
vdp2 dp2 0 pwl(0 {vdd} {swing_start} {vdd} {swing_stop} 0)
xdp2 dp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=4 as=0 pd=0 ps=0
vdp3 dp3 0 pwl(0 {vdd} {swing_start} {vdd} {swing_stop} 0)
xdp3 dp3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=8 ps=0

vsupply vdd 0 {vdd}

.tran 5p 3n

.control
run
foreach source vgn1 vgn2 vgp1 vgp2 vdn1 vdn2 vdn3 vdp1 vdp2 vdp3
  meas tran q_$source integ i($source) from=0.5n to=3n
  print q_$source
end
.endc

.end
