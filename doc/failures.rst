Design failures
===============

Each failure met while designing the macro is kept here with its cause and its fix. Figures are
from single runs at the corner named, on the schematic.

Output conveyor offset
----------------------

An early sinking output conveyor had an nfet input pair, so its mirror did not rest the output
device's gate at the voltage that the output device needs, and the output offset reached 12 mV at
tt. The conveyor now has a pfet pair over an nfet mirror of half the output device's density,
which rests drive at the output device's gate voltage.

Mirror offset from channel-length modulation
--------------------------------------------

The input conveyor's second mirror worked at a drain voltage unlike its diode's, which shifted x
against y. A cascode on the stack level vcp first held it at the diode's drain voltage. The
low-voltage cascodes described under the sourcing-half follower error replaced it.

Leaking PFET diodes
-------------------

D1 and D4 at L = 0.35 um leaked 0.5 uA while off at ff_hot, which a diode node's Z copies cannot
absorb. The diodes are now L = 1 um.

Input conveyor loop near oscillation
------------------------------------

With uncompensated mirrors the input conveyor's loop had 11 deg of phase margin at tt. A Miller
capacitor from x to b and smaller first-stage mirrors bring it to 47 deg.

vst driver phase
----------------

A class-AB vst driver had a return ratio whose phase fell to -59 deg before unity gain. It was
replaced by a class-A stage with a 30 uA pull-up and 0.8 pF of Miller capacitance.

Sourcing-half follower error
----------------------------

With simple first-stage mirrors the input conveyors' first-stage gain was about 70. Node a swings
0.3 V between idle and 15 uA, so the follower error reached 5 mV in the sourcing half alone and
the two halves of the output differed by 8.7 % at tt. Low-voltage cascodes on all four mirrors
bring the half-cycle balance to 0.8 %. Wider or longer output devices made it worse (9.5 %), and
longer mirrors alone reached 4.3 %.

Stability bench with the wrong sign
-----------------------------------

The loop bench first drove y from the sg node itself. The x current through the 10 Ohm sg source
then closed a second loop into y and flipped the sign of the measured return ratio at low
frequency. y is now referred to the source side of the sg resistor.

Input ringing with the coil
---------------------------

After an enable edge the input rang at 77 MHz with 0.44 V of amplitude and never stopped, while an
instance enabled from its operating point stayed quiet. The followers bootstrap their input gates,
so the input impedance has a negative real part, and the coil's 100 uH with the gate capacitance
formed a tank that the wake-up transient kicked into a limit cycle. A 10 kOhm gate stopper ended
the ringing but left 21 deg of margin at 9 MHz in the loop that the coil closes through the input,
so a 0.5 pF shunt to sg was added behind the resistor. The margin is now a row of its own
(stability_input_port), because the conveyor loop bench drives y from an ideal source and cannot
see it.

Slow wake-up bench
------------------

A deck with a reference and four woken instances sharing one 55 us record ran for over 20 minutes,
because the instances that were ringing forced small time steps on all of them. Each phase now
runs as its own transient with one reference and one woken instance, about 50 s each at tt.

Input conveyor unbalanced at ff_hot
-----------------------------------

At ff_hot node a idles only 0.25 V under vdd, because the wide lvt output devices need little gate
drive at 0.9 uA. The cascode of the mirror into a fell into triode and that mirror copied about
5 % low, while the mirror on the other side copied 1.4 % high, so x1 idled 3.5 mV above the input.
The 0.35 uA that this puts into D1 gave a half-cycle balance of 16 %. The cascode gate now comes
from a copy of the output device in series with a diode at a low current density, so vcasp follows
a over corners, and a device on vcp holds the other mirror's output at the idle level of a. The
balance at ff_hot is 1.7 %. Cascodes at L = 0.5 um gave 1.5 to 2.4 mV of offset at tt from their
unequal drain voltages and were made L = 1 um. Mirror devices of W = 48 um, L = 1 um pulled the
mirror poles down to 39.5 deg of input-loop margin at ff_hot. A pfet copy of the steering diode
in the output device's drain, meant to match the Z copy's drain voltage, starved the output device
at the positive peak at ss_cold and was removed.

