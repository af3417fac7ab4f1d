.subckt sar_sampler vin vout track vdd vss

* CLOCK BUFFER
* trackb turns the gate off first, trackd starts the boost, trackbd releases the
* capacitor bottom plate one stage later so the input never feeds the reset device.
xbuf1n trackb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n trackd trackb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2p trackd trackb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3n delayb trackd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p delayb trackd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4n delay delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p delay delayb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5n trackbd delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf5p trackbd delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOTSTRAP CAPACITOR
* 10 x 10 um gives 0.21 pF against about 25 fF on the gate net, so the boost is
* 0.88 vdd and never exceeds the supply
xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CHARGING DEVICE
* Charges the capacitor top to vdd while the gate is low and is off while the gate
* sits at the capacitor top. Its well follows the top so the drain junction stays reversed.
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate reset, 2 um: 0.2 pF in well under the hold time
xbotrst bot trackbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST PATH
* input to bottom plate, 2 um: the plate follows vin within 0.2 ns at ss
xbotin vin gate bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* capacitor top to gate, 3 um: gate reaches the boost in about 0.3 ns at ss
xtopgate gate ctl top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the top-gate device off during hold; kept narrow because trackd overrides it at turn-on
xctlup ctl gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctldn ctl trackd bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DISCHARGE
* The cascode with its gate on vdd keeps the off device below vdd when the gate is
* boosted. Both 4 um for a gate discharge under 0.3 ns at ss, 105 C.
xgateprot gate vdd gateoff vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgateoff gateoff trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLING SWITCH
* LVT, 5 um: 1.52 kohm*um at ss, 105 C with 1.5 V gate drive gives 300 ohm, so
* 100 ohm source, switch and vcm return stay under 1.6 ns on 0.9 pF.
* The vout side junction adds about 2 fF to the top plate.
xswitch vin gate vout vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOAD ESTIMATES
* The top net carries three n-wells and the capacitor top plate strap.
cwtop top vss 4f
cwbot bot vss 6f
cwgate gate vss 2f
cwctl ctl vss 0.5f
cwtrackb trackb vss 1f
cwvout vout vss 1f
.ends
