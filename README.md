# incurrent-rectifier

incurrent-rectifier is a full-wave precision rectifier hard macro in SKY130 for a duty-cycled
inductive proximity sensor. It turns a 100 kHz coil carrier of 10 to 150 mVpeak, centred on the
0.9 V signal ground, into outp = sg + |vin| and outn = sg - |vin|. The circuit is a
current-conveyor universal rectifier. Two CCII+ conveyors turn the carrier into currents through
R1 and R2, MOS diodes steer each polarity, and a CCII+/- pair converts the steered currents back
into voltages across R5 and R6. No amplifier ever drives a diode, so there is no dead zone at small
carriers and nothing saturates at a zero crossing or after wake-up. The gain is set by resistor
ratios and trimmed by a 4-bit code.

```
            +----------------+  z1  +--------------+  x3  +------------------+
  in ------>| input_pair     |----->| steering     |----->| output_pair      |----> outp
            | CCII+ 1, R1    |  z2  | D1 .. D4     |  x4  | CCII+/- 3 and 4  |----> outn
            | CCII+ 2, R2    |----->| vst, vstp    |----->| R5, R6 tap trees |<---- trim[3:0]
            +----------------+      +--------------+      +------------------+
                    ^                  ^  vref vrefp           ^
                    |   vbn vbp        |     |                 |
            +----------------+         |     |                 |
  en ------>| bias           |---------+-----+-----------------+
  sg ------>| vref, vrefp    |
            +----------------+
```

The four blocks are hand-written SPICE subcircuits in ip/, joined by ip/rectifier.spice. The
output pair is also drawn, by layout/output_pair.py, and every row simulates its extraction.

| Block | File | Contents |
|---|---|---|
| bias | ip/bias.spice | beta-multiplier with start-up, power-down, vref = sg - 0.08 V and vrefp = sg - 0.26 V at tt |
| input_pair | ip/input_pair.spice | CCII1 and CCII2 with class-AB output stages, R1 and R2 |
| steering | ip/steering.spice | D1 to D4, the vst driver at vref and the vstp driver at vrefp |
| output_pair | ip/output_pair.spice, layout/output_pair.py | CCII3 (sinking) and CCII4 (sourcing), R5 and R6 with tap trees |

The steering diodes return to two levels. The nfet diodes' anodes (D2 at vst, D3 at x4) sit at
vref, and the pfet diodes' cathodes (D1 at x3, D4 at vstp) at vrefp, about 0.19 V lower at tt.
The top of the z swing then leaves the input conveyors' pfet Z copies above their knee at ss_cold,
while an off nfet diode and an off pfet diode in series across the gap pass under 1 nA at ff_hot.
The wells of D1 and D4 sit on vst, above their cathodes by the gap. A conducting D1 therefore keeps
only part of its drop across its source-well junction, and an off diode has its well reverse
biased, which cuts its leakage at 85 C.

![Output pair layout](doc/output_pair.png)

The drawn output pair (218 um by 207 um) holds the sinking and the sourcing side with each
conveyor's output device and Z copies in one common-centroid row with dummies, their cascodes in
a row of the same order, R5 and R6 interleaved unit by unit with a dummy at each end, and the two
tap trees above the strings. Its own configuration, signoff/output_pair.toml, checks it with
KLayout, Magic and netgen and simulates the extracted block alone at three corners.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| sg | input | 0.9 V signal ground, driven from under 10 Ohm; carries the returns of R1 and R2 |
| in | input | carrier, 10 to 150 mVpeak around sg |
| en | input | enable, high active; low cuts every static path from vdd and from sg |
| trim3 .. trim0 | input | gain trim code, binary, trim3 is the most significant bit |
| outp | output | sg + abs(in - sg), for loads of 2 pF |
| outn | output | sg - abs(in - sg), for loads of 2 pF |

## Trim

R5 and R6 are strings of res_high_po with 16 taps. Code k sets both strings to
R (0.92 + 0.01 k), so the trim covers -8 % to +7 % of gain in 1 % steps around code 8. The code
is chosen once, at tt, 27 C and 1.8 V, and kept at every corner. Measure the gain error e at
code 8 as the slope of the cycle mean of outp between 50 and 100 mVpeak at 100 kHz, against
2/pi, and take the code nearest to (1 / (1 + e) - 0.92) / 0.01. `make trim` runs this search on
the nominal netlist, with the output pair extracted, and writes the code into
ip/trim_code.spice, which every bench includes. The current code is 8.

## Results