Output copies at the wrong drain voltage
----------------------------------------

The output conveyors' Z copies and quiescent cancel stacks sit at sg while their masters sit at
vref, 0.1 V lower. Their finite output resistance left -71 nA at the top of the R5 string and
-46 nA at R6 with no input, which put outp 0.76 mV low and made the 10 mV cycle mean 5.08 mV at
tt. Master and copy are now cascoded alike and the upper devices of the stacks have their gates on
vref, which leaves about 3 nA. The pfet cascodes took their gate from vref at first, which left the
output device only 0.16 V at idle at ss_cold, and now take it from an lvt diode below vdd.

Crosstalk in the loop bench
---------------------------

All injections of the stability bench are active in one ac run. The input-port test shared sg
with the loops' 1 V injections, and its impedance, read as volts per nanoampere, took in their
coupling. It first showed 73 deg at tt for the input port, 42 deg once the port instance had a
10 Ohm resistor to the sg source of its own. The shunt at the input was raised from 0.5 pF to
1 pF, which gives 55 deg at tt.

Idle Z copy at the wrong drain voltage
--------------------------------------

The input conveyors' nfet Z copy sat on the pfet diode, 0.65 V above its master's drain, and sank
about 45 nA more than the master over the sourcing half at 10 mVpeak. The pfet copy, 0.55 V under
x at L = 4 um, sourced about 13 nA more over the sinking half. A cascode gated like the master's
replica diode now holds the nfet copy near its master's drain voltage, and the pfet output device
and its copy are L = 8 um. A cascode at the width of the replica diode moved the gain at
100 mVpeak by -0.6 %, twice as much as one of twice the width, because it falls into triode in the
sinking half. A lower idle current was tried first and slowed the loop. Cascodes at L = 2 um gave
an ac response with no usable crossing.

PFET diode drop at ss_cold
--------------------------

Diode-connected at W/L 14, D1 and D4 dropped 0.64 V at 15 uA at ss_cold, and the input
conveyors' pfet Z copies lost 4 % at the top of the swing. Each halving of the drop by width alone
doubled the off leakage. The gates were then put on a bias node held below vst by an off diode
copied 28 times at 50 nA. A review of the change showed that the specification asks for
diode-connected devices, and that at ff_hot the bias copy's own leakage exceeded its 50 nA sink,
so D1 and D4 were diode-connected again. With one diode level, the width traded the two corners
against each other. At W = 20 um the pfet Z copies were 108.7 mV short of their knee at ss_cold,
at W = 30 um 85.5 mV, and at W = 40 um 70.4 mV, where the leakage took the 10 mV mean at ff_hot
to 5.864 mV.

The knee itself could not be lowered enough. A pfet_01v8_lvt copy at 15 uA, ss, -40 C falls 1 %
under its saturation line at 0.308 V for W/L = 48/8, 0.259 V for 96/8 and 0.223 V for 192/8, and
the copies had only 0.22 V. Wider output devices and copies at W = 96 um (0.259 V) also raised
the idle shunt current at ff_hot from 9 to 23 nA and were withdrawn.

The pfet diodes' cathodes now sit on a second level, vstp at vrefp, about 0.19 V under vst at tt.
An off nfet diode and an off pfet diode in series across that gap pass 0.1 nA at 0.1 V and
0.5 nA at 0.15 V at ff_hot, in single-device runs. With the gap at 0.1 V the copies were 5.7 mV
short at ss_cold, at 0.15 V they had 32 mV. The smaller swing of z also raised the 10 mV mean at
ff_hot from 5.924 to 6.043 mV.

Junction current of the PFET diodes
-----------------------------------

With its well on its cathode, a conducting D1 forward-biased its source-well junction by its
whole drop. At 15 uA that junction carried 45.6 nA at ss, 85 C, 1.62 V and 13.5 nA at tt, 85 C.
In silicon the well is the base of a vertical PNP, which takes part of that current to the
substrate and out of the signal. L = 0.5 um diodes cut it to 7.7 nA but leaked 4.2 % of the
negative half at ff_hot. The wells of D1 and D4 now sit on vst, the gap above their cathodes, so
the conducting diode keeps a smaller forward body bias and the off one is reverse biased. The
junction current fell to 0.93 nA at ss, 85 C, and the 10 mV mean at ff_hot rose to 6.18 mV,
because the off diodes leak less. The larger drop cost the pfet Z copies 38 mV at ss_cold. D1 and
D4 at W = 48 um and vrefp 0.04 V lower gave it back (30.8 mV).

