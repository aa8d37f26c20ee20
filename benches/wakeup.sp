wake-up from the enable edge at four carrier phases, one run each
.include ip/trim_code.spice
.include ip/rectifier.spice
.include benches/coil.spice

* two macros share sg, so its source is 10 ohm over two
vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 5

* trim pins through 1 kohm
vtrim3 trim3s 0 {vdd*floor(trim_code/8)}
vtrim2 trim2s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
* enable edge of the dut; the carrier crosses zero rising at 20 us
.param edge = 20u

* reference, enabled from its operating point, fed through its own coil
bdriveref driveref sg v = 0.1*sin(2*3.14159265*100k*time)
xcoilref driveref inref coil
venref ensref 0 {vdd}
renref ensref enref 1k
xref vdd 0 sg inref enref trim3 trim2 trim1 trim0 outp_ref outn_ref rectifier
cloadpref outp_ref 0 2p
cloadnref outn_ref 0 2p

* dut, off until its 1 ns enable edge
bdrive drive sg v = 0.1*sin(2*3.14159265*100k*time)
xcoil drive in coil
ven ens 0 pwl(0 0 {edge} 0 {edge+1n} {vdd})
ren ens en_1 1k
xdut vdd 0 sg in en_1 trim3 trim2 trim1 trim0 outp_1 outn_1 rectifier
cloadp outp_1 0 2p
cloadn outn_1 0 2p

.control
set wr_singlescale
set wr_vecnames
* rising zero crossing, positive peak, falling zero crossing, negative peak
foreach phase 0 90 180 270
  let edge_at = 20e-6 + 2.5e-6*$phase/90
  alterparam edge = $&edge_at
  reset
  save v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1)
  tran 5n 50u 0 10n
  wrdata wakeup_{$phase}.txt v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1)
end
.endc
.end
