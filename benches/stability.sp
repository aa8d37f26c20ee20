loop gain of the conveyors, opened at the inverting gate
.include ip/rectifier.spice
* the output conveyors and strings for the open loops, which a drawn output pair does not bring
.include ip/output_pair.spice
.param vin = 0
* the current that the same input carries through each output conveyor, 1 na at idle
.param iload = {abs(vin)/10k + 1n}

vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 10
* y from the source side of rsg: the x current through rsg would otherwise close a second
* loop into y and flip the sign of the measured return ratio at low frequency
vy y sgsrc dc {vin}

* klu, because the default sparse solver gave return ratios that jumped from point to point at
* ss_cold and ff_hot
.options klu
ven en 0 {vdd}
venb enb 0 0
vtrim3 trim3 0 {vdd}
vtrim0 trim0 0 0
xbias vdd 0 sg en vbn vbp vref vrefp bias

* input port driven by a test current, biased through a choke at the same levels
rsgport sgsrc sgport 10
vport portb sgsrc dc {vin}
lport portb port 1g
iport 0 port dc 0 ac 0
xport vdd 0 sgport port en trim3 trim0 trim0 trim0 outpp outnp rectifier
cloadpp outpp 0 2p
cloadnp outnp 0 2p

* every loop is opened at an inverting gate: 1 gohm from x holds the gate's dc, which draws no
* current, and 1 f from an off source injects there for that loop's ac run
* input conveyor open at fb, with its resistor and the real steering and output stages
xccii1 vdd 0 en enb vbn vbp sg y fb1 x1 z1 ccii_ab
rbreak1 x1 fb1 1g
cinject1 fb1 inject1 1
vinject1 inject1 0 dc 0 ac 0
xr1a x1 r1a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1b r1a r1b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1c r1b r1c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr1d r1c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xccii2 vdd 0 en enb vbn vbp sg y x2 x2 z2 ccii_ab
xr2a x2 r2a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2b r2a r2b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2c r2b r2c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr2d r2c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xsteer vdd 0 en vbn vbp vref vrefp z1 z2 x3 x4 steering
xoutput vdd 0 en vbn vbp vref vrefp sg x3 x4 trim3 trim0 trim0 trim0 outp outn output_pair
cloadp outp 0 2p
cloadn outn 0 2p

* vst and vstp drivers open at fb, fed the discarded current of a third conveyor through its diodes
xccii3 vdd 0 en enb vbn vbp sg y x5 x5 z5 ccii_ab
xr5a x5 r5a 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5b r5a r5b 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5c r5b r5c 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xr5d r5c sg 0 sky130_fd_pr__res_high_po_5p73 l=43.07
xd4 vstp vstp z5 vst sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xd2 vst vst z5 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdriver vdd 0 en enb vbn vbp vref fbst vst vst_driver
rbreakst vst fbst 1g
cinjectst fbst injectst 1
vinjectst injectst 0 dc 0 ac 0
xdriverp vdd 0 enb vbn vbp vrefp fbstp vstp vst_sink
rbreakstp vstp fbstp 1g
cinjectstp fbstp injectstp 1
vinjectstp injectstp 0 dc 0 ac 0

* wiring on the output conveyors' x, hold and drive nodes, the largest of each in the extracted output
* pair. drive leaves out the coupling between the miller plates, which only adds to the miller cap
.param cx = 75f chold = 111f cdrive = 54f