Output pair small-signal loss at ff_hot
---------------------------------------

At 10 mVpeak the output seemed to pass 2 % less at ff_hot than at 100 mVpeak. Driven alone by
half-wave currents of 1 uA and 10 uA, the output pair passes 0.46 % more at the smaller current,
because of a 3 nA offset. With a 0 V source in series with x3, the current into CCII3 was 9 nA
less than D1's channel current, through the whole negative half. In that half D1 sits at zero
gate-source voltage with x3 above z1, and its lvt channel passes 9 nA from x3 to z1 at 85 C. CCII3
gives that current up from its sink, so outp loses it for half of every cycle. This is the diode's
off current, not a fault of the output pair. The reverse body bias from the wells on vst brought
it down, and what remains is held by mean_10mv at ff_hot (6.18 mV on the schematic).

Translinear stack current source in triode
------------------------------------------

At ss_cold the two pfet diodes of each input conveyor's translinear stack took almost the whole
supply and left vcp at 0.033 V, with the stack's current source in triode. xpd2 and xmcp were
widened together, so that the idle current stays the same. At W = 16 um the margin was -11 mV, at
W = 32 um, L = 0.5 um it was 100 mV, but xmcp then holds the full supply in power-down and leaked
0.44 uA per conveyor at ff_hot, which took the power-down current to 958 nA. At W = 64 um,
L = 1 um the margin was 39 mV at ss_cold and the power-down current 230 nA. At the crossing of
slow transistors with low resistors the bias current rises and the margin fell to -2.9 mV. xmcp
and xpd2 are now W = 128 um, and an nfet switch on en in series with xmcp opens its path in
power-down. The margin is 21.5 mV at that crossing and 68 mV at ss_cold, and the power-down
current 41 nA at ff_hot.

Idle shunt after the diode levels were split
--------------------------------------------

With the gap between the diode levels, an idle z node sits next to whichever diode takes its
copies' net current. At ff_hot it settled just above x3, 0.25 V under x, and the pfet Z copy's
channel-length modulation made the shunt current 14.7 nA. A wider nfet copy cascode (xcn,
W = 20 um to 40 um) sets nz higher, so that the nfet copy sinks more and the shunt is 7.8 nA.

Conveyor margins after the level split
--------------------------------------

The sinking peak of the input conveyors kept 46.4 to 48 deg of phase margin, and the vst driver
lost D4 as part of its load and fell to 47.7 deg at ss_cold. The second-stage Miller capacitor
of the input conveyors went from 16 um to 22 um square and the vst driver's from 20 um to 28 um
square. Both loops keep at least 49.6 deg, and the gain error at 500 kHz moved by under 0.3 %.

Output Z copies out of saturation
---------------------------------

The output conveyors' Z copies (nfet W = 4 um, pfet W = 8 um, L = 2 um) sat about 0.18 V short of
their knee at the 15 uA peak, because the cascodes on vref left the nfet copies' drains near
0.19 V. Master and copy still matched, since both were starved alike. Widening the copies alone
left ss_cold 20 mV short, because the lvt cascode's gate-source voltage is largest when cold. The
devices are now four times wider, and each nfet cascode takes its gate from an nfet diode above
vss that follows the threshold. First-stage loads scaled at L = 3 um put a mirror pole low enough
to cut the sinking loop's margin to 63 deg at tt, so they are L = 1.5 um. The sinking conveyors'
pfet input pair at L = 1 um left its tail 0.11 V at ss_cold and is now L = 0.5 um.

Input nfet Z copy out of saturation
-----------------------------------

