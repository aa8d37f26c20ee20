incurrent-rectifier datasheet
=============================

Description
-----------

incurrent-rectifier is a full-wave precision rectifier hard macro in SKY130 for a duty-cycled
inductive proximity sensor. It takes a 100 kHz coil carrier of 10 to 150 mVpeak around the 0.9 V
signal ground and delivers outp = sg + abs(vin) and outn = sg - abs(vin), where vin is in - sg.

The macro is a current-conveyor universal rectifier. Two CCII+ conveyors turn the carrier into
currents through R1 and R2 (10 kOhm each, res_high_po). MOS diodes steer each polarity, and a
CCII+/- pair converts the steered currents back into voltages across R5 and R6. Every conveyor is a
two-stage Miller follower whose Z output copies its output devices. No amplifier drives a diode,
so the rectifier has no dead zone at small carriers, and nothing saturates at a zero crossing or
after wake-up. The gain is set by resistor ratios and trimmed by a 4-bit code.

::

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

===========  ===================================================================================
Block        Contents
===========  ===================================================================================
bias         beta multiplier with start-up and power-down, vref = sg - 0.08 V and vrefp = sg - 0.26 V at tt
input_pair   CCII1 and CCII2 with class-AB output stages, R1 and R2
steering     diodes D1 to D4, the vst driver at vref and the vstp driver at vrefp
output_pair  CCII3 (sinking) and CCII4 (sourcing), R5 and R6 with their tap trees
===========  ===================================================================================

The nfet diodes D2 and D3 return to vref, and the pfet diodes D1 and D4 to vrefp, about 0.19 V
lower at tt. The gap keeps the input conveyors' pfet Z copies above their knee at ss_cold, while an
off nfet diode and an off pfet diode in series across it pass under 1 nA at ff_hot.

The output pair is drawn in common centroid (218 um by 215 um). Its conveyors' output devices and
Z copies share one row with dummies, and R5 and R6 are interleaved unit by unit. Each 1 % trim step
is two parallel units of l = 2.26 um, one in each of two step rows. The other three
blocks are schematics.

.. figure:: output_pair.png
   :width: 60 %

   Layout of the output pair, drawn by layout/output_pair.py.

Pins
----

==============  =========  ===============================================================
Pin             Direction  Description
==============  =========  ===============================================================
vdd             supply     positive supply
vss             supply     ground
sg              input      signal ground, 0.9 V, carries the returns of R1 and R2
in              input      carrier, around sg
en              input      enable, active high
trim3 .. trim0  input      gain trim code, binary, trim3 is the most significant bit
outp            output     sg + abs(in - sg)
outn            output     sg - abs(in - sg)
==============  =========  ===============================================================

en and the trim pins are CMOS inputs that swing between vss and vdd. The trim code is static.

Operating conditions
--------------------

===============================  =====  ====  =====  ======
Parameter                        Min    Typ   Max    Unit
===============================  =====  ====  =====  ======
Supply voltage, vdd              1.62   1.8   1.98   V
Temperature                      -40    27    85     C
Signal ground, sg                       0.9          V
Source resistance of sg                       10     Ohm
Carrier amplitude at in          10           150    mVpeak
Carrier frequency                       100          kHz
Load capacitance, outp and outn               2      pF
===============================  =====  ====  =====  ======

The carrier comes from a coil of stated Q behind 1 kOhm. Every testbench models it as 100 uH with
3.14 Ohm (Q = 20 at 100 kHz) in series with 1 kOhm into in, returned to the sg pin. sg is driven
through 10 Ohm, each output carries 2 pF and no DC load, and en and the trim pins are driven through
1 kOhm with 1 ns edges. The carrier amplitude is the one measured at in.

Electrical characteristics
--------------------------

The figures below are held to their limits by signoff at three corners, whose conditions head
their tables. Gain error is the slope of an output's cycle mean between two carrier peaks measured
at in, against 2/pi, so that offsets cancel. Every row runs at the trim code kept in
ip/trim_code.spice, which the trim search chose at tt. Rows with samples are mismatch runs of 30
fixed-seed samples at tt, and "min to max" spans the worst sample either way. Stretch rows gate
nothing.

The view says what was simulated. "extracted output_pair" is the output pair extracted from its
layout (wire capacitance, parallel fingers merged) with the other three blocks as schematics.
signoff's log words those rows "on the schematic", because three blocks have no layout.
"extracted" is the drawn output pair alone, with its input split into halves by ideal sources.
"model" is the Verilog-A model. Figures are in the unit of their limit.