* output conveyors open at fb, each with the x load that it has in the macro
* ccii3 sinks the current that d1 brings from a diode node
xs3 vdd 0 en enb vbn vbp vrefp xs3 fbs3 ds3 zs3 cs3 ts3 conveyor_sink
rbreaks3 xs3 fbs3 1g
cinjects3 fbs3 injects3 1
vinjects3 injects3 0 dc 0 ac 0
* the gate of ccii3's z- copy, which loads its drive node in the macro
xgs3 vdd ds3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
is3 vdd ns3 dc {iload}
xd1 xs3 xs3 ns3 vst sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cns3 ns3 0 100f
cxs3 xs3 0 {cx}
cds3 ds3 0 {cdrive}
xrs3 zs3 sg s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 s3t6 s3t7 s3t8 s3t9 s3t10 s3t11 s3t12 s3t13 s3t14 0 tap_string
* ccii4 sources the current that d3 takes to a diode node
xs4 vdd 0 en enb vbn vbp vref xs4 fbs4 ds4 zs4 cs4 ts4 conveyor_source
rbreaks4 xs4 fbs4 1g
cinjects4 fbs4 injects4 1
vinjects4 injects4 0 dc 0 ac 0
* the gate of ccii4's z- copy
xgs4 0 ds4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
is4 ns4 0 dc {iload}
xd3 xs4 xs4 ns4 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
cns4 ns4 0 100f
cxs4 xs4 0 {cx}
cds4 ds4 0 {cdrive}
xrs4 zs4 sg s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 s4t6 s4t7 s4t8 s4t9 s4t10 s4t11 s4t12 s4t13 s4t14 0 tap_string
* turning conveyor of ccii3's z-, fed by its copy device and cancel stack
xt3 vdd 0 en enb vbn vbp vref xt3 fbt3 dt3 zt3 ct3 tt3 conveyor_source
rbreakt3 xt3 fbt3 1g
cinjectt3 fbt3 injectt3 1
vinjectt3 injectt3 0 dc 0 ac 0
it3 xt3 0 dc {iload}
xct3 xt3 0 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cxt3 xt3 0 {chold}
cdt3 dt3 0 {cdrive}
xrt3 zt3 sg t3t0 t3t1 t3t2 t3t3 t3t4 t3t5 t3t6 t3t7 t3t8 t3t9 t3t10 t3t11 t3t12 t3t13 t3t14 0 tap_string
* turning conveyor of ccii4's z-
xt4 vdd 0 en enb vbn vbp vref xt4 fbt4 dt4 zt4 ct4 tt4 conveyor_sink
rbreakt4 xt4 fbt4 1g
cinjectt4 fbt4 injectt4 1
vinjectt4 injectt4 0 dc 0 ac 0
it4 vdd xt4 dc {iload}
xct4 xt4 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
cxt4 xt4 0 {chold}
cdt4 dt4 0 {cdrive}
xrt4 zt4 sg t4t0 t4t1 t4t2 t4t3 t4t4 t4t5 t4t6 t4t7 t4t8 t4t9 t4t10 t4t11 t4t12 t4t13 t4t14 0 tap_string

.control
set wr_singlescale
set wr_vecnames
* one injection at a time, because the loops share sg, vref, vrefp and the bias lines. every source
* is off in the netlist and is turned on for its own ac run only
foreach level 0 0.15 -0.15
  alterparam vin = $level
  reset

  * input
  alter @vinject1[acmag] = 1
  ac dec 20 1 1g
  let t_input = -v(x1)/v(fb1)
  wrdata input_{$level}.txt t_input
  alter @vinject1[acmag] = 0

  * vst
  alter @vinjectst[acmag] = 1
  ac dec 20 1 1g
  let t_vst = -v(vst)/v(fbst)
  wrdata vst_{$level}.txt t_vst
  alter @vinjectst[acmag] = 0

  * vstp
  alter @vinjectstp[acmag] = 1
  ac dec 20 1 1g
  let t_vstp = -v(vstp)/v(fbstp)
  wrdata vstp_{$level}.txt t_vstp
  alter @vinjectstp[acmag] = 0

  * sink
  alter @vinjects3[acmag] = 1
  ac dec 20 1 1g
  let t_sink = -v(xs3)/v(fbs3)
  wrdata sink_{$level}.txt t_sink
  alter @vinjects3[acmag] = 0

  * source
  alter @vinjects4[acmag] = 1
  ac dec 20 1 1g
  let t_source = -v(xs4)/v(fbs4)
  wrdata source_{$level}.txt t_source
  alter @vinjects4[acmag] = 0

  * turn source
  alter @vinjectt3[acmag] = 1
  ac dec 20 1 1g
  let t_turn_source = -v(xt3)/v(fbt3)
  wrdata turn_source_{$level}.txt t_turn_source
  alter @vinjectt3[acmag] = 0

  * turn sink
  alter @vinjectt4[acmag] = 1
  ac dec 20 1 1g
  let t_turn_sink = -v(xt4)/v(fbt4)
  wrdata turn_sink_{$level}.txt t_turn_sink
  alter @vinjectt4[acmag] = 0

  * port
  alter @iport[acmag] = 1
  ac dec 20 1 1g
  let z_port = v(port)
  wrdata port_{$level}.txt z_port
  alter @iport[acmag] = 0

end
.endc
.end