The figures below come from the CI run of the commit titled "Every row simulates the extracted
output pair" (`.ci/run` on a clean clone with an empty HOME and the shared limits beside it,
2026-12-25), taken from spec/values.csv of each configuration. Every row of
signoff/rectifier.toml simulates the output pair extracted from its layout (wire capacitance
only) with the other three blocks as schematics, at trim code 8. The two output_pair rows are
the drawn block alone, from signoff/output_pair.toml, on its extraction. Mismatch rows use the 30
fixed-seed samples at tt. The project's own rows follow the specification's rows, and figures
are in each row's unit.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_100k | +/-2 % | -0.0166 | -0.144 | -0.149 |
| gain_100k_trimmed_mismatch | +/-2 % | -0.501 to 0.473 (30 samples at tt) |  |  |
| gain_500k | +/-5 % | -3.49 | -3.26 | -3.58 |
| mean_10mv | 5.866 to 6.866 mV | 6.11 | 5.97 | 6.14 |
| offset_mismatch | 4 mV | sigma 2.62 (30 samples at tt) |  |  |
| wakeup | 2 us | 1.14 | 1.7 | 0.927 |
| startup | 0.95 to 1.05 | 1 | 1 | 1 |
| supply_current | 500 uA | 193.4 |  |  |
| powerdown_current | 500 nA |  |  | 41.7 |
| fullwave_tt | 2 % | 0.0839 |  |  |
| fullwave | 2 % | 0.0839 | 0.742 | 0.469 |
| stability_input | 45 deg | 49.2 | 50.1 | 49.1 |
| stability_output | 45 deg | 68.8 | 73.9 | 58.2 |
| model_agreement | 1 pp | not built | | |
| gain_1m | +/-5 %, stretch | -25.5 | -25.8 | -25.0 |
| wakeup_fast | 1 us, stretch | 1.14 | 1.7 | 0.927 |
| gain_100k_outn | +/-2 % | 0.0121 | -0.0672 | -0.142 |
| gain_100k_outn_trimmed_mismatch | +/-2 % | -1.24 to 1.24 (30 samples at tt) |  |  |
| stability_vst | 45 deg | 60.2 | 52.2 | 62.7 |
| headroom_z_input_n | 0 mV | 58.4 | 30.1 | 76.0 |
| headroom_z_input_p | 0 mV | 327.0 | 26.7 | 577.9 |
| headroom_z_output_n | 0 mV | 76.8 | 57.2 | 100.4 |
| headroom_z_output_p | 0 mV | 132.6 | 33.7 | 241.1 |
| headroom_tails | 0 mV | 74.6 | 26.7 | 111.1 |
| headroom_input_drains | 0 mV | 326.0 | 67.2 | 570.6 |
| headroom_vst | 0 mV | 19.7 | 24.2 | 15.9 |
| headroom_stack | 0 mV | 632.2 | 68.2 | 949.7 |
| headroom_junction | 15 nA | 0.0251 | 0.0024 | 0.294 |
| headroom_junction_hot | 15 nA | 0.436 (temp=85) | 1.18 (temp=85) |  |
| headroom_shunt | 10 nA | 0.0446 | 0.0009 | 0.997 |
| headroom_trim_path | 10 kOhm | 2.16 | 7.42 | 0.779 |
| stability_input_port | 45 deg | 58.3 | 63.2 | 52.3 |
| trim_steps | 0.25 % | 0.0955 | 0.166 | 0.0682 |
| output_pair_gain | +/-2 % | -0.122 | -0.0951 | -0.132 |
| output_pair_halves | 2 % | 0.0522 | 0.0731 | 0.0316 |

That run ended in SIGNOFF PASS for signoff/output_pair.toml (DRC, LVS, extraction, its rows and its
planted layout fault, in 96 s) and in SIGNOFF FAIL for signoff/rectifier.toml after 2027 s, with
model_agreement open and its planted circuit fault not caught. That fault had narrowed a device
of the output pair's schematic, which the extracted layout no longer reads. It now narrows the
input conveyors' pfet Z copy, and the CI run of that change caught it on fullwave_tt, ending in
SIGNOFF OPEN with model_agreement open (signoff run of signoff/rectifier.toml 2031 s). The whole
CI took longer than the 30 minutes aimed at, mostly in the stability bench, whose two whole
macros are now extracted.

The figures to note against the plan's budgets: gain_500k is about -3.5 % against a budget of
3 %, and the stretch row gain_1m about -25 %. In signoff runs on the schematic before and after
the output conveyors' devices were lengthened, with their larger compensation, gain_500k at
ff_hot went from -2.1 % to -3.1 % and gain_1m from -9.5 % to -22.9 %. The later changes, the
extraction among them, took a further 0.5 % and 2.2 % at ff_hot. Wake-up takes 1.70 us at ss_cold against 2 us.
The stability_output margins are open loops on schematic copies of the output conveyors, since a
loop inside the flat extraction cannot be opened; the closed-loop figure on the extracted
conveyors is not built yet.

D1's source-well junction current at the 15 uA peak is at most 1.18 nA (ss_cold at 85 C). In
silicon the n-well is the base of a vertical PNP that takes part of that current to the
substrate, and the simulation returns all of it to the well. Were all of it lost, the positive
half would lose under 0.01 % of its peak, so it costs no measurable gain error.

The shortest bench of each block was also run outside CI at the crossings of the specification's
ranges (slow and cold, fast and hot at 1.62 V, slow and hot, and slow transistors against fast
resistors and back) by `make crossings`, which writes crossings/results.rst with the commit that
it ran on. Every row was met there except trim_steps at slow transistors with low resistors
(0.328 % against 0.25 %), which is listed in signoff/pending. Open items, with their figures and
reasons, are in signoff/pending.

## Use

`make` runs the typical-corner demonstration on the schematic, a 100 kHz carrier stepped from 10
to 150 mVpeak, and draws doc/demo.png. `make layout` draws the output pair into
build/layout/output_pair.gds, and `make doc/output_pair.png` draws its picture. `make trim` runs the
trim search, and `make crossings` the crossings runs. `make test` runs what CI runs: the unit tests
of the measurements in measure/, the layout, then `signoff run` on each configuration in signoff/
with its wall time, and then prints the pending list.

![Demonstration at tt](doc/demo.png)

The project needs ngspice, Magic, netgen and KLayout with its Python module, the SKY130 PDK under
$PDK_ROOT, Python 3 with the packages in requirements.txt, and signoff, the sign-off tool that holds every figure to the specification.
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. Every row that is not met
yet, and every part that is not built yet, stands with its reason in signoff/pending.

doc/design_review.rst holds the design review of the plan, and doc/failures.rst the design
failures met on the way.