The shortest bench of each block and the 500 kHz gain bench were also run outside CI at the
crossings of the specification's ranges (make crossings, on commit a48fd50), and every row was met
there except gain_500k_ends, which fails at fast transistors with high resistors and capacitors,
85 C and 1.62 V, where outp reads -5.09 %.

.. begin characteristics

Written by doc/datasheet_table.py from the spec/values.csv of each configuration in the CI run of
commit e886ea7. Configuration names the file signoff/NAME.toml, and Bench the bench that printed the
figure.

Rows
~~~~

===============================  =========================================================================================================================================================================
Row                              Measures
===============================  =========================================================================================================================================================================
gain_100k                        Gain error at 100 kHz, 50 to 100 mVpeak, after trim
gain_100k_trimmed_mismatch       Gain error at 100 kHz, 50 to 100 mVpeak, each mismatch sample trimmed at typical
gain_500k                        Gain error at 500 kHz, 75 to 150 mVpeak, after trim
mean_10mv                        Output cycle mean at 10 mVpeak, 100 kHz, after trim, nothing subtracted (ideal 20/pi mV)
offset_mismatch                  Output at Vin = 0, untrimmed code, mismatch sigma at typical
wakeup                           Wake-up with a 100 mVpeak carrier, enable edge until the output stays within 1 mV of its settled waveform
startup                          Bias current after a 100 us supply ramp over that of an instance started at its operating point
supply_current                   Supply current at 1.8 V and 27 C with a 150 mVpeak carrier
powerdown_current                Power-down current at the fast corner, 85 C and 1.98 V
fullwave_tt                      Full-wave rectification at typical: half-cycle means of the output agree, 100 mVpeak, 100 kHz
fullwave                         Full-wave rectification at every corner: half-cycle means of the output agree, 100 mVpeak, 100 kHz
stability_input                  Phase margin of the input conveyors' loop, worst of idle and peak current
stability_output                 Phase margin of the output conveyors' loops, worst of idle and peak current
model_agreement                  Verilog-A model against the transistors, gain error at 100 kHz
gain_1m                          Gain error at 1 MHz, 75 to 150 mVpeak, after trim
wakeup_fast                      Wake-up within 1 us
gain_500k_ends                   Gain error of outp at 500 kHz, 75 to 150 mVpeak, after trim, at both ends of the supply and temperature ranges
gain_500k_outn_ends              Gain error of outn at 500 kHz, as gain_500k_ends
gain_100k_outn                   Gain error of outn at 100 kHz, 50 to 100 mVpeak, after trim
gain_100k_outn_trimmed_mismatch  Gain error of outn at 100 kHz, 50 to 100 mVpeak, each mismatch sample trimmed at typical on outp
stability_vst                    Phase margin of the vst driver's loop, worst of idle and 15 uA either way
headroom_z_input_n               Input conveyors' nfet Z copies: least V_DS over a 150 mVpeak cycle above the V_DS at which a 15 uA copy falls 1 % under its saturation line
headroom_z_input_p               Input conveyors' pfet Z copies, as headroom_z_input_n
headroom_z_output_n              Output conveyors' nfet Z copies, as headroom_z_input_n
headroom_z_output_p              Output conveyors' pfet Z copies, as headroom_z_input_n
headroom_tails                   Least drain voltage of every conveyor's tail source over the cycle, above 0.15 V
headroom_input_drains            Input pairs' least V_DS over the cycle above their saturation voltage
headroom_vst                     vst within 30 mV of vref and vstp within 30 mV of vrefp over the cycle: 30 mV less the largest difference
headroom_stack                   Translinear stacks of the input conveyors: least V_DS of each stack's current source over the cycle above its saturation voltage
headroom_junction                Source-well junction current of D1 at the 150 mVpeak carrier's peak; 15 nA is 0.1 % of the 15 uA peak, were it all lost to the substrate
headroom_junction_hot            headroom_junction at 85 C on the slow and typical corners, where the drop and the junction's saturation current are both large
headroom_shunt                   Net idle current of the Z copies into a diode node; 10 nA through R5 is the 0.1 mV of the budget
headroom_trim_path               Resistance of the selected trim path from 0.73 to 1.07 V
stability_input_port             Phase margin of the loop that the coil source (100 uH, 3.14 Ohm and 1 kOhm) closes through the input, idle and 15 uA either way
stability_output_drawn           Phase margin of the drawn output conveyors and turning conveyors, each loop opened at the gate of its inverting input in the extracted netlist, idle and 15 uA either way
trim_steps                       Every trim code on both outputs at +/-100 mV static input, against R (0.92 + 0.01 k) scaled at code 8
model_500k                       Verilog-A model against the transistors, gain error at 500 kHz, 75 to 150 mVpeak
model_wakeup                     Verilog-A model against the transistors, wake-up after an enable edge at a rising zero crossing of a 100 mVpeak carrier
long_gain                        Verilog-A model over 20 duty cycles of 10 to 150 mVpeak: gain error between any two windows of 50 mVpeak and more
long_mean_10mv                   Verilog-A model over 20 duty cycles: cycle mean of the 10 mVpeak windows, worst of both outputs (ideal 20/pi mV)
output_pair_gain                 Gain error of the output pair alone at 100 kHz, 50 to 100 mVpeak across a copy of R1, split into its halves by ideal sources
output_pair_halves               Half-cycle means of outp agree, output pair alone, 100 mVpeak across a copy of R1
===============================  =========================================================================================================================================================================