The input conveyors' nfet Z copy reached only 0.17 V of drain voltage at the 15 uA sinking peak at
ss_cold, against a knee of 0.22 V at W = 16 um, L = 2 um. Its cascode is gated on x, so the drain
cannot rise above x less the cascode's gate-source voltage, and wider nfet diodes alone barely
helped. The copy, its master and the translinear replica are now W = 64 um, L = 4 um, the cascode
is W = 56 um, L = 0.5 um, and D2, D3 and the replica diode are W = 40 um. The added charge on z
cost about 0.1 mV of the 10 mV mean. A cascode of W = 84 um lowered the mean at ff_hot by a further
0.06 mV and was cut back.

Noisy return ratios in the loop bench
-------------------------------------

With the default sparse solver, the 1 F and 1 GH loop breaks gave return ratios that jumped from
point to point at ss_cold and ff_hot, and the printed margins read -685 deg and -2 deg for loops
that have 66 and 68 deg. Whether the noise showed changed with unrelated sizes. The bench now
uses KLU, which gives the same figures at tt.

Follower error at small carriers
--------------------------------

At 10 mVpeak and ff_hot the input conveyors' x followed the carrier at only 92 % of its mean
magnitude, with 8 deg of lag, and the 10 mV cycle mean read 5.6 mV. The output stage idled at
about 0.65 uA, so its transconductance into R1 was small, and node a idled only 0.31 V under vdd,
which left the first-stage pfet mirror in triode and the gain into a near 34. The return ratio at
idle was 12, and 5 at 100 kHz. The translinear stacks now run at 2 uA, which sets the output idle
near 1.6 uA at tt, and the cascode bias diode is a quarter as wide, which splits the room under a
between the mirror and its cascode. The follower now reaches 99 % at ff_hot. Three times the
stack current made the Z copy's drain-voltage error outgrow the gain. A wider first-stage tail
made the mean at ff_hot far worse (3.9 mV) and cut the input loop's margin to 41 deg. The nfet Z
copy's cascode is gated on sg rather than x, so that it stays narrow, and the nfet diodes went
back from W = 40 um to 14 um, since z must swing across their gate charge at every crossing.

Offset from the first-stage mirrors
-----------------------------------

The output at Vin = 0 had a sigma of 4.8 mV over 30 samples at tt. Threshold sensitivities from
single gate sources, combined with the kit's mismatch coefficients, put most of it in the
first-stage pfet mirrors (pfet_01v8_lvt, W = 24 um, L = 0.5 um), and the rest in the input pair and
the nfet mirror. Wider mirrors and a longer input pair bring it to 3.7 mV in a single 30-sample
run. Larger devices (input pair W = 32 um at L = 1 um, nfet mirror L = 2 um) reached 3.1 mV but
left the input loop 41 deg at ff_hot. Unequal a-side and b-side mirrors put 70 to 130 nA of
systematic current into both Z nodes.

Output offset from the first-stage mirrors, again
-------------------------------------------------

After the diode levels were split, the output at Vin = 0 had a sigma of 3.53 mV over 30 samples
at tt, against 3.4 mV wanted before the output pair is drawn. One 30-sample run for each suspect,
with that group's devices four times larger in W and L, gave 3.38 mV for the input pair,
3.39 mV for the nfet mirrors and 2.77 mV for the pfet mirrors. The lower pfet mirror devices are
now pfet_01v8 in place of pfet_01v8_lvt at the same size, which gave 2.91 mV. At L = 1 um they
gave 3.05 mV and cut the input loop's margin at ff_hot to 42.3 deg. The mirror poles took the
input loop to 48.2 deg at ss_cold, and the second-stage Miller capacitor went from 22 um to 26 um
square, which gives at least 50.4 deg.

Gain of outn across mismatch
----------------------------

With the trim code chosen on outp, outn's gain error over the 30 trimmed samples at tt spread from
-3.43 % to 2.50 %. outp and outn reach their strings through different mirror copies in the output
conveyors, so the copies' mismatch sets the spread. Output devices and copies four times larger
(nfet W = 32 um, L = 4 um) gave -1.35 % to 1.27 %, but their gate area on the first-stage node
took the output loops at idle to 30.9 deg at ff_hot. Doubling L alone gave 40.3 deg. The same gate
area at half the width and twice the length (nfet W = 8 um, L = 4 um) matches as well in moderate
inversion and gave -1.39 % to 1.54 %, with 41.8 deg, and the pfet copy at W = 16 um fell 2 mV under
its knee at ss_cold. The pfet devices are now W = 24 um, L = 4 um. A nulling resistor twice as long
brought the idle loops back but cut the sourcing conveyor at its 15 uA peak to 36.6 deg. The
nulling resistors 1.25 times longer and the Miller capacitors 1.3 times larger give 58.2 deg at
ff_hot.


