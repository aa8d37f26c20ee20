supply current with a 150 mvpeak carrier
.include ip/trim_code.spice
.include ip/rectifier.spice
.include benches/coil.spice
.include benches/fixture.spice

bdrive drive sg v = 0.15*sin(2*3.14159265*100k*time)
xcoil drive in coil

ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

.control
save i(vdd)
tran 10n 30u 0 20n
let idd = -i(vdd)*1e6
meas tran idd_ua avg idd from=20u to=30u
.endc
.end
