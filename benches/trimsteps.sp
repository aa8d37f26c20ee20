every trim code at a static input of either sign
.include ip/rectifier.spice
.include benches/coil.spice

vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 10

* +100 mV for 32 us, then -100 mV
vdrive drive sg pwl(0 0.1 32u 0.1 {32u+10n} -0.1)
xcoil drive in coil

* codes 0 to 15 in 2 us steps, twice
vtrim0 trim0s 0 pulse(0 {vdd} 2u 1n 1n {2u-1n} 4u)
vtrim1 trim1s 0 pulse(0 {vdd} 4u 1n 1n {4u-1n} 8u)
vtrim2 trim2s 0 pulse(0 {vdd} 8u 1n 1n {8u-1n} 16u)
vtrim3 trim3s 0 pulse(0 {vdd} 16u 1n 1n {16u-1n} 32u)
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k

ven ens 0 {vdd}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(in) v(sg) v(outp) v(outn) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5n 64u 0 20n
set wr_singlescale
set wr_vecnames
wrdata trimsteps.txt v(in) v(sg) v(outp) v(outn) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
