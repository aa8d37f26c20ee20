* output conveyor pair with trimmed load strings

.subckt conveyor_sink vdd vss en enb vbn vbp vref x fb drive z lowz tail
* tail, 1 uA
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet pair, so that the nfet mirror rests drive at the gate voltage of xout
* l=0.5 for its lower threshold, since at l=1 the tail kept only 0.11 V at ss_cold
xin1 load fb tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 drive vref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the density of xout
xload1 load load vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 drive load vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quiescent source, about 2.4 uA, stacked for output resistance
xquiet1 quiet vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xquiet2 x vbp quiet vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cascode gate, one nfet diode above vss, which follows the nfet threshold and keeps 0.36 to
* 0.47 V across the copies over corners
xbiassource cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasdiode cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output and z copy, cascoded
* l=4 for matching, since outn and outp reach their strings through different copies
* the cascodes hold both drains at the same voltage, although z idles at sg and x below it
xout lowx drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutcascode x cascode lowx vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcopy lowz drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopycascode z cascode lowz vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* quiescent cancel, same stack
xcancel1 cancel vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcancel2 z vbp cancel vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* miller with nulling resistor
xmiller drive mid sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xnull mid x vss sky130_fd_pr__res_high_po_0p35 l=38

* power-down
xoff1 drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 load enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends conveyor_sink

.subckt conveyor_source vdd vss en enb vbn vbp vref x fb drive z highz tail
* tail, 2 uA, since the drive node slews on it after every crossing at 500 khz
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin1 load fb tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 drive vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the density of xout
xload1 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 drive load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* quiescent sink, cascoded on vref as the cancel stack at z is
* xquiet1's large gate steadies vbn, which the input port's loop needs
xquiet1 quiet vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xquiet2 x vref quiet vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate, one lvt diode below vdd, so that it follows vdd and the lvt threshold
* the narrow diode drops about 1 v at 85 c, so at 1.62 v it leaves the copy's cascode little room
* above the top of r5. l=4 raises the gate as far as the copies' knee at ss_cold allows
xbiassink cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasdiode cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output and z copy, cascoded as in conveyor_sink
* lvt because pfet_01v8 needs 1.3 V of gate drive at ss_cold, l=4 as in conveyor_sink. w=48 keeps
* the copy above its knee at the 22 uA peak at 500 khz, with its cascode, under the top of r5 at 1.62 v
xout highx drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xoutcascode x cascode highx vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcopy highz drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcopycascode z cascode highz vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* quiescent cancel, same stack
xcancel1 cancel vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcancel2 z vref cancel vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller with nulling resistor, scaled with the tail so that the loop keeps its crossover, and the
* shelf that the resistor leaves above the zero stays under unity at 15 ua
xmiller drive mid sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1
xnull mid x vss sky130_fd_pr__res_high_po_0p35 l=35

* power-down
xoff1 drive en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 load en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends conveyor_source

.subckt trim_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_inverter

* passes a when s is low, b when s is high
.subckt trim_mux2 vdd vss a b y s sb
xna a sb y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa a s y vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb b s y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb b sb y vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends trim_mux2

* r (0.92 + 0.01 k) from tap k to bottom, r = 4 units of l=43.07
.subckt tap_string top bottom t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vss
* base, 0.92 r in 4 units
xbase1 t0 b1 vss sky130_fd_pr__res_high_po_5p73 l=39.46
xbase2 b1 b2 vss sky130_fd_pr__res_high_po_5p73 l=39.46
xbase3 b2 b3 vss sky130_fd_pr__res_high_po_5p73 l=39.46
xbase4 b3 bottom vss sky130_fd_pr__res_high_po_5p73 l=39.46
* steps of 0.01 r, two parallel units of l=2.26 each
* a single step unit would be short and mostly head resistance, which drifts from the body of the
* base units over the resistor corners
xstep1a t1 t0 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep1b t1 t0 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep2a t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep2b t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep3a t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep3b t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep4a t4 t3 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep4b t4 t3 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep5a t5 t4 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep5b t5 t4 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep6a t6 t5 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep6b t6 t5 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep7a t7 t6 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep7b t7 t6 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep8a t8 t7 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep8b t8 t7 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep9a t9 t8 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep9b t9 t8 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep10a t10 t9 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep10b t10 t9 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep11a t11 t10 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep11b t11 t10 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep12a t12 t11 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep12b t12 t11 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep13a t13 t12 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep13b t13 t12 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep14a t14 t13 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep14b t14 t13 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep15a top t14 vss sky130_fd_pr__res_high_po_5p73 l=2.26
xstep15b top t14 vss sky130_fd_pr__res_high_po_5p73 l=2.26
.ends tap_string

