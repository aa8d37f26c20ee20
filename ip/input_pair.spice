* input conveyor pair of the rectifier

.subckt ccii_ab vdd vss en enb vbn vbp y fb x z
* tail, 8 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair, lvt for headroom at 0.75 V
xm1 d1 y tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirrors into a and out of b, low-voltage cascoded for first-stage gain
* without the cascodes the gain to a and b is about 70, and the 0.3 v swing of a from idle to
* 15 ua left a 5 mv follower error in the sourcing half only
xm3a e2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3c d2 vcasp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4a e4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4c a vcasp e4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3b e1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3d d1 vcasp e1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4b e3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4d d5 vcasp e3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5 e5 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5c d5 vcasn e5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 e6 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6c b vcasn e6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gates, 1 ua each
* strong-inversion diodes, so that the mirror devices keep about 0.2 v of drain voltage
xmcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcaspi vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcasn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasni vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-ab control
xmcp b vcp a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn a vcn b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* translinear stacks, 1 uA each
xmsp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 vcp vcp n1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmsn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 vcn vcn n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output devices
xmp x a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn nd b vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica of the steering nfet diode, so xmn works at the drain voltage of xmnz
xdr x x nd vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* z copies
xmpz z a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmnz z b vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* compensation
xcca x a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccb x b sky130_fd_pr__cap_mim_m3_1 w=16 l=16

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

* gate stopper and shunt, 10 kohm and 0.5 pf
* the followers' bootstrapped gates give the input a negative real part, so the coil's 100 uh
* rang with them (77 mhz after wake-up without either part, 21 deg of margin at 9 mhz with the
* resistor alone)
xrya in ya vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryb ya yb vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryc yb yc vss sky130_fd_pr__res_high_po_5p73 l=43.07
xryd yc y vss sky130_fd_pr__res_high_po_5p73 l=43.07
xcy y sg sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

xccii1 vdd vss en enb vbn vbp y x1 x1 z1 ccii_ab
xccii2 vdd vss en enb vbn vbp y x2 x2 z2 ccii_ab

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