tt: tt transistors, 1.8 V, 27 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============================  =====================  ========================================================  =====================  ===========  =============
Row                              Limit                  Figure                                                    View                   Bench        Configuration
===============================  =====================  ========================================================  =====================  ===========  =============
gain_100k                        +/-2 %                 -0.099                                                    extracted output_pair  gain100      rectifier
gain_100k_trimmed_mismatch       +/-2 %                 -0.4988 to 0.4917 (30 samples)                            extracted output_pair  trim100      rectifier
gain_500k                        +/-5 %                 -1.958                                                    extracted output_pair  gain500      rectifier
mean_10mv                        5.866 to 6.866 mV      6.104                                                     extracted output_pair  small        rectifier
offset_mismatch                  at most 4 mV           sigma 2.343 (sigma of 30 samples)                         extracted output_pair  offset       rectifier
wakeup                           at most 2 us           1.205                                                     extracted output_pair  wakeup       rectifier
startup                          0.95 to 1.05           1                                                         extracted output_pair  startup      rectifier
supply_current                   at most 500 uA         215                                                       extracted output_pair  supply       rectifier
fullwave_tt                      at most 2 %            0.1364                                                    extracted output_pair  gain100      rectifier
fullwave                         at most 2 %            0.1364                                                    extracted output_pair  gain100      rectifier
stability_input                  at least 45 deg        49.35                                                     extracted output_pair  stability    rectifier
stability_output                 at least 45 deg        72.48                                                     extracted output_pair  stability    rectifier
model_agreement                  at most 1 pp           0.0014                                                    model                  model        rectifier
gain_1m                          +/-5 %, stretch        -16.05                                                    extracted output_pair  gain1m       rectifier
wakeup_fast                      at most 1 us, stretch  1.205                                                     extracted output_pair  wakeup       rectifier
gain_500k_ends                   +/-5 %                 -3.078 (temp=85 vdd=1.62) to -0.9867 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_500k_outn_ends              +/-5 %                 -2.601 (temp=85 vdd=1.62) to -0.9239 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_100k_outn                   +/-2 %                 -0.0712                                                   extracted output_pair  gain100      rectifier
gain_100k_outn_trimmed_mismatch  +/-2 %                 -1.452 to 1.203 (30 samples)                              extracted output_pair  trim100      rectifier
stability_vst                    at least 45 deg        70.91                                                     extracted output_pair  stability    rectifier
headroom_z_input_n               at least 0 mV          61.21                                                     extracted output_pair  headroom     rectifier
headroom_z_input_p               at least 0 mV          325.1                                                     extracted output_pair  headroom     rectifier
headroom_z_output_n              at least 0 mV          76.78                                                     extracted output_pair  headroom     rectifier
headroom_z_output_p              at least 0 mV          141.6                                                     extracted output_pair  headroom     rectifier
headroom_tails                   at least 0 mV          63.33                                                     extracted output_pair  headroom     rectifier
headroom_input_drains            at least 0 mV          326                                                       extracted output_pair  headroom     rectifier
headroom_vst                     at least 0 mV          25.92                                                     extracted output_pair  headroom     rectifier
headroom_stack                   at least 0 mV          632.2                                                     extracted output_pair  headroom     rectifier
headroom_junction                at most 15 nA          0.0215                                                    extracted output_pair  headroom     rectifier
headroom_junction_hot            at most 15 nA          0.3715 (temp=85)                                          extracted output_pair  headroom     rectifier
headroom_shunt                   at most 10 nA          0.0515                                                    extracted output_pair  headroom     rectifier
headroom_trim_path               at most 10 kOhm        2.161                                                     extracted output_pair  headroom     rectifier
stability_input_port             at least 45 deg        58.32                                                     extracted output_pair  stability    rectifier
stability_output_drawn           at least 45 deg        72.09                                                     extracted output_pair  drawn        rectifier
trim_steps                       at most 0.25 %         0.0034                                                    extracted output_pair  trimsteps    rectifier
model_500k                       at most 1.5 pp         0.1495                                                    model                  model        rectifier
model_wakeup                     at most 0.3 us         0.1291                                                    model                  model        rectifier
long_gain                        +/-2 %                 -0.1038                                                   model                  model        rectifier
long_mean_10mv                   5.866 to 6.866 mV      6.106                                                     model                  model        rectifier
output_pair_gain                 +/-2 %                 -0.2238                                                   extracted              output_pair  output_pair
output_pair_halves               at most 2 %            0.0567                                                    extracted              output_pair  output_pair
===============================  =====================  ========================================================  =====================  ===========  =============