Systematic offset of the vst driver
-----------------------------------

vst sat 12.6 mV under vref at ff_hot, which left headroom_vst at 15.9 mV against the 20 mV
wanted. The driver's nfet pair worked into a pfet mirror, whose output rested about 1 V above the
gate voltage of the nfet output device, and the first stage's finite gain turned that imbalance
into input offset. A pfet pair over an nfet mirror, as in the vstp driver, gave headroom_vst 25.2
to 25.9 mV, but a review found its pfet tail in triode at ss_cold: vdd less vref less the pair's
gate-source voltage leaves about 80 mV (1.62 V - 0.82 V - 0.72 V) against the 150 mV that a tail
needs, and headroom_tails did not see it, because it judged the driver's tail as an nfet tail.
The driver is again an nfet pair over a pfet mirror, and its output is a pfet common source at the
mirror's current density (W = 60 um against the mirror's 4 um at 15 times the current) over an
nfet sink on vbn, so that the mirror rests node a at the output device's gate voltage. headroom_vst
is 25.7 mV at ss_cold and the power-down current 44.0 nA at ff_hot (schematic, `signoff sim` on
the headroom and powerdown benches).

Output conveyor loops without their copy's gate
-----------------------------------------------

The open loops of ccii3 and ccii4 in the stability bench lacked the gate of their z- copy (xcopy3,
xcopy4), which hangs on the drive node in the macro. With it, the idle sourcing loop at ff_hot
fell from 57.8 to 49.5 deg on the schematic. The open loops now carry that gate.

Drawn output conveyors short of margin
--------------------------------------

The first closed-loop comparison on the extracted output pair found the drawn ccii3 peaking
5.90 dB at idle against 3.90 dB for its schematic copy at tt, 2.07 dB above it where the row allows
1 dB. Removing parts of the extracted netlist one at a time showed about 1.3 dB from wiring
capacitance, 0.3 dB from the cascode dummies tied to the cascode source, and the rest from the
extracted devices. The extraction put about 100 fF of wiring on x3 and x4, 130 to 140 fF on hold3
and hold4, and 67 fF on the drive nodes. With those loads on the open-loop copies, the idle loops
at ff_hot kept only 42.1 deg (sourcing) and 48.3 deg (sinking). Nulling resistors 1.3 to 2 times
longer made the sinking loop worse. Miller capacitors of 19 and 22 um square in place of 15 and
18 um give 64.8 and 58.0 deg at ff_hot with the same loads, and they also cut the 500 kHz gain loss
at tt from 2.69 % to 2.47 % (schematic). The open-loop copies now carry the extracted loads.

Closed-loop peaking as the check of the drawn conveyors
-------------------------------------------------------

The drawn conveyors were first judged by the closed-loop peaking of a current into x3 and out of
x4, against schematic copies with the extracted wiring. A review showed that this peaking need not
grow as the phase margin falls, since the nulling resistor gives x an inductive part of its own, so
a drawn loop could lose its margin while the row still passed. The turning conveyors and the
15 uA levels were not exercised at all. The drawn bench now opens all four loops in the extracted
output pair at the gates of their inverting inputs and reads their phase margins at idle and at
15 uA either way: at least 72.1 deg at tt (extracted, `signoff sim` on the drawn bench), against
77.1 deg on the schematic.

Inductor loop breaks on the whole macro
---------------------------------------

With the drawn bench's loops broken by 1 GH inductors, the operating point of the whole macro
with the schematic output pair failed every gmin and source stepping, and ngspice's transient
operating point then left the inverting gates at 0.33 V while x3 sat at 1.52 V, so that every loop
read a return ratio of 1e-6. The extracted netlist converged. The breaks are now 1 GOhm resistors,
which the gates draw no current from: the operating point converges on both netlists, and the
extracted margin at tt moved from 72.12 to 72.11 deg.

