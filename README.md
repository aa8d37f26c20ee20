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

![Output pair layout](doc/output_pair.png)

The drawn output pair (218 um by 215 um) holds the sinking and the sourcing side with each
conveyor's output device and Z copies in one common-centroid row with dummies, their cascodes in
a row of the same order, R5 and R6 interleaved unit by unit with a dummy at each end, and the two
tap trees above the strings. Each 1 % trim step is two parallel units, one in each of two step
rows of the same interleave, because a single short unit is mostly head resistance and drifts
from the base units over the resistor corners. Its own configuration, signoff/output_pair.toml, checks it with
KLayout, Magic and netgen, matches the merged netlist against the schematic, and simulates the
extracted block alone at three corners.

The four blocks are hand-written SPICE subcircuits in ip/, joined by ip/rectifier.spice. The
output pair is also drawn, by layout/output_pair.py, and every row simulates its extraction:
Magic's netlist with wire capacitance, written by `signoff extract`, in which
layout/merge_fingers.py merges the parallel fingers of each device into one instance with m and
mult set to their count (the kit's models scale mismatch by mult). That netlist simulates about
three times as fast and gives the same operating point to seven digits at tt (Design failures,
"Slow sign-off on the extracted output pair").

| Block | File | Contents |
|---|---|---|
| bias | ip/bias.spice | beta-multiplier with start-up, power-down, vref = sg - 0.08 V and vrefp = sg - 0.26 V at tt |
| input_pair | ip/input_pair.spice | CCII1 and CCII2 with class-AB output stages, R1 and R2 |
| steering | ip/steering.spice | D1 to D4, the vst driver at vref and the vstp driver at vrefp |
| output_pair | ip/output_pair.spice, layout/output_pair.py | CCII3 (sinking) and CCII4 (sourcing), R5 and R6 with tap trees |

model/rectifier.va is a Verilog-A model of the macro with the same pins, compiled by OpenVAF. Its
pole sits on vin ahead of the absolute value, its gain follows the trim code as
R (0.92 + 0.01 k), each output has its own gain, dead zone and offset, and en has an off state and
a fitted wake-up. The model bench fits it at each corner from transistor runs of the blocks,
compares it with the transistors at 100 kHz, 500 kHz and over an enable edge, and runs it over 20
duty cycles, and `make long` runs it over 1000. doc/datasheet.rst is the reference manual of the
macro and its model.

The macro has no clocked logic. The trim is four static pins, so no synthesis flow or logic
testbench applies.

The steering diodes return to two levels. The nfet diodes' anodes (D2 at vst, D3 at x4) sit at
vref, and the pfet diodes' cathodes (D1 at x3, D4 at vstp) at vrefp, about 0.19 V lower at tt.
The top of the z swing then leaves the input conveyors' pfet Z copies above their knee at ss_cold,
while an off nfet diode and an off pfet diode in series across the gap pass under 1 nA at ff_hot.
The wells of D1 and D4 sit on vst, above their cathodes by the gap. A conducting D1 therefore keeps
only part of its drop across its source-well junction, and an off diode has its well reverse
biased, which cuts its leakage at 85 C.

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

The figures below come from the CI run of commit e886ea7, whose circuit and layout are those of
a48fd50 (`.ci/run` on a clean clone with an empty HOME and the shared limits beside it,
2026-12-26), and were taken from spec/values.csv of each configuration by doc/results_table.py,
which wrote the table. "extracted output_pair" means the output pair extracted from its layout
(wire capacitance only, fingers merged) with the other three blocks as schematics; signoff words
those rows "on the schematic" in its log, because three blocks have no layout. "model" rows are
printed by the model bench: the agreement rows compare the Verilog-A model with the macro in the
same decks, and long_gain and long_mean_10mv judge the model's 20-window record against 2/pi. The
two output_pair rows are the drawn block alone, from signoff/output_pair.toml. Every row runs at
trim code 8. Mismatch rows use 30 fixed-seed samples at tt; "min to max" is the worst sample either
way. gain_500k_ends and gain_500k_outn_ends run at 1.62 and 1.98 V and at -40 and 85 C on each
corner, and show their lowest and highest figure with its operating point. The project's own rows
follow the specification's rows, and figures are in each row's unit. doc/datasheet.rst gives the
same figures as one table a corner.

| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gain_100k | +/-2 % | extracted output_pair | -0.099 | -0.2577 | -0.2166 |
| gain_100k_trimmed_mismatch | +/-2 % | extracted output_pair | -0.4988 to 0.4917 (30 samples) |  |  |
| gain_500k | +/-5 % | extracted output_pair | -1.958 | -1.819 | -2.212 |
| mean_10mv | 5.866 to 6.866 mV | extracted output_pair | 6.104 | 5.963 | 6.143 |
| offset_mismatch | at most 4 mV | extracted output_pair | sigma 2.343 (sigma of 30 samples) |  |  |
| wakeup | at most 2 us | extracted output_pair | 1.205 | 1.765 | 0.9711 |
| startup | 0.95 to 1.05 | extracted output_pair | 1 | 1 | 1 |
| supply_current | at most 500 uA | extracted output_pair | 215 |  |  |
| powerdown_current | at most 500 nA | extracted output_pair |  |  | 57.03 |
| fullwave_tt | at most 2 % | extracted output_pair | 0.1364 |  |  |
| fullwave | at most 2 % | extracted output_pair | 0.1364 | 0.7013 | 0.4937 |
| stability_input | at least 45 deg | extracted output_pair | 49.35 | 50.65 | 49.2 |
| stability_output | at least 45 deg | extracted output_pair | 72.48 | 72.84 | 60.32 |
| model_agreement | at most 1 pp | model | 0.0014 | 0.01 | 0.0033 |
| gain_1m | +/-5 %, stretch | extracted output_pair | -16.05 | -16.72 | -15.77 |
| wakeup_fast | at most 1 us, stretch | extracted output_pair | 1.205 | 1.765 | 0.9711 |
| gain_500k_ends | +/-5 % | extracted output_pair | -3.078 (temp=85 vdd=1.62) to -0.9867 (temp=-40 vdd=1.98) | -2.888 (temp=85 vdd=1.62) to -0.7454 (temp=-40 vdd=1.98) | -3.416 (temp=85 vdd=1.62) to -1.151 (temp=-40 vdd=1.98) |
| gain_500k_outn_ends | +/-5 % | extracted output_pair | -2.601 (temp=85 vdd=1.62) to -0.9239 (temp=-40 vdd=1.98) | -2.476 (temp=85 vdd=1.62) to -0.6753 (temp=-40 vdd=1.98) | -2.802 (temp=85 vdd=1.62) to -1.097 (temp=-40 vdd=1.98) |
| gain_100k_outn | +/-2 % | extracted output_pair | -0.0712 | -0.1847 | -0.2092 |
| gain_100k_outn_trimmed_mismatch | +/-2 % | extracted output_pair | -1.452 to 1.203 (30 samples) |  |  |
| stability_vst | at least 45 deg | extracted output_pair | 70.91 | 74.43 | 67.81 |
| headroom_z_input_n | at least 0 mV | extracted output_pair | 61.21 | 32.65 | 81.82 |
| headroom_z_input_p | at least 0 mV | extracted output_pair | 325.1 | 25.93 | 575.2 |
| headroom_z_output_n | at least 0 mV | extracted output_pair | 76.78 | 57.2 | 100.3 |
| headroom_z_output_p | at least 0 mV | extracted output_pair | 141.6 | 45.12 | 253.5 |
| headroom_tails | at least 0 mV | extracted output_pair | 63.33 | 25.69 | 92.58 |
| headroom_input_drains | at least 0 mV | extracted output_pair | 326 | 67.22 | 570.6 |
| headroom_vst | at least 0 mV | extracted output_pair | 25.92 | 25.7 | 25.86 |
| headroom_stack | at least 0 mV | extracted output_pair | 632.2 | 68.27 | 949.7 |
| headroom_junction | at most 15 nA | extracted output_pair | 0.0215 | 0.0023 | 0.2341 |
| headroom_junction_hot | at most 15 nA | extracted output_pair | 0.3715 (temp=85) | 1.079 (temp=85) |  |
| headroom_shunt | at most 10 nA | extracted output_pair | 0.0515 | 0.0009 | 1.118 |
| headroom_trim_path | at most 10 kOhm | extracted output_pair | 2.161 | 7.422 | 0.7793 |
| stability_input_port | at least 45 deg | extracted output_pair | 58.32 | 63.24 | 52.33 |
| stability_output_drawn | at least 45 deg | extracted output_pair | 72.09 | 61.34 | 61.71 |
| trim_steps | at most 0.25 % | extracted output_pair | 0.0034 | 0.0371 | 0.0103 |
| model_500k | at most 1.5 pp | model | 0.1495 | 0.0969 | 0.0684 |
| model_wakeup | at most 0.3 us | model | 0.1291 | 0.1834 | 0.118 |
| long_gain | +/-2 % | model | -0.1038 | -0.2708 | -0.2281 |
| long_mean_10mv | 5.866 to 6.866 mV | model | 6.106 | 5.972 | 6.145 |
| output_pair_gain | +/-2 % | extracted | -0.2238 | -0.2309 | -0.2204 |
| output_pair_halves | at most 2 % | extracted | 0.0567 | 0.0964 | 0.0297 |

That run took 22 min 2 s in all on 8 cores. It ended in SIGNOFF PASS for signoff/output_pair.toml
(DRC, LVS, the extraction, its rows and its planted layout fault, caught by LVS; wall time 57 s)
and in SIGNOFF PASS for signoff/rectifier.toml (wall time 1205 s), with both planted circuit faults
caught: narrow_input_z_copy by fullwave_tt (13.6 % at tt), and short_r2_string, one unit of R2 left
out, by long_gain (16.3 to 16.5 % at the three corners), although the fitted model follows the slip
and its agreement rows cannot see it. Of the rectifier's run, the wakeup bench takes the longest, 7
min 28 s at tt alone (`signoff sim`).

`signoff run --release` was not run on this circuit, because crossing_gain_500k stands in
signoff/pending.

`make long` on commit a2a3708, whose circuit is that of a48fd50, fitted the model at each corner
and ran it over 1000 duty cycles of 50 us with the carrier switched by en and stepped from 10 to
150 mVpeak (model/long_records.csv, every window, made by the model). The worst gain error between
windows of 50 mVpeak and more was -0.30, -0.50 and -0.42 % at tt, ss_cold and ff_hot, and every 10
mVpeak window's mean lay at 6.10, 5.97 and 6.14 mV, against the specification's 2 % and 6.37 mV
within 0.5 mV.

The figures to note against the plan's budgets: gain_500k is -1.8 to -2.2 % against a budget of 3
%, and at the ends of the supply and temperature ranges it falls to -3.4 % at fast transistors, 85
C and 1.62 V (gain_500k_ends), where the sourcing Z copies into R5 have the least room (Design
failures, "Gain at 500 kHz at low supply"). The stretch row gain_1m is about -16 %. Wake-up takes
1.77 us at ss_cold against 2 us. The stability_output margins are open loops on schematic copies of
the output conveyors with the extracted wiring loads; stability_output_drawn opens the same four
loops inside the extracted netlist, at the gates of their inverting inputs, and reads at least 61.3
deg, at ss_cold.

D1's source-well junction current at the 15 uA peak is at most 1.08 nA (ss_cold at 85 C). In
silicon the n-well is the base of a vertical PNP that takes part of that current to the
substrate, and the simulation returns all of it to the well. Were all of it lost, the positive
half would lose under 0.01 % of its peak, so it costs no measurable gain error.

The shortest bench of each block and the 500 kHz gain bench were also run outside CI at the
crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, slow and hot, and
slow transistors against fast resistors and back) by `make crossings`, which writes
crossings/results.rst with the commit that it ran on (a48fd50). At the passives crossings the rows
with operating points also ran at both ends of the supply and temperature ranges. Every row was met
at every crossing except gain_500k_ends at fast transistors with high resistors and capacitors, 85
C and 1.62 V, where outp reads -5.09 % (outn -4.73 %), and that case stands in signoff/pending as
crossing_gain_500k. trim_steps, which read 0.330 % at slow transistors with low resistors before
each step became two parallel units (Design failures, "Trim steps drifting over the resistor
corners"), reads 0.116 % there.

## Use

`make model` compiles the Verilog-A model into build/model/rectifier.osdi, and `make long` fits it
at each corner through the model bench and runs it over 1000 duty cycles, into
model/long_records.csv and doc/model_fit.rst. `make` runs the typical-corner demonstration on the schematic, a 100 kHz carrier stepped from 10
to 150 mVpeak, and draws doc/demo.png. `make layout` draws the output pair into
build/layout/output_pair.gds, `make extracted` writes its merged extraction into
build/merged/output_pair.spice, and `make doc/output_pair.png` draws its picture. `make trim`
runs the trim search, and `make crossings` the crossings runs. `make test` runs what CI runs: the
unit tests of the measurements in measure/, the layout and its extraction, then `signoff run` on
each configuration in signoff/ with its wall time, and then prints the pending list.

![Demonstration at tt](doc/demo.png)

The project needs ngspice, OpenVAF, Magic, netgen and KLayout with its Python module, the SKY130 PDK under
$PDK_ROOT, Python 3 with the packages in requirements.txt, and signoff, the sign-off tool that
holds every figure to the specification. signoff's last line is its verdict, and only SIGNOFF
PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands
with its reason in signoff/pending.

doc/design_review.rst holds the design review of the plan, and doc/failures.rst the design
failures met on the way.