ss_cold: ss transistors, 1.62 V, -40 C, high resistors and high capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================  =====================  ========================================================  =====================  ===========  =============
Row                     Limit                  Figure                                                    View                   Bench        Configuration
======================  =====================  ========================================================  =====================  ===========  =============
gain_100k               +/-2 %                 -0.2577                                                   extracted output_pair  gain100      rectifier
gain_500k               +/-5 %                 -1.819                                                    extracted output_pair  gain500      rectifier
mean_10mv               5.866 to 6.866 mV      5.963                                                     extracted output_pair  small        rectifier
wakeup                  at most 2 us           1.765                                                     extracted output_pair  wakeup       rectifier
startup                 0.95 to 1.05           1                                                         extracted output_pair  startup      rectifier
fullwave                at most 2 %            0.7013                                                    extracted output_pair  gain100      rectifier
stability_input         at least 45 deg        50.65                                                     extracted output_pair  stability    rectifier
stability_output        at least 45 deg        72.84                                                     extracted output_pair  stability    rectifier
model_agreement         at most 1 pp           0.01                                                      model                  model        rectifier
gain_1m                 +/-5 %, stretch        -16.72                                                    extracted output_pair  gain1m       rectifier
wakeup_fast             at most 1 us, stretch  1.765                                                     extracted output_pair  wakeup       rectifier
gain_500k_ends          +/-5 %                 -2.888 (temp=85 vdd=1.62) to -0.7454 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_500k_outn_ends     +/-5 %                 -2.476 (temp=85 vdd=1.62) to -0.6753 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_100k_outn          +/-2 %                 -0.1847                                                   extracted output_pair  gain100      rectifier
stability_vst           at least 45 deg        74.43                                                     extracted output_pair  stability    rectifier
headroom_z_input_n      at least 0 mV          32.65                                                     extracted output_pair  headroom     rectifier
headroom_z_input_p      at least 0 mV          25.93                                                     extracted output_pair  headroom     rectifier
headroom_z_output_n     at least 0 mV          57.2                                                      extracted output_pair  headroom     rectifier
headroom_z_output_p     at least 0 mV          45.12                                                     extracted output_pair  headroom     rectifier
headroom_tails          at least 0 mV          25.69                                                     extracted output_pair  headroom     rectifier
headroom_input_drains   at least 0 mV          67.22                                                     extracted output_pair  headroom     rectifier
headroom_vst            at least 0 mV          25.7                                                      extracted output_pair  headroom     rectifier
headroom_stack          at least 0 mV          68.27                                                     extracted output_pair  headroom     rectifier
headroom_junction       at most 15 nA          0.0023                                                    extracted output_pair  headroom     rectifier
headroom_junction_hot   at most 15 nA          1.079 (temp=85)                                           extracted output_pair  headroom     rectifier
headroom_shunt          at most 10 nA          0.0009                                                    extracted output_pair  headroom     rectifier
headroom_trim_path      at most 10 kOhm        7.422                                                     extracted output_pair  headroom     rectifier
stability_input_port    at least 45 deg        63.24                                                     extracted output_pair  stability    rectifier
stability_output_drawn  at least 45 deg        61.34                                                     extracted output_pair  drawn        rectifier
trim_steps              at most 0.25 %         0.0371                                                    extracted output_pair  trimsteps    rectifier
model_500k              at most 1.5 pp         0.0969                                                    model                  model        rectifier
model_wakeup            at most 0.3 us         0.1834                                                    model                  model        rectifier
long_gain               +/-2 %                 -0.2708                                                   model                  model        rectifier
long_mean_10mv          5.866 to 6.866 mV      5.972                                                     model                  model        rectifier
output_pair_gain        +/-2 %                 -0.2309                                                   extracted              output_pair  output_pair
output_pair_halves      at most 2 %            0.0964                                                    extracted              output_pair  output_pair
======================  =====================  ========================================================  =====================  ===========  =============

