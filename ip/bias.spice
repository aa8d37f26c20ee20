* beta-multiplier bias with start-up, power-down and vref

.subckt bias vdd vss sg en vbn vbp vref vrefp
* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core, 5 uA per branch
* units of w=2 l=2 and w=4 l=2 at 1 uA each, as in the user mirrors
xm1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* m2, four units wide
xm2_1 vbl vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_2 vbl vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_3 vbl vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_4 vbl vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_5 vbl vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3_1 vbn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2 vbn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_3 vbn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_4 vbn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_5 vbn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_2 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_3 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_4 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_5 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration
xrs1 ns rs1 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrs5 rs4 vss vss sky130_fd_pr__res_high_po_1p41 l=10.4

* vbp line
* the user gates on vbp are kept off the loop, which would otherwise settle too slowly.
* m5 has l=4 for a smaller drain-voltage error over corners, and w=3.2 gives 1 uA per unit at tt.
xm5_1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm5_2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm5_3 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm5_4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm5_5 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm6_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* start follows vbl through mip while the loop is off and falls once mu sees vbn near its
* operating point. mip then has vbl - vbn on its gate, below threshold at every corner, so the
* start-up draws no current in operation.
xmip start vbn vbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ loop-off detect
xmu start vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense
xmxn x start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp x start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low trip point
xmyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsa vbl y sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pulls vbl down
xmsb sp en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmse vbp y sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slews the vbp line
xmsf sq en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsc vbn x sn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ injects into vbn
xmsd sn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* power-down
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdl vbl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref and vrefp, 0.08 V and 0.26 V under sg at tt, 2 uA through 15 and 36 more units
xmv_1 vrefp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv_2 vrefp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv1 sg rv1 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv3 rv2 rv3 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv4 rv3 rv4 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv5 rv4 rv5 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv6 rv5 rv6 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv7 rv6 rv7 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv8 rv7 rv8 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv9 rv8 rv9 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv10 rv9 rv10 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv11 rv10 rv11 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv12 rv11 rv12 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv13 rv12 rv13 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv14 rv13 rv14 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv15 rv14 vref vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv16 vref rv16 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv17 rv16 rv17 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv18 rv17 rv18 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv19 rv18 rv19 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv20 rv19 rv20 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv21 rv20 rv21 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv22 rv21 rv22 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv23 rv22 rv23 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv24 rv23 rv24 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv25 rv24 rv25 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv26 rv25 rv26 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv27 rv26 rv27 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv28 rv27 rv28 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv29 rv28 rv29 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv30 rv29 rv30 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv31 rv30 rv31 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv32 rv31 rv32 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv33 rv32 rv33 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv34 rv33 rv34 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv35 rv34 rv35 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv36 rv35 rv36 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv37 rv36 rv37 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv38 rv37 rv38 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv39 rv38 rv39 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv40 rv39 rv40 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv41 rv40 rv41 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv42 rv41 rv42 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv43 rv42 rv43 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv44 rv43 rv44 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv45 rv44 rv45 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv46 rv45 rv46 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv47 rv46 rv47 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv48 rv47 rv48 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv49 rv48 rv49 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv50 rv49 rv50 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrv51 rv50 vrefp vss sky130_fd_pr__res_high_po_1p41 l=10.4

* wire estimates
cwvbn vbn vss 20f
cwvbp vbp vss 20f
cwvbl vbl vss 5f
cwvref vref vss 10f
cwvrefp vrefp vss 10f
cwstart start vss 2f
.ends bias
