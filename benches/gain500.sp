gain at 500 khz from 75 to 150 mvpeak
.include ip/trim_code.spice
.include ip/rectifier.spice
.include benches/coil.spice
.include benches/fixture.spice

* carrier, its programmed amplitude on amp
vamp amp 0 pwl(0 0.075 20u 0.075 {20u+10n} 0.15 41u 0.15)
bdrive drive sg v = v(amp)*sin(2*3.14159265*500k*time)
xcoil drive in coil

ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(in) v(sg) v(outp) v(outn) v(amp)
tran 5n 41u 0 20n
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(in) v(sg) v(outp) v(outn) v(amp)
.endc
.end