ff_hot: ff transistors, 1.98 V, 85 C, low resistors and low capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================  =====================  =======================================================  =====================  ===========  =============
Row                     Limit                  Figure                                                   View                   Bench        Configuration
======================  =====================  =======================================================  =====================  ===========  =============
gain_100k               +/-2 %                 -0.2166                                                  extracted output_pair  gain100      rectifier
gain_500k               +/-5 %                 -2.212                                                   extracted output_pair  gain500      rectifier
mean_10mv               5.866 to 6.866 mV      6.143                                                    extracted output_pair  small        rectifier
wakeup                  at most 2 us           0.9711                                                   extracted output_pair  wakeup       rectifier
startup                 0.95 to 1.05           1                                                        extracted output_pair  startup      rectifier
powerdown_current       at most 500 nA         57.03                                                    extracted output_pair  powerdown    rectifier
fullwave                at most 2 %            0.4937                                                   extracted output_pair  gain100      rectifier
stability_input         at least 45 deg        49.2                                                     extracted output_pair  stability    rectifier
stability_output        at least 45 deg        60.32                                                    extracted output_pair  stability    rectifier
model_agreement         at most 1 pp           0.0033                                                   model                  model        rectifier
gain_1m                 +/-5 %, stretch        -15.77                                                   extracted output_pair  gain1m       rectifier
wakeup_fast             at most 1 us, stretch  0.9711                                                   extracted output_pair  wakeup       rectifier
gain_500k_ends          +/-5 %                 -3.416 (temp=85 vdd=1.62) to -1.151 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_500k_outn_ends     +/-5 %                 -2.802 (temp=85 vdd=1.62) to -1.097 (temp=-40 vdd=1.98)  extracted output_pair  gain500      rectifier
gain_100k_outn          +/-2 %                 -0.2092                                                  extracted output_pair  gain100      rectifier
stability_vst           at least 45 deg        67.81                                                    extracted output_pair  stability    rectifier
headroom_z_input_n      at least 0 mV          81.82                                                    extracted output_pair  headroom     rectifier
headroom_z_input_p      at least 0 mV          575.2                                                    extracted output_pair  headroom     rectifier
headroom_z_output_n     at least 0 mV          100.3                                                    extracted output_pair  headroom     rectifier
headroom_z_output_p     at least 0 mV          253.5                                                    extracted output_pair  headroom     rectifier
headroom_tails          at least 0 mV          92.58                                                    extracted output_pair  headroom     rectifier
headroom_input_drains   at least 0 mV          570.6                                                    extracted output_pair  headroom     rectifier
headroom_vst            at least 0 mV          25.86                                                    extracted output_pair  headroom     rectifier
headroom_stack          at least 0 mV          949.7                                                    extracted output_pair  headroom     rectifier
headroom_junction       at most 15 nA          0.2341                                                   extracted output_pair  headroom     rectifier
headroom_shunt          at most 10 nA          1.118                                                    extracted output_pair  headroom     rectifier
headroom_trim_path      at most 10 kOhm        0.7793                                                   extracted output_pair  headroom     rectifier
stability_input_port    at least 45 deg        52.33                                                    extracted output_pair  stability    rectifier
stability_output_drawn  at least 45 deg        61.71                                                    extracted output_pair  drawn        rectifier
trim_steps              at most 0.25 %         0.0103                                                   extracted output_pair  trimsteps    rectifier
model_500k              at most 1.5 pp         0.0684                                                   model                  model        rectifier
model_wakeup            at most 0.3 us         0.118                                                    model                  model        rectifier
long_gain               +/-2 %                 -0.2281                                                  model                  model        rectifier
long_mean_10mv          5.866 to 6.866 mV      6.145                                                    model                  model        rectifier
output_pair_gain        +/-2 %                 -0.2204                                                  extracted              output_pair  output_pair
output_pair_halves      at most 2 %            0.0297                                                   extracted              output_pair  output_pair
======================  =====================  =======================================================  =====================  ===========  =============