Slow sign-off on the extracted output pair
------------------------------------------

With the output pair extracted, the whole CI took 36 min 10 s on 8 cores against the 30 minutes
aimed at (the rectifier's signoff run 1856 s, on commit 9ceea49). Magic writes each finger as a
device of its own, 728 transistors where the schematic has 106 instances, so every simulation of
the macro took about three times as long as on the schematic. layout/merge_fingers.py now writes
Magic's netlist with the fingers of one kind, size and nets merged into one device whose m and
mult are their count, and every row simulates that netlist; the pex check of
signoff/output_pair.toml matches it against the schematic. At tt without mismatch it gives the
same operating point to seven digits and the same outputs over a 10 us transient of the trim
fixture to 0.2 uV, in 5.0 s against 14.7 s (scratch deck, not kept). The kit's models scale a
device's threshold mismatch as 1/sqrt(w l mult), so mult keeps the fingers' mean: over 240 seeds
at tt, the drain current of an nfet_01v8_lvt of w = 60 um, l = 1 um at V_GS = 0.6 V had a
sigma/mean of 0.866 % as eight separate fingers, 0.891 % as one merged device and 0.997 % as one
wide device (scratch deck, not kept). The mismatch rows draw anew: over the 30 samples of trim100
at tt the sigma of outn's trimmed gain error went from 0.542 % to 0.625 %, and of outp's from
0.222 % to 0.251 % (`signoff sim` at tt, 7 min 28 s against 2 min 29 s), within the spread that
30 samples give. The stability bench's loop breaks also became 1 GOhm resistors, as in the drawn
bench, since the operating point behind each of its 24 ac runs then converges sooner: at tt
it ran in 81 s against 171 s, with the same margins to 0.002 deg.

Model pole fitted on ideally held diode nodes
---------------------------------------------

The model's first fit took the input side's currents with x3 and x4 held at vrefp and vref by
ideal sources. At tt those currents lost 1.5 % of gain at 500 kHz, while the whole macro lost
3.1 %, so the fitted pole left the model 1.6 pp above the transistors against the 1.5 pp of
model_500k. The output pair alone, fed with ideal rectified currents, lost nothing at 500 kHz,
and neither did the steering and output pair fed with ideal Z currents. With the output pair as
the load, x4 swings 0.32 V peak to peak at 150 mVpeak and 500 kHz, which CCII4's loop cannot hold,
and that swing costs the rest. A 1 kOhm resistor in place of the ideal hold changed nothing, and
with ideal holds the woken currents also kept a 0.6 uA error for 5 us. The model bench therefore
reads the input side's currents through 0 V sources with the output pair as its load, and fits
the output pair alone with currents from ideal sources. The fitted model is then within 0.17 pp
of the transistors at 500 kHz at every corner. These were scratch decks at tt, not kept.

Model wake-up record without whole periods
------------------------------------------

The wake-up measurement averages the last 20 us of a 50 us record, from 30 us on. The model's
input drew no current, so the carrier's rising crossings fell on exactly 30 us and the rounding
left the window with one crossing, and the model's wake-up time was refused at ss_cold. The
transistor macro's 1 pF input shunt behind the coil's 1 kOhm delays the crossings by about 1 ns.
The model now carries the same shunt (c_in).

Long record refused after 1 ms
------------------------------

ngspice's wrdata writes times to 9 significant digits. Past 1 ms the steps of a few picoseconds
that follow each 10 ns PWL edge of the long record printed as equal times, and the record reader
refused the 1000-window file as a time that does not increase. The long record's deck now sets
numdgt to 15 before wrdata.

Trim steps drifting over the resistor corners
---------------------------------------------

Each 1 % step of R5 and R6 was one res_high_po_5p73 unit of l = 0.51 um, the shortest body that
Magic passes. About 72 % of such a unit is head resistance, which moves unlike the body of the
base units over the resistor corners, so at the crossing of slow transistors with low resistors
and capacitors trim_steps read 0.330 % against 0.25 % (make crossings on ff4f4cb). In a
resistor-only scratch deck of one string, the worst step error at that crossing was 0.357 % with
one unit a step, 0.125 % with two parallel units of l = 2.26 um and 0.053 % with four of
l = 5.80 um, each length set for a step of 0.01 R at tt. Each step is now two parallel units of
l = 2.26 um, placed in a second step row above the first with the same interleave, so that the
cell grew 9 um in height and none in width.

Gain at 500 kHz at low supply
-----------------------------

At fast transistors, 85 C and 1.62 V, gain_500k read -5.49 % on outp and -4.34 % on outn with the
output pair extracted, against -3.33 % and -3.31 % at 1.98 V (signoff sim of gain500). On the
schematic the same case read -4.83 % and -3.69 %. One transient of the gain500 carrier on the
schematic saved the drive, x and z nodes of every conveyor, the cascode nodes of the Z copies and
the drain currents of the output devices, their copies and D1 to D4 (scratch deck, not kept).
Between the 75 and 150 mVpeak plateaus, the slope of each current's cycle mean at 1.62 V against
1.98 V showed three losses.

The sourcing Z copies into R5, of CCII4 and of CCII3's turning conveyor, gave 1.3 % and 1.2 % less
than their output devices, against 0.1 % at 1.98 V. Their cascode gate sits one lvt diode below
vdd, and that narrow diode drops 1.0 V at 85 C, so at 1.62 V the gate sat at 0.56 V and each
copy's cascode kept 26 mV at the top of R5 (1.06 V). The cascode was in triode and left the copy's
drain 0.12 V above its master's, and at the 22 uA peak (17 uA of carrier and 4.7 uA of quiescent
current) a copy of W = 24 um works near its knee, so it gave 0.8 % less there. At 1.62 V the 0.55 V
between vdd and the top of R5 must hold both the copy above its knee and the cascode in
saturation, and such a copy alone needs about 0.5 V of it. This loss reaches outp only.

