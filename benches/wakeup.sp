wake-up from the enable edge at four carrier phases
.include ip/trim_code.spice
.include ip/rectifier.spice
.include benches/coil.spice

* five macros share one sg, so its source is 10 ohm over five
vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 2

* trim pins
vtrim3 trim3s 0 {vdd*floor(trim_code/8)}
vtrim2 trim2s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k

* reference, enabled from its operating point
bdrive drive sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil drive in coil
venref ensref 0 {vdd}
renref ensref enref 1k
xref vdd 0 sg in enref trim3 trim2 trim1 trim0 outp_ref outn_ref rectifier
cloadpref outp_ref 0 2p
cloadnref outn_ref 0 2p

* edges at 0, 90, 180 and 270 degrees of the carrier
bdrive1 drive1 sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil1 drive1 in1 coil
ven1 ens1 0 pwl(0 0 20.0u 0 20.001u {vdd})
ren1 ens1 en_1 1k
xdut1 vdd 0 sg in1 en_1 trim3 trim2 trim1 trim0 outp_1 outn_1 rectifier
cloadp1 outp_1 0 2p
cloadn1 outn_1 0 2p

bdrive2 drive2 sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil2 drive2 in2 coil
ven2 ens2 0 pwl(0 0 22.5u 0 22.501u {vdd})
ren2 ens2 en_2 1k
xdut2 vdd 0 sg in2 en_2 trim3 trim2 trim1 trim0 outp_2 outn_2 rectifier
cloadp2 outp_2 0 2p
cloadn2 outn_2 0 2p

bdrive3 drive3 sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil3 drive3 in3 coil
ven3 ens3 0 pwl(0 0 25.0u 0 25.001u {vdd})
ren3 ens3 en_3 1k
xdut3 vdd 0 sg in3 en_3 trim3 trim2 trim1 trim0 outp_3 outn_3 rectifier
cloadp3 outp_3 0 2p
cloadn3 outn_3 0 2p

bdrive4 drive4 sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil4 drive4 in4 coil
ven4 ens4 0 pwl(0 0 27.5u 0 27.501u {vdd})
ren4 ens4 en_4 1k
xdut4 vdd 0 sg in4 en_4 trim3 trim2 trim1 trim0 outp_4 outn_4 rectifier
cloadp4 outp_4 0 2p
cloadn4 outn_4 0 2p

.control
save v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1) v(en_2) v(outp_2) v(outn_2) v(en_3) v(outp_3) v(outn_3) v(en_4) v(outp_4) v(outn_4)
tran 5n 55u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1) v(en_2) v(outp_2) v(outn_2) v(en_3) v(outp_3) v(outn_3) v(en_4) v(outp_4) v(outn_4)
.endc
.end
