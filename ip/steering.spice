* steering diodes and vst driver of the rectifier

.subckt vst_driver vdd vss enb vbn vbp y fb x source=120 miller=28
* tail, 4 uA
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet pair over an nfet mirror, which rests a near the gate voltage of xmn. a pfet mirror left it
* about 1 v higher, and vst sat 12 mv under vref at ff_hot
xm1 a y tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
xm3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-a output, its pull-up 1 uA for each 4 um of source
xmsrc x vbp vdd vdd sky130_fd_pr__pfet_01v8 w={source} l=2 ad={0.29*source} as={0.29*source}
+ pd={2*source+0.58} ps={2*source+0.58}
xmn x a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* compensation
xcc x a sky130_fd_pr__cap_mim_m3_1 w={miller} l={miller}
* power-down
xsa a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimates
cwa a vss 5f
cwx x vss 20f
.ends vst_driver

.subckt steering vdd vss en vbn vbp vref vrefp z1 z2 x3 x4
* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* two diode levels: vst for the nfet anodes at vref, vstp for the pfet cathodes at vrefp, about
* 0.17 v lower, so that z swings less and its pfet z copy keeps its knee at ss_cold. an off nfet and
* pfet diode in series across the gap pass under 1 na at ff_hot
* 30 uA of pull-up on vst against up to 17 ua either way, 10 ua on vstp, which only takes current
xdrv vdd vss enb vbn vbp vref vst vst vst_driver source=120 miller=28
xdrvp vdd vss enb vbn vbp vrefp vstp vstp vst_driver source=40 miller=20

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