.. end characteristics

Typical curves
--------------

.. figure:: gain_frequency.png

   Gain error of outp after trim against carrier frequency, 50 to 100 mVpeak at 100 kHz and 75 to
   150 mVpeak at 500 kHz and 1 MHz (rows gain_100k, gain_500k and gain_1m), drawn by doc/curves.py
   from the CI run of commit e886ea7.

The gain falls with frequency mostly because CCII4 cannot hold x4 at 500 kHz and above. At
150 mVpeak and 500 kHz x4 swings 0.26 V peak to peak at tt, and with x3 and x4 held by ideal
sources the input side loses only 1.5 % there (scratch decks at tt, not kept). gain_1m is a
stretch row, and in the run shown it is missed at every corner.

.. figure:: transfer.png

   Cycle mean of outp - sg against carrier amplitude at 100 kHz, at the three corners, from the
   long records of the Verilog-A model fitted at each corner (make long), drawn by doc/curves.py.

.. figure:: gain_amplitude.png

   Gain error of outp against carrier amplitude, the slope between neighbouring amplitudes
   against 2/pi, from the same long records of the model.

.. figure:: wakeup.png

   outp and outn of an instance enabled at a rising zero crossing of a 100 mVpeak carrier,
   against those of a reference instance started at its operating point, at tt. Drawn by
   doc/curves.py from the record wakeup_0.txt of the CI run of commit e886ea7.

Trim procedure
--------------

R5 and R6 are strings of res_high_po with 16 taps. Code k sets both strings to R (0.92 + 0.01 k)
with R = 10 kOhm, so code 8 is nominal and the codes span -8 % to +7 % of gain in 1 % steps. One
code is chosen at 27 C and 1.8 V and kept at every supply and temperature:

1. Hold the macro at 27 C with vdd at 1.8 V and sg at 0.9 V, enabled, with code 8 (trim3 high,
   trim2 to trim0 low).
2. Apply a 100 kHz carrier of 50 mVpeak, then of 100 mVpeak. At each amplitude, measure the
   carrier amplitude at in and the cycle mean of outp - sg over whole settled periods.
3. Take the gain error e as the slope of the cycle mean between the two amplitudes, divided by
   2/pi, less 1.
4. Set the code nearest to (1 / (1 + e) - 0.92) / 0.01, rounding a half upward and limiting the
   result to 0 to 15.
5. Keep that code at every corner of operation.

For example, e = +1.3 % gives (1 / 1.013 - 0.92) / 0.01 = 6.72, so code 7, which leaves +0.29 %.
The code is chosen on outp alone, and outn follows through its own string with the same code.
Offset is not trimmed.

`make trim` runs this search (python3 -m measure.trim100) on the nominal netlist at tt, with the
output pair extracted, and writes the code into ip/trim_code.spice, which every testbench
includes. The rows gain_100k_trimmed_mismatch and gain_100k_outn_trimmed_mismatch trim each
mismatch sample by its own search, and trim_steps checks every code on both outputs against
R (0.92 + 0.01 k).

Power-down and wake-up
----------------------

With en low, the power-down switches pull every bias line to its rail and the start-up circuit is
disabled, which cuts every static path from vdd and from sg. The outputs then rest at sg through
R5 and R6. The carrier may stay on during power-down, and the power-down current is measured with
it on.

At the rising edge of en the bias starts and the outputs settle onto the rectified carrier. The
wake-up time runs from the edge until both outputs stay within 1 mV of those of a reference
instance that was started at its operating point. It is measured with the edge at four phases of
a 100 mVpeak carrier (rising zero crossing, positive peak, falling zero crossing and negative
peak), and the worst phase is given. A time is given only if at least 20 us of record follow it
and both outputs' cycle means over the last 20 us are within 5 % of 2/pi times the carrier
amplitude, so a macro that never wakes gives no figure. The start-up row is the bias current 20 us
after a 100 us supply ramp over that of an instance started at its operating point.

