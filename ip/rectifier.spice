* rectifier top level

.subckt rectifier vdd vss sg in en trim3 trim2 trim1 trim0 outp outn
xbias vdd vss sg en vbn vbp vref vrefp bias
xinput vdd vss en vbn vbp sg in z1 z2 input_pair
xsteer vdd vss en vbn vbp vref vrefp z1 z2 x3 x4 steering
xoutput vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn output_pair
.ends rectifier
