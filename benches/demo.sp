typical-corner demonstration, a 100 khz carrier stepped from 10 to 150 mvpeak
.include build/demo/models.spice
.include ip/trim_code.spice
.include ip/bias.spice
.include ip/input_pair.spice
.include ip/steering.spice
.include ip/output_pair.spice
.include ip/rectifier.spice
.include benches/coil.spice
.param vdd = 1.8
.param vsg = 0.9
.temp 27
.include benches/fixture.spice

* 60 us at each amplitude, stepped at carrier peaks
vamp amp 0 pwl(0 0.01 65u 0.01 {65u+10n} 0.025 125u 0.025 {125u+10n} 0.05 185u 0.05
+ {185u+10n} 0.1 245u 0.1 {245u+10n} 0.15 305u 0.15)
bdrive drive sg v = v(amp)*sin(2*3.14159265*100k*time)
xcoil drive in coil

ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(in) v(sg) v(outp) v(outn) v(amp)
tran 5n 305u 0 20n
set wr_singlescale
set wr_vecnames
wrdata build/demo/demo.txt v(in) v(sg) v(outp) v(outn) v(amp)
.endc
.end
