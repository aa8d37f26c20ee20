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
            +----------------+  z1  +-------------+  x3  +------------------+
  in ------>| input_pair     |----->| steering    |----->| output_pair      |----> outp
            | CCII+ 1, R1    |  z2  | D1 .. D4    |  x4  | CCII+/- 3 and 4  |----> outn
            | CCII+ 2, R2    |----->| vst driver  |----->| R5, R6 tap trees |<---- trim[3:0]
            +----------------+      +-------------+      +------------------+
                    ^                  ^    vref               ^
                    |   vbn vbp        |     |                 |
            +----------------+         |     |                 |
  en ------>| bias           |---------+-----+-----------------+
  sg ------>| vref = sg - 0.1|
            +----------------+
```

The four blocks are hand-written SPICE subcircuits in ip/, joined by ip/rectifier.spice.

| Block | File | Contents |
|---|---|---|
| bias | ip/bias.spice | beta-multiplier with start-up, power-down, vref = sg - 0.1 V |
| input_pair | ip/input_pair.spice | CCII1 and CCII2 with class-AB output stages, R1 and R2 |
| steering | ip/steering.spice | D1 to D4, vst driver |
| output_pair | ip/output_pair.spice | CCII3 (sinking) and CCII4 (sourcing), R5 and R6 with tap trees |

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
the nominal netlist and writes the code into ip/trim_code.spice, which every bench includes.
The current code is 9.

## Results

Every figure below is on the schematic (no extracted layout yet) and comes from one
`signoff sim signoff/rectifier.toml BENCH --corner CORNER` run of the design at its commit of
2026-12-25 titled "PFET steering diodes at W = 30 um for the half-cycle balance at ss_cold", with
trim code 9. Mismatch rows use the 30 fixed-seed samples at tt. The own rows of the project
follow the specification's rows.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_100k, gain error at 100 kHz (%) | +/-2 | +0.42 | -0.45 | +0.14 |
| gain_100k_trimmed_mismatch (%) | +/-2 | -0.48 to +0.42 | | |
| gain_500k (%) | +/-5 | -1.10 | -2.81 | -1.69 |
| mean_10mv, cycle mean at 10 mVpeak (mV) | 5.866 to 6.866 | 6.041 | 5.932 | 5.924 |
| offset_mismatch, sigma (mV) | 4 | 3.80 | | |
| wakeup (us) | 2 | 0.91 | 0.81 | 0.78 |
| startup, current ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| supply_current (uA) | 500 | 181 | | |
| powerdown_current (nA) | 500 | | | 86 |
| fullwave_tt and fullwave, half-cycle balance (%) | 2 | 0.10 | 1.48 | 0.84 |
| stability_input, phase margin (deg) | 45 | 48.9 | 46.4 | 50.7 |
| stability_output (deg) | 45 | 73.1 | 77.2 | 68.4 |
| model_agreement (pp) | 1 | not built | | |
| gain_1m, stretch (%) | +/-5 | -7.85 | -10.90 | -8.56 |
| wakeup_fast, stretch (us) | 1 | 0.91 | 0.81 | 0.78 |
| gain_100k_outn (%) | +/-2 | +0.50 | -0.31 | +0.19 |
| stability_vst (deg) | 45 | 57.6 | 51.0 | 59.1 |
| stability_input_port (deg) | 45 | 58.6 | 63.3 | 52.5 |
| trim_steps (%) | 0.25 | 0.013 | 0.084 | 0.025 |
| headroom_z_input_n (mV) | 0 | 35.6 | 15.1 | 49.4 |
| headroom_z_input_p (mV) | 0 | 183.9 | -85.5, missed | 452.1 |
| headroom_z_output_n (mV) | 0 | 133.2 | 89.3 | 178.8 |
| headroom_z_output_p (mV) | 0 | 199.7 | 81.6 | 333.1 |
| headroom_tails (mV) | 0 | 78.5 | 30.6 | 115.1 |
| headroom_input_drains (mV) | 0 | 879.7 | 555.3 | 1178.8 |
| headroom_vst (mV) | 0 | 20.4 | 24.8 | 16.4 |
| headroom_shunt (nA) | 10 | 0.27 | 0.001 | 8.36 |
| headroom_trim_path (kOhm) | 10 | 2.16 | 7.42 | 0.78 |

The CI run of the last commit (`.ci/run` on a clean clone with the shared limits beside it,
2026-12-25) printed the same figures, passed the lock comparison, and ended in SIGNOFF OPEN with
two rows open (headroom_z_input_p and model_agreement). Its signoff run took 581 s on 8 cores.

Across the trimmed mismatch samples the gain error of outn spans -2.03 % to +1.78 %, which no row
holds yet. Open items, with their figures and reasons, are in signoff/pending.

## Use

`make` runs the typical-corner demonstration, a 100 kHz carrier stepped from 10 to 150 mVpeak,
and draws doc/demo.png. `make test` runs what CI runs: the unit tests of the measurements in
measure/, then `signoff run signoff/rectifier.toml` on every bench at tt, ss_cold and ff_hot, and
then prints the pending list.

![Demonstration at tt](doc/demo.png)

The project needs ngspice, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages in
requirements.txt, and signoff, the sign-off tool that holds every figure to the specification.
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. Every row that is not met
yet, and every part that is not built yet, stands with its reason in signoff/pending.

doc/design_review.rst holds the design review of the plan, and doc/failures.rst the design
failures met on the way.