.. begin rows wakeup wakeup_fast startup supply_current powerdown_current

From the CI run of commit e886ea7, written by doc/datasheet_table.py.

=================  =====================  =====  =======  ======  =====================
Row                Limit                  tt     ss_cold  ff_hot  View
=================  =====================  =====  =======  ======  =====================
wakeup             at most 2 us           1.205  1.765    0.9711  extracted output_pair
wakeup_fast        at most 1 us, stretch  1.205  1.765    0.9711  extracted output_pair
startup            0.95 to 1.05           1      1        1       extracted output_pair
supply_current     at most 500 uA         215                     extracted output_pair
powerdown_current  at most 500 nA                         57.03   extracted output_pair
=================  =====================  =====  =======  ======  =====================

.. end rows

Application notes
-----------------

Signal ground
~~~~~~~~~~~~~

sg carries the returns of R1 and R2, up to 30 uA peak at the carrier frequency, while the returns
of R5 and R6 cancel. It must be driven from under 10 Ohm. At 10 Ohm the carrier moves sg by up to
0.3 mV, and every testbench includes that source resistance. The wake-up testbench, which has two
macros on one sg, drives it through 5 Ohm.

Coil source
~~~~~~~~~~~

The followers bootstrap their input gates, so the input impedance has a negative real part. The
input therefore has a 10 kOhm gate stopper and a 1 pF shunt to sg, which keep the loop that the
coil closes through in stable (row stability_input_port). That row covers the stated coil of
100 uH with Q = 20 at 100 kHz behind 1 kOhm. A coil of another inductance or Q, or a source
without the 1 kOhm, is not covered by any row and must be checked on its own.

Load
~~~~

Each output is the selected tap of its string, so its output resistance is about R (0.92 + 0.01 k)
plus the selected trim path (row headroom_trim_path). A resistive load to sg forms a divider with
that resistance and lowers the gain by about their ratio. A larger capacitive load slows the
output and lowers the gain at 500 kHz and above. Only 2 pF and no DC load are characterized.

Behavioural model
-----------------

model/rectifier.va is a Verilog-A model of the macro with the same pins, for simulations that
are too long for the transistors, such as records over many duty cycles. `make model` compiles it
with OpenVAF into build/model/rectifier.osdi. It is continuous in time and uses ddt only, so it
runs in ngspice like any compact model::

    .include fitted.spice
    n1 vdd vss sg in en trim3 trim2 trim1 trim0 outp outn fitted
    .control
    pre_osdi build/model/rectifier.osdi
    .endc

where fitted.spice holds the card `.model fitted rectifier ...` that the model bench wrote at the
corner of interest. The model follows these equations, with vin = v(in) - v(sg):

=======================================================================  ===================================================================
Equation                                                                 Describes
=======================================================================  ===================================================================
vf + tau_pole d(vf)/dt = vin                                             the conveyors' pole, ahead of the absolute value
k = 8 b3 + 4 b2 + 2 b1 + b0                                              the trim code, each bit a logistic of its pin about (vdd + vss) / 2
r(x, d) = max(abs(x) - d, 0)                                             the dead zone, with its corners rounded over v_round
a_f + tau_front d(a_f)/dt = b_en, a_o + tau_output d(a_o)/dt = b_en   t  he wake-up of the input side and of the output pair
outp - sg = a_o (offset_p + a_f gain_p (0.92 + 0.01 k) r(vf, dead_p))    outp, behind r_string (0.92 + 0.01 k)
sg - outn = a_o (offset_n + a_f gain_n (0.92 + 0.01 k) r(vf, dead_n))    outn, behind r_string (0.92 + 0.01 k)
i(vdd) = idd_off + a_f (idd_on - idd_off + idd_signal r)                 the supply current, r the mean of both outputs' r
i(in) = c_in d(vin)/dt                                                   the input shunt to sg
=======================================================================  ===================================================================

With en low both outputs rest at sg and the supply draws idd_off.

