output at vin = 0, untrimmed code
.param trim_code = 8
.include ip/rectifier.spice
.include benches/coil.spice
.include benches/fixture.spice

vdrive drive sg dc 0
xcoil drive in coil

ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(sg)
tran 10n 30u 0 50n
let out = (v(outp)-v(sg))*1000
meas tran out_mv avg out from=20u to=30u
.endc
.end
