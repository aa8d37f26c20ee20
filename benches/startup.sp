bias start-up after a slow supply ramp
* instance a ramps its supply, instance b starts at its operating point
vdda vdda 0 pwl(0 0 100u {vdd})
vloada vloada 0 pwl(0 0 100u {vdd})
vddb vddb 0 {vdd}
vloadb vloadb 0 {vdd}
vsg sg 0 {vsg}
vprobe probe 0 0.9

xa vdda 0 sg vdda vbna vbpa vrefa vrefpa bias
xb vddb 0 sg vddb vbnb vbpb vrefb vrefpb bias

* user gate loads, 30 gates per line lumped into one device
xlna vloada vbna 0 0 sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xlpa 0 vbpa vloada vloada sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
xlra 0 vrefa 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlrpa vloada vrefpa vloada vloada sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlnb vloadb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xlpb 0 vbpb vloadb vloadb sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
xlrb 0 vrefb 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlrpb vloadb vrefpb vloadb vloadb sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference probes, five units like the core branch
vma probe pa 0
xpa1 pa vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 pa vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 pa vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 pa vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa5 pa vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmb probe pb 0
xpb1 pb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 pb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3 pb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb4 pb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb5 pb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* typical operating point of instance b
.ic v(vbnb)=0.64 v(vbpb)=0.69 v(xb.vbl)=0.69 v(xb.start)=0 v(vrefb)=0.82 v(vrefpb)=0.65

.control
save i(vma) i(vmb)
tran 10n 120u
* both figures come from one measure each, so a failed one cannot feed another
let ratio = i(vma)/i(vmb)
let iref = i(vmb)*1e6
meas tran iref_ratio find ratio at=120u
meas tran iref_ua find iref at=120u
.endc
.end