The parameters are fitted at each corner by the model bench (python3 -m measure.model, bench
model of signoff/rectifier.toml) from transistor runs of the blocks at that corner, never from a
table. The input side (bias, input pair and steering) is run with the output pair as its load,
and its currents into x3 and out of x4 are read through 0 V sources, at 100 kHz with no carrier
and at 10, 50 and 100 mVpeak, at 500 kHz at 75 and 150 mVpeak, and from an enable edge at a rising
zero crossing of a 100 mVpeak carrier against an instance enabled from its operating point. The
output pair alone is fed with static currents for its transresistances and offsets, and with the
rectified currents of a 100 mVpeak carrier from ideal sources for its wake-up. The gains are the
slopes of the currents' cycle means between 50 and 100 mVpeak through the output pair's
transresistances, the pole is the one that gives the gain ratio between 500 and 100 kHz, the dead
zone makes the model's mean at 10 mVpeak equal that of the blocks, and r_string is the output
pair's mean transresistance over 0.92 + 0.01 k. Each wake-up lag settles within 1 mV at the
instant measured on its block, and the model multiplies them, since blocks that wake together add
their errors. idd_on and idd_signal come from the supply current with no carrier and
its rise between 50 and 100 mVpeak, and idd_off from the woken instance before its edge. A
parameter outside its range in the model is an error, and the bench then prints no figure.

The bench then runs the model in the same decks as the transistors and prints the rows below.
The input side's currents are read in the same runs that give the transistors' figures, because
the output pair's x nodes shape them at 500 kHz. The agreement rows therefore hold the model's
equations and the output pair's static fit against the whole macro, and a slip in a block moves
the model and the transistors alike. The long-record rows judge the model against 2/pi instead, over
20 duty cycles of 50 us with the carrier stepped through 10, 50, 100 and 150 mVpeak.

.. begin rows model_agreement model_500k model_wakeup long_gain long_mean_10mv

From the CI run of commit e886ea7, written by doc/datasheet_table.py.

===============  =================  =======  =======  =======  =====
Row              Limit              tt       ss_cold  ff_hot   View
===============  =================  =======  =======  =======  =====
model_agreement  at most 1 pp       0.0014   0.01     0.0033   model
model_500k       at most 1.5 pp     0.1495   0.0969   0.0684   model
model_wakeup     at most 0.3 us     0.1291   0.1834   0.118    model
long_gain        +/-2 %             -0.1038  -0.2708  -0.2281  model
long_mean_10mv   5.866 to 6.866 mV  6.106    5.972    6.145    model
===============  =================  =======  =======  =======  =====

.. end rows

`make long` fits the model at each corner and runs it over 1000 duty cycles of 50 us on and 20 us
off, with the carrier switched by en and stepped from 10 to 150 mVpeak in 10 mV steps. Every
window's cycle mean of both outputs is kept in model/long_records.csv. The fitted parameters and
the long records' worst figures follow.

.. include:: model_fit.rst

The model has one pole for both outputs, one gain for both halves of each output, and no supply
or temperature terms, so it holds only the corner that it was fitted at, at the trim code and
carrier range of the specification. Its outputs do not clip, and they leave out the trim path's
resistance (row headroom_trim_path). The supply current has no term for sg, which carries the
returns of R1 and R2 on the transistors. The dead zone is fitted at 10 mVpeak and 100 kHz, so the
means at larger carriers and at 500 kHz are good to a few tenths of a millivolt, and the gain
between 10 and 50 mVpeak to about half a percentage point. The fitted offsets are the nominal
ones, and a mismatch sample can be modelled by setting offset_p and offset_n (row
offset_mismatch gives their sigma on the transistors). For about 0.5 us after the enable edge the
transistors' outputs swing the wrong way, outp by up to 91 mV in the model bench's ss_cold record
(read in the review of the model, Design review), while the model's outputs only rise toward
their levels. model_wakeup holds the last instant at which the outputs
differ by 1 mV, not that swing.

Open items
----------

Every binding row of the specification and every row of the project is met at every corner in the
run named above the tables. One case inside the operating conditions fails. At fast transistors
with high resistors and capacitors, 85 C and 1.62 V, the gain error of outp at 500 kHz is -5.09 %
against the specification's 5 % (make crossings on commit a48fd50), and the case stands as
crossing_gain_500k in signoff/pending. The two stretch rows, which gate nothing, are missed:
gain_1m (gain error at 1 MHz) and wakeup_fast (wake-up within 1 us), whose figures are in the
tables.