After each falling crossing CCII4's drive node slews on its tail current, 2.4 uA at this corner and
4 % less at 1.62 V than at 1.98 V. x4 falls from vref to 0.56 V and z2, one diode drop lower, to
0.09 V, where CCII2's nfet Z copy is in triode and sinks up to 1.4 uA less than its master (1.1 uA
at 1.98 V). x4 recovered later at 1.62 V, and D3's mean fell 0.9 % more than x2's. The input
conveyors' followers lost a further 0.4 % in both halves. Together the three losses put outp 1.95
points and outn 0.80 points lower than at 1.98 V.

The sourcing conveyors now run a 2 uA tail at tt, with the Miller capacitor 31.1 um square and the
nulling resistor L = 35 um in place of 22 um and 50 um, so that their loops keep their crossover
and the shelf that the resistor leaves above its zero stays under unity at 15 uA. Their output
devices and Z copies, and CCII4's Z- copy, are W = 48 um, which lowers the copies' knee by about
0.1 V at 22 uA, and the cascode diodes are L = 4 um, which raises the cascode gate. With the output
pair extracted the case reads -3.42 % on outp and -2.80 % on outn (signoff sim of gain500).

The other attempts were single schematic runs at the failing case. The diode alone at L = 2 um gave
-4.73 % but took fast transistors at -40 C and 1.62 V from -3.05 % to -4.39 %. The copies alone at
W = 48 um gave -5.88 % and -5.14 % (outn), since their gates slowed the drive node further. The
tail doubled alone gave -3.61 % but left the sourcing loops at 15 uA with 28 deg at ss_cold,
because the resistor's shelf rose above unity with the first stage's transconductance. Half the
Miller capacitance at the old tail gave -5.40 %, so the tail current, not the crossover, sets the
loss. With the tail doubled, a third less quiescent current gained 0.1 points and cut the idle
loop to 41.7 deg at ff_hot, and a tripled tail gave no more than a doubled one. With every new
size but a diode of L = 3 um the case read -3.00 %, but the pfet Z copies fell 0.09 mV under
their knee at ss_cold (headroom_z_output_p).

At the crossing of fast transistors with high resistors and capacitors, 85 C and 1.62 V, outp
still reads -5.09 % and outn -4.73 % (-7.34 % and -6.62 % before). At 1.98 V that crossing reads
-3.79 %, against -5.24 % before.
