headroom margins of the plan's headroom table over a 150 mvpeak cycle
.include ip/trim_code.spice
.include ip/rectifier.spice
* the trim tree and inverters for the trim path, which a drawn output pair does not bring
.include ip/output_pair.spice
.include benches/coil.spice
.include benches/fixture.spice

* idle for 5 us, for the z copies' shunt current, then 150 mvpeak
vamp amp 0 pwl(0 0 5u 0 {5u+10n} 0.15)
bdrive drive sg v = v(amp)*sin(2*3.14159265*100k*time)
xcoil drive in coil
ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

* replicas of each kind of z device at the 15 ua peak: master diode and a copy whose drain
* ramps slowly over the record
iri1 vdd ri1 15u
xri1 ri1 ri1 0 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
vzi1 zi1 0 pwl(0 0 35u 1)
xzi1 zi1 ri1 0 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
iri2 ri2 0 15u
xri2 ri2 ri2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
vzi2 zi2 vdd pwl(0 0 35u -1)
xzi2 zi2 ri2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
iro1 vdd ro1 15u
xro1 ro1 ro1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vzo1 zo1 0 pwl(0 0 35u 1)
xzo1 zo1 ro1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
iro2 ro2 0 15u
xro2 ro2 ro2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
vzo2 zo2 vdd pwl(0 0 35u -1)
xzo2 zo2 ro2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* trim tree alone, every tap on one level that ramps over the output range, 1 ua drawn through
* the selected path
vtap tap 0 pwl(0 0.73 35u 1.07)
xsel vdd 0 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap ytap
+ trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b tap_select
xinv3 vdd 0 trim3 trim3b trim_inverter
xinv2 vdd 0 trim2 trim2b trim_inverter
xinv1 vdd 0 trim1 trim1b trim_inverter
xinv0 vdd 0 trim0 trim0b trim_inverter
itap ytap 0 1u

.control
set wr_singlescale
set wr_vecnames

* the drain voltage of each z copy, the input pair drains and tails, the diode levels and their
* references, the translinear current sources and d1's junction current
* the output copies' drains, and the input nfet copies' drains, lie under their cascodes
save v(in) v(sg) v(vdd) v(xdut.z1) v(xdut.z2) v(xdut.vref) v(xdut.xsteer.vst)
+ v(xdut.xinput.xccii1.nz) v(xdut.xinput.xccii2.nz)
+ v(xdut.x3) v(xdut.x4) v(xdut.xoutput.copy3) v(xdut.xoutput.copyturn4) v(xdut.xoutput.low3)
+ v(xdut.xoutput.copy4) v(xdut.xoutput.copyturn3) v(xdut.xoutput.high4)
+ v(xdut.xinput.xccii1.tail) v(xdut.xinput.xccii1.d1) v(xdut.xinput.xccii1.d2)
+ v(xdut.xinput.xccii2.tail) v(xdut.xinput.xccii2.d1) v(xdut.xinput.xccii2.d2)
+ v(xdut.xsteer.xdrv.tail) v(xdut.xsteer.xdrvp.tail) v(xdut.vrefp) v(xdut.xsteer.vstp)
+ v(xdut.xinput.xccii1.vcp) v(xdut.xinput.xccii1.vcn) v(xdut.xinput.xccii2.vcp) v(xdut.xinput.xccii2.vcn)
+ @m.xdut.xinput.xccii1.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xinput.xccii1.xmsn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xinput.xccii2.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xinput.xccii2.xmsn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xd1.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ v(xdut.xoutput.tail3) v(xdut.xoutput.tail4)
+ v(xdut.xoutput.tailturn3) v(xdut.xoutput.tailturn4)
+ @m.xdut.xinput.xccii1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii1.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii1.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii2.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii2.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(ri1) v(zi1) i(vzi1) v(ri2) v(zi2) i(vzi2) v(ro1) v(zo1) i(vzo1) v(ro2) v(zo2) i(vzo2) v(tap) v(ytap)
tran 5n 35u 0 10n
wrdata headroom.txt v(in) v(sg) v(vdd) v(xdut.z1) v(xdut.z2) v(xdut.vref) v(xdut.xsteer.vst)
+ v(xdut.xinput.xccii1.nz) v(xdut.xinput.xccii2.nz)
+ v(xdut.x3) v(xdut.x4) v(xdut.xoutput.copy3) v(xdut.xoutput.copyturn4) v(xdut.xoutput.low3)
+ v(xdut.xoutput.copy4) v(xdut.xoutput.copyturn3) v(xdut.xoutput.high4)
+ v(xdut.xinput.xccii1.tail) v(xdut.xinput.xccii1.d1) v(xdut.xinput.xccii1.d2)
+ v(xdut.xinput.xccii2.tail) v(xdut.xinput.xccii2.d1) v(xdut.xinput.xccii2.d2)
+ v(xdut.xsteer.xdrv.tail) v(xdut.xsteer.xdrvp.tail) v(xdut.vrefp) v(xdut.xsteer.vstp)
+ v(xdut.xinput.xccii1.vcp) v(xdut.xinput.xccii1.vcn) v(xdut.xinput.xccii2.vcp) v(xdut.xinput.xccii2.vcn)
+ @m.xdut.xinput.xccii1.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xinput.xccii1.xmsn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xinput.xccii2.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xinput.xccii2.xmsn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xd1.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ v(xdut.xoutput.tail3) v(xdut.xoutput.tail4)
+ v(xdut.xoutput.tailturn3) v(xdut.xoutput.tailturn4)
+ @m.xdut.xinput.xccii1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xccii1.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii1.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii2.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xinput.xccii2.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(ri1) v(zi1) i(vzi1) v(ri2) v(zi2) i(vzi2) v(ro1) v(zo1) i(vzo1) v(ro2) v(zo2) i(vzo2) v(tap) v(ytap)

.endc
.end
