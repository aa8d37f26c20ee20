output pair alone, fed the half-wave currents that the steering diodes give it
.include ip/trim_code.spice
.include ip/bias.spice
.include benches/fixture.spice

* bias lines from the bias block
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 sg en vbn vbp vref vrefp bias

* the carrier across a copy of r1, whose current is split into its halves as d1 and d3 would
vamp amp 0 pwl(0 0.05 80u 0.05 {80u+10n} 0.1 165u 0.1)
bdrive in sg v = v(amp)*sin(2*3.14159265*100k*time+0.5)
xr1a in r1a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1b r1a r1b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1c r1b r1c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1d r1c r1e 0 sky130_fd_pr__res_high_po_5p73 l=43.07
vsense r1e sg 0
bx3 0 x3 i = max(i(vsense), 0)
bx4 x4 0 i = max(-i(vsense), 0)

xdut vdd 0 en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn output_pair
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(in) v(sg) v(outp) v(outn) v(amp)
tran 5n 165u 0 20n
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(in) v(sg) v(outp) v(outn) v(amp)
.endc
.end
