* steering diodes and vst driver of the rectifier

.subckt vst_driver vdd vss en enb vbn vbp y fb x
* tail, 4 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, lvt for headroom at 0.8 V
xm1 a y tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet output at the mirror's current density, 15 times xm3 for 30 uA, so that a rests at the
* gate voltage of xm3 with no systematic offset; 30 uA against up to 17 ua either way
xmp x a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* its pull-down, the tail's 0.5 ua per um of vbn
xmsnk x vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* compensation
xcc x a sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* power-down: a to vdd turns the output off
xsa a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimates
cwa a vss 5f
cwx x vss 20f
.ends vst_driver

.subckt vst_sink vdd vss enb vbn vbp y fb x
* tail, 4 uA
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet pair, since vrefp leaves an nfet tail too little room at ss_cold
xm1 a y tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
xm3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-a output, 10 uA pull-up, since vstp only takes current
xmsrc x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn x a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* compensation
xcc x a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* power-down
xsa a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimates
cwa a vss 5f
cwx x vss 20f
.ends vst_sink

.subckt steering vdd vss en vbn vbp vref vrefp z1 z2 x3 x4
* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* two diode levels: vst for the nfet anodes at vref, vstp for the pfet cathodes at vrefp, about
* 0.17 v lower, so that z swings less and its pfet z copy keeps its knee at ss_cold. an off nfet and
* pfet diode in series across the gap pass under 1 na at ff_hot
xdrv vdd vss en enb vbn vbp vref vst vst vst_driver
xdrvp vdd vss enb vbn vbp vrefp vstp vstp vst_sink

* diodes, gate and drain on the cathode for pfet, on the anode for nfet
* pfet wells on vst, above their cathodes by the gap. the conducting diode keeps some forward body
* bias with little junction current, and the off one gets reverse body bias against its leakage
* l=1 on the pfets, since at l=0.5 the off diodes leak through the negative half at ff_hot
xd1 x3 x3 z1 vst sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* the nfet diodes stay narrow, since z must swing across their gate charge at every crossing
* of a small carrier. xdr in the input conveyors copies them
xd2 vst vst z1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd3 x4 x4 z2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd4 vstp vstp z2 vst sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* wire estimates
cwz1 z1 vss 10f
cwz2 z2 vss 10f
cwst vst vss 20f
cwstp vstp vss 20f
.ends steering
