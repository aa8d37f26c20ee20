* steering diodes and vst driver of the rectifier

.subckt vst_driver vdd vss enb vbn vbp y fb x
* tail, 4 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, lvt for headroom at 0.8 V
xm1 a y tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-a output, 30 uA pull-up against up to 17 ua either way
xmsrc x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmn x a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* compensation
xcc x a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* power-down
xsa a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimates
cwa a vss 5f
cwx x vss 20f
.ends vst_driver

.subckt steering vdd vss en vbn vbp vref z1 z2 x3 x4
* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xdrv vdd vss enb vbn vbp vref vst vst vst_driver

* diodes, gate and drain on the cathode for pfet, on the anode for nfet
* pfet wells on their cathodes, so the conducting diode gets forward body bias and the off one none
* l=1 on the pfets, since at l=0.35 the off diode leaks 0.5 ua at 85 c
* w=30 on the pfets: at w=20 their drop at ss_cold starved the input pfet z copies and the
* halves differed by 2.0 %, and at w=40 their leakage took the 10 mv mean under its limit at ff_hot
xd1 x3 x3 z1 x3 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* the nfet diodes stay narrow, since z must swing across their gate charge at every crossing
* of a small carrier. xdr in the input conveyors copies them
xd2 vst vst z1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd3 x4 x4 z2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd4 vst vst z2 vst sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire estimates
cwz1 z1 vss 10f
cwz2 z2 vss 10f
cwst vst vss 20f
.ends steering