.subckt tap_select vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 y
+ s3 s2 s1 s0 s3b s2b s1b s0b
xbit0a vdd vss t0 t1 a0 s0 s0b trim_mux2
xbit0b vdd vss t2 t3 a1 s0 s0b trim_mux2
xbit0c vdd vss t4 t5 a2 s0 s0b trim_mux2
xbit0d vdd vss t6 t7 a3 s0 s0b trim_mux2
xbit0e vdd vss t8 t9 a4 s0 s0b trim_mux2
xbit0f vdd vss t10 t11 a5 s0 s0b trim_mux2
xbit0g vdd vss t12 t13 a6 s0 s0b trim_mux2
xbit0h vdd vss t14 t15 a7 s0 s0b trim_mux2
xbit1a vdd vss a0 a1 b0 s1 s1b trim_mux2
xbit1b vdd vss a2 a3 b1 s1 s1b trim_mux2
xbit1c vdd vss a4 a5 b2 s1 s1b trim_mux2
xbit1d vdd vss a6 a7 b3 s1 s1b trim_mux2
xbit2a vdd vss b0 b1 c0 s2 s2b trim_mux2
xbit2b vdd vss b2 b3 c1 s2 s2b trim_mux2
xbit3 vdd vss c0 c1 y s3 s3b trim_mux2
.ends tap_select

.subckt output_pair vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn
* enable and trim inverters
xinven vdd vss en enb trim_inverter
xinv3 vdd vss trim3 trim3b trim_inverter
xinv2 vdd vss trim2 trim2b trim_inverter
xinv1 vdd vss trim1 trim1b trim_inverter
xinv0 vdd vss trim0 trim0b trim_inverter

* bias lines to their rails in power-down
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ccii3 sinks i3, z+ to the r6 string
* each conveyor's z copy drain and tail are named at this level, so that a bench reaches them by
* the same name in the schematic and in the flat extracted netlist
xccii3 vdd vss en enb vbn vbp vrefp x3 x3 drive3 top6 copy3 tail3 conveyor_sink
* z- of ccii3 is a copy into a sourcing conveyor, so that both halves reach the r5 string
* through identical sourcing copies. the cascodes give the copy its master's drain voltage although
* x3 sits at vrefp
* cascoded as in the conveyors
xcopy3 low3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode3 hold3 cascode3 low3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbiassource3 cascode3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasdiode3 cascode3 cascode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel3a cancel3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcancel3b hold3 vbp cancel3 vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xturn3 vdd vss en enb vbn vbp vref hold3 hold3 turn3 top5 copyturn3 tailturn3 conveyor_source

* ccii4 sources i4, z+ to the r5 string
xccii4 vdd vss en enb vbn vbp vref x4 x4 drive4 top5 copy4 tail4 conveyor_source
* z- of ccii4, mirrored the same way into a sinking conveyor
xcopy4 high4 drive4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascode4 hold4 cascode4 high4 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xbiassink4 cascode4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasdiode4 cascode4 cascode4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel4a cancel4 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcancel4b hold4 vref cancel4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xturn4 vdd vss en enb vbn vbp vref hold4 hold4 turn4 top6 copyturn4 tailturn4 conveyor_sink

* r5 and r6 with tap trees
xr5 top5 sg p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vss tap_string
xsel5 vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 top5 outp
+ trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b tap_select
xr6 top6 sg n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 vss tap_string
xsel6 vdd vss n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 top6 outn
+ trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b tap_select

.ends output_pair
