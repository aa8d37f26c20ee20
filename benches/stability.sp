loop gain of the conveyors, opened at the inverting gate
.include ip/rectifier.spice
.param vin = 0

vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 10
* y from the source side of rsg: the x current through rsg would otherwise close a second
* loop into y and flip the sign of the measured return ratio at low frequency
vy y sgsrc dc {vin}
ven en 0 {vdd}
venb enb 0 0
vtrim3 trim3 0 {vdd}
vtrim0 trim0 0 0
xbias vdd 0 sg en vbn vbp vref bias

* an idle macro beside the loops brings in every block
xmacro vdd 0 sg sg en trim3 trim0 trim0 trim0 outpm outnm rectifier

* input conveyor open at fb, with its resistor and the real steering and output stages
xccii1 vdd 0 en enb vbn vbp y fb1 x1 z1 ccii_ab
lbreak1 x1 fb1 1g
cinject1 fb1 inject1 1
vinject1 inject1 0 dc 0 ac 1
xr1a x1 r1a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1b r1a r1b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1c r1b r1c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1d r1c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xccii2 vdd 0 en enb vbn vbp y x2 x2 z2 ccii_ab
xr2a x2 r2a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2b r2a r2b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2c r2b r2c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2d r2c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xsteer vdd 0 en vbn vbp vref z1 z2 x3 x4 steering
xoutput vdd 0 en vbn vbp vref sg x3 x4 trim3 trim0 trim0 trim0 outp outn output_pair
cloadp outp 0 2p
cloadn outn 0 2p

* vst driver open at fb, fed the discarded current of a third conveyor through its diodes
xccii3 vdd 0 en enb vbn vbp y x5 x5 z5 ccii_ab
xr5a x5 r5a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5b r5a r5b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5c r5b r5c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5d r5c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xd4 vst vst z5 vst sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd2 vst vst z5 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdriver vdd 0 enb vbn vbp vref fbst vst vst_driver
lbreakst vst fbst 1g
cinjectst fbst injectst 1
vinjectst injectst 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach level 0 0.15 -0.15
  alterparam vin = $level
  reset
  ac dec 20 1 1g
  let t_input = -v(x1)/v(fb1)
  let t_vst = -v(vst)/v(fbst)
  wrdata input_{$level}.txt t_input
  wrdata vst_{$level}.txt t_vst
end
.endc
.end
