power-down current with the carrier on
.include ip/trim_code.spice
.include ip/rectifier.spice
.include benches/coil.spice
.include benches/fixture.spice

bdrive drive sg v = 0.15*sin(2*3.14159265*100k*time)
xcoil drive in coil

ven ens 0 0
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

* a lone bias block on its own supply shows the start-up branch with en low
vddbias vddbias 0 {vdd}
vsgbias sgbias 0 {vsg}
xbias vddbias 0 sgbias 0 vbnbias vbpbias vrefbias vrefpbias bias

.control
save i(vdd) i(vsgsrc) i(vddbias) i(vsgbias)
tran 10n 30u 0 20n
let ivdd = -i(vdd)*1e9
let isg = -i(vsgsrc)*1e9
meas tran vdd_na avg ivdd from=20u to=30u
meas tran sg_na avg isg from=20u to=30u
* current drawn from sg counts, current pushed into it is already in vdd_na
let drawn = (sg_na+abs(sg_na))/2
let total = vdd_na+drawn
echo "idd_na = $&total"
let ibias = -(i(vddbias)+i(vsgbias))*1e9
meas tran bias_pd_na avg ibias from=20u to=30u
.endc
.end
