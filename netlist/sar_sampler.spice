.subckt sar_sampler vin vout track vdd vss

* CLOCK BUFFER
* trackb drives the gate discharge and trackd starts the boost. trackbd releases the
* capacitor bottom plate three loaded stages after trackd, so the plate is held at vss
* until the input device has taken it over. Released earlier, it fell 0.4 V below vss.
* Every edge here kicks the next node through gate overlap, and at ff, 1.89 V a kick of
* 60 mV past a rail already puts 1.95 V on a device, so the fast nodes carry MOS loads.
* A narrow NMOS lets trackb fall over 0.15 to 0.2 ns, so the channel charge of the gate
* discharge device drains to vss instead of pulling the floating gate below vss.
xbuf1n trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n trackd trackb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2p trackd trackb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3n delayb trackd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p delayb trackd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4n delay delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p delay delayb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MOS loads of about 4 fF set the delay
xloadb vss delayb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload vss delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 fF on trackb: the track edge kicked it 80 mV above vdd and its rise kicked trackd
* 100 mV above vdd at ff. It costs 0.03 ns of turn-off at ff and 0.05 ns at ss.
xloadtb vss trackb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 4 fF each on trackd and trackbd against the same kicks
xloadtd vss trackd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadbd vss trackbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf5n trackbd delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf5p trackbd delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOTSTRAP CAPACITOR
* 10 x 10 um, 0.21 pF against about 35 fF on the top and gate nets: the boost is
* 0.86 vdd (1.47 V at ss, 1.71 V), so the gate never sits more than vdd above vin.
* It droops 4 mV over 10 ns of track at ff, 105 C.
xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CHARGING DEVICE
* The one device that charges the capacitor top to vdd, on while the gate is low and
* off once the gate sits at the top. Its well is on the top so its drain junction
* stays reversed while boosted.
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM PLATE
* reset, 2 um: holds the plate at vss while the top recharges during hold
xbotrst bot trackbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input to plate, 2 um: about 1 kohm on 0.21 pF, so the gate follows vin within 0.2 ns
xbotin vin gate bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST PATH
* The top-to-gate device sets how fast the gate climbs to vin plus the boost, and the top
* plate must follow through the switch, since it can start 1.5 V below vin (old sample
* from the far end, bottom plates still at a full code). At 1 um the gate rose in 0.4 ns
* and put 2.06 V from gate to top plate at tt (2.24 V at 3 um). At 0.42 um it takes
* about 1 ns, and the top plate stays within 1.92 V of it at tt and ss.
xtopgate gate ctl top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um pulls ctl to the top at turn-off, and the 1 um NMOS below overrides it at turn-on
xctlup ctl gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctldn ctl trackd bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DISCHARGE
* The cascode with its gate on vdd keeps the off device within vdd while the gate is
* boosted. Gate below vout + 0.3 V in 0.15 ns at ss, 105 C. The off device is
* 2 um, which couples less into the gate at turn-on than 4 um did (0.08 V below vss
* against 0.1 V at ff).
xgateprot gate vdd gateoff vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgateoff gateoff trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dummy at half the off device's width, switched by trackd: as trackd rises its channel
* takes back the charge that the off device and the falling ctl push onto the floating
* gate. Without it the gate fell 55 mV below vss at ff, with the top at vdd.
xgatedummy gateoff trackd gateoff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLING SWITCH
* LVT, 3 um: 1.52 kohm*um at ss, 105 C for 1.4 V of drive (ron table ss_hot,
* nfet_01v8_lvt, 0.3 V row), so 500 ohm and 0.55 ns with the source on 0.9 pF, which
* leaves 1 ns of the 1.6 ns sampling budget to the vcm return. At 5 um the turn-off
* error at ff was 1.1 mV against 0.65 mV. The vout junction and overlap add an
* estimated 2 fF.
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
