* input conveyor pair of the rectifier

.subckt ccii_ab vdd vss en enb vbn vbp sg y fb x z
* tail, 8 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair, lvt for headroom at 0.75 V, large for offset
xm1 d1 y tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 d2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirrors into a and out of b, low-voltage cascoded for first-stage gain
* the lower pfets are pfet_01v8, which matches about twice as well as the lvt device and sets
* most of the output offset. l=0.5 keeps the mirror poles clear of the loop's crossover
xm3a e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm3c d2 vcasp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4a e4 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4c a vcasp e4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm3b e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm3d d1 vcasp e1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4b e3 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4d f vcasp e3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* xm4e holds xm4d at the idle level of a, so that both pfet mirrors copy alike however short of
* drain voltage xm4c runs. it is xmcp at three times its current
xm4e d5 vcp f vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 ad=111.36 as=111.36 pd=768.58 ps=768.58
xm5 e5 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5c d5 vcasn e5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 e6 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6c b vcasn e6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gates
* vcasp follows a over corners. xpc1 is xmp at half its length, and xpc2 at about an eighth of
* the cascodes' current density splits the room under a evenly between xm4a and xm4c
xpc1 nc nc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2 vcasp vcasp nc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcaspi vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 ua
* strong-inversion diode, 1 ua, so that xm5 and xm6 keep about 0.2 v of drain voltage
xmcasn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasni vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-ab control
* xmcp and xpd2 are wide, so that vcp leaves xmsp in saturation at ss with low resistors
* xmcs opens xmcp's path in power-down, where xmcp would hold the whole supply and leak
xmcp bs vcp a vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xmcn a vcn b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs b en bs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* translinear stacks, 2 uA each, for an output idle of about 1.7 ua at tt
* a lower idle leaves the follower too little loop gain for a 10 mvpeak carrier at ff_hot
xmsp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 vcp vcp n1 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xpd1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmsn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2 vcn vcn n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* output devices
* l=8 on xmp and xmpz, so that the idle pfet copy, with z far under x, sources little more than xmp
xmp x a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
* w=64 l=4 on xmn, xmnz and xnd1 for the nfet copy's knee at ss_cold, where nz falls to 0.17 v
xmn nd b vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* replica of the steering nfet diode, so xmn works at the drain voltage of xmnz
xdr x x nd vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* z copies
* xcn holds xmnz near the drain voltage of xmn while z sits on the pfet diode, and is in triode in
* the sinking half. its gate is on sg, so that its drive does not fall with x at 15 ua. w=40 sets
* nz above nd at idle, so that the nfet copy takes up the pfet copy's idle excess
xmpz z a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmnz nz b vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcn z sg nz vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation
xcca x a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccb x b sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* power-down
xsa a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xscp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xscn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwa a vss 5f
cwb b vss 5f
cwx x vss 10f
cwz z vss 10f
.ends ccii_ab

.subckt input_pair vdd vss en vbn vbp sg in z1 z2
* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate stopper and shunt, 10 kohm and 1 pf
* the followers bootstrap their gates, so the input has a negative real part that rings the coil
xrya in ya vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryb ya yb vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryc yb yc vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryd yc y vss sky130_fd_pr__res_high_po_5p73 l=43.07
xcy y sg sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xccii1 vdd vss en enb vbn vbp sg y x1 x1 z1 ccii_ab
xccii2 vdd vss en enb vbn vbp sg y x2 x2 z2 ccii_ab

* r1 and r2, 4 x 2.5 kohm
xr1a x1 r1a vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr1b r1a r1b vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr1c r1b r1c vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr1d r1c sg vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr2a x2 r2a vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr2b r2a r2b vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr2c r2b r2c vss sky130_fd_pr__res_high_po_5p73 l=43.07
xr2d r2c sg vss sky130_fd_pr__res_high_po_5p73 l=43.07
.ends input_pair
