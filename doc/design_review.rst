Design review
=============

The plan was reviewed before any design work, by working concrete cases through it by hand at
the worst corner. A second reading of the plan against the specification found six more cases.
Changes that the design made to the plan were reviewed in turn by a reviewer who was given
only the specification, the plan and a description of the changes.
Each finding is listed with its failing case, its severity, the fix that the design carries, and
the bench or test of this project that covers it. Nothing in the first review was simulated. The
second review's cases were each run on the bench named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With diodes returned to sg, z1 and z2 rise to about 1.6 V at ss_cold and the Z PFET
       falls into triode at every positive peak.
     - critical
     - Every diode end sits on one level, vst = vref = sg - 0.1 V, with x3 and x4 held there by
       CCII3 and CCII4 and vst driven by its own amplifier. The PFET diodes' wells are on their
       cathodes.
     - headroom rows at every corner, gain_100k and fullwave at ss_cold
   * - 2
     - A PFET diode with its well on the anode conducts while off and loses a fifth of the
       negative half at ff_hot.
     - critical
     - D1 and D4 have their wells on x3 and vst.
     - fullwave and mean_10mv at ff_hot
   * - 3
     - Wide lvt PFET diodes leak about 0.6 nA per um at 85 C, which costs 1.1 mV of the 10 mV
       mean.
     - critical
     - D1 and D4 are W = 30 um, L = 1 um (L = 0.35 um leaked 0.5 uA at 85 C). At W = 40 um their
       leakage took the 10 mV mean under its limit at ff_hot.
     - mean_10mv and fullwave at ff_hot, headroom_shunt
   * - 4
     - Class-A Z copies with 20 uA of quiescent current leave a dead zone of 0.13 to 0.36 uA.
     - critical
     - The input conveyors are class AB with Z copies idling near 0.5 uA, and the output
       conveyors idle at 1 uA with the quiescent current cancelled at Z.
     - mean_10mv at every corner, headroom_shunt
   * - 5
     - A start-up that turns off only once the loop conducts injects about 7 uA in power-down.
     - critical
     - The start-up is gated by en, and the powerdown bench prints the start-up branch current
       of a lone bias block with en low.
     - powerdown_current at ff_hot, startup
   * - 6
     - A macro that never wakes reads 0 us of wake-up, and a bias stuck at zero gives a start-up
       ratio near 1.
     - major
     - The wake-up time is printed only when the settled cycle means of both outputs are within
       5 % of the expected level with 20 us of record after the settling instant. The start-up
       ratio is taken against an instance started at its operating point. Waveforms are read on
       a 5 ns grid.
     - wakeup and startup at every corner, tests of measure.wakeup
   * - 7
     - Regular-Vt transmission gates in the trim tree are nearly off at ss_cold.
     - major
     - The tree uses lvt transmission gates, and the selected path is held under 10 kOhm from
       0.73 to 1.07 V.
     - headroom_trim_path, gain_500k and wakeup at ss_cold
   * - 8
     - The input pairs of CCII1 and CCII2 leave saturation at the positive peak at ss_cold.
     - major
     - lvt first-stage loads, with the drain margin printed.
     - headroom_input_drains, gain_500k at ss_cold
   * - 9
     - The sg pin current was understated (45 uA peak, not 30 uA).
     - minor
     - The discarding diodes return to vst, so sg carries only the returns of R1 and R2, and the
       coil returns to the sg pin in every bench.
     - gain rows

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A divider from sg to vss that makes vref keeps drawing current from sg in power-down,
       which a figure of vdd current alone would not count.
     - major
     - idd_na is the vdd current plus any net current drawn from sg. The vref divider ends in
       two NFET sinks on vbn, which en pulls to vss, so en cuts every static path from sg.
     - powerdown_current at ff_hot
   * - 2
     - An output compared with itself 20 us later accepts a slow tail as settled.
     - major
     - Each woken macro is compared with a reference instance in the same deck, fed by its own
       coil and enabled from its operating point, within 1 mV.
     - wakeup at every corner
   * - 3
     - No bench reads outn's gain or steps the 16 trim codes, so a tap tree with its bits in
       reverse order passes.
     - major
     - A static bench steps every code at either input sign and holds both outputs to
       R (0.92 + 0.01 k). The gain error of outn is a row at every corner.
     - trim_steps, gain_100k_outn
   * - 4
     - Wake-up measured at one unstated carrier phase can pass or fail by the choice of delay.
     - major
     - The enable edge is run at the rising zero crossing, the positive peak, the falling zero
       crossing and the negative peak, and the longest time is printed.
     - wakeup at every corner
   * - 5
     - A model with no enable, and with its pole after the absolute value, gives the same gain
       error at every frequency and ignores power-down.
     - major
     - The model takes en, rests both outputs at sg and draws idd_off while it is low, and wakes
       through two fitted first-order lags. Its pole is on vin ahead of the absolute value, so
       bandwidth moves the cycle mean. The model bench compares it with the transistors at
       100 kHz, at 500 kHz and from an enable edge, at every corner.
     - model_agreement, model_500k and model_wakeup
   * - 6
     - halves_pct and gain_diff_pp have only an upper limit, so a signed figure passes a fault of
       the other sign.
     - major
     - halves_pct is the magnitude of the difference of the half-period means, tested with
       unequal halves in both orders. gain_diff_pp and gain_diff_500k_pp are the larger
       magnitude of the two outputs' differences, tested with the model above and below the
       transistors on either output.
     - tests of measure.gain and measure.model

Review of the changes made during design
----------------------------------------

The changes were: D1 and D4 with their gates on a bias node below vst in place of diode
connection, cascoded Z copies in the input and output conveyors, and a gate stopper with a shunt
at the input. The reviewer worked the cases by hand and checked device figures in six short
ngspice runs. No fault was found in the gate stopper and shunt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The specification asks for steering diodes of diode-connected nfet_01v8_lvt and
       pfet_01v8_lvt. D1 and D4 with their gates on a bias node are not diode-connected.
     - critical
     - D1 and D4 are diode-connected again, at W = 30 um, L = 1 um.
     - the steering netlist, headroom_z_input_p and gain_100k at ss_cold
   * - 2
     - At ff_hot the bias copy of the gated diodes leaked more than its 50 nA sink, so its gate
       sat only 20 mV below vst, and a conducting D1 dropped 0.52 V against 0.36 V for a
       diode-connected W/L 20.
     - major
     - Gone with the bias node (finding 1).
     - none needed
   * - 3
     - D1's off leakage grew with any difference between x3 and vst, because its bias was taken
       from vst, and the leakage share of the 10 mV mean reached 0.17 mV against 0.1 mV.
     - major
     - Gone with the bias node. A diode-connected D1 has its gate on its cathode, so its off
       leakage does not depend on that difference.
     - mean_10mv at ff_hot
   * - 4
     - The nfet diodes drop 0.64 to 0.68 V at 15 uA at ss_cold, not 0.55 to 0.6 V, so z falls
       to 0.12 to 0.16 V and the cascode leaves the input conveyors' nfet Z copy about 0.1 V of
       drain voltage.
     - major
     - The copy, its master and the translinear replica are W = 64 um, L = 4 um, and the copy's
       cascode is gated on sg, so its gate drive does not fall with x.
     - headroom_z_input_n at every corner
   * - 5
     - The input conveyors' pfet output device and Z copy at L = 8 um load the second-stage gate
       with 9 to 13 pF, which costs wake-up time.
     - major
     - The wake-up is simulated at every corner from the enable edge at four carrier phases.
     - wakeup at every corner

Review of the layout and model plans
------------------------------------

A reviewer given the specification, the plan and the built project read the plans for the drawn
output pair and the model, ran two decks through signoff with a stand-in for the drawn block, and
ran nine single-device operating points. Four of its findings concern the work below. Finding 13
concerns the model and is listed with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A drawn output pair is replaced by one flat extracted subcircuit. The decks that use its
       helper subcircuits (headroom: tap_select and trim_inverter, stability: the conveyors and
       tap_string) then stop with an unknown subcircuit, and probes under the output pair are not
       renamed.
     - critical
     - The headroom and stability decks include the output pair's file for the trim tree and the
       conveyors that they use alone. The nets that the headroom bench probes inside the output
       pair (each conveyor's Z copy drain and tail) are ports named at the output pair's level,
       so that the schematic and the flat extraction give them the same name. The wire loads
       left the schematic in the change that added the layout key. The output conveyors' loops
       are opened inside the flat extraction by the drawn bench, which moves the gates on each
       held node to a port of their own.
     - every headroom and stability row on the extracted netlist, and stability_output_drawn
   * - 11
     - A planted layout fault that only patches the script leaves the built GDS as it was, and a
       device moved off its centroid changes neither DRC nor LVS.
     - major
     - The layout fault sits in the output pair's own configuration with a build step that
       remakes the GDS in the fault's copy. It gives the R5 tap tree two of its inputs in
       exchanged order, which moves their risers onto the wrong tap tracks.
     - the fault swapped_r5_taps, caught by LVS
   * - 12
     - D1's source-well junction, forward biased by the diode drop, carried 61 nA at the 15 uA
       peak at ss, 85 C, a corner that no locked row runs.
     - major
     - The wells of D1 and D4 sit on vst, above their cathodes, which leaves 0.93 nA at ss, 85 C.
       The junction current is printed by the headroom bench at every corner and at 85 C on the
       slow and typical corners, against 15 nA (0.1 % of the peak).
     - headroom_junction, headroom_junction_hot, the crossings file (slow and hot)
   * - 14
     - Extraction deals new mismatch draws, and offset_mismatch had 0.2 mV of margin.
     - major
     - pfet_01v8 first-stage mirrors brought the sigma to 2.88 mV over 30 samples at tt on the
       schematic. With the extracted output pair a 30-sample run gave 2.62 mV, and the trimmed
       gain errors of outp and outn stayed within -0.50 % to 0.47 % and -1.24 % to 1.24 %.
     - offset_mismatch, gain_100k_trimmed_mismatch and gain_100k_outn_trimmed_mismatch on the
       extracted netlist

Review of the diode levels and matching changes
-----------------------------------------------

The design split the diode levels, moved the pfet diodes' wells to vst, added a second level
driver, widened the class-AB control devices, made the first-stage pfet mirrors pfet_01v8 and
lengthened the output conveyors' devices. One reviewer was given the specification, the plan and
a description of these changes, and worked the cases by hand with about ten single-device decks of
its own. It did not see the netlists, so two of its cases assumed devices that the design does not
have. Each was checked against the netlist and the bench named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With x3 at vrefp (0.67 V at ss_cold) an nfet input pair in CCII3 leaves its tail under
       0.15 V, and the tail mirror loses 5 to 7 % of its current.
     - major
     - None needed. CCII3 has a pfet_01v8_lvt input pair, whose tail sits under vdd, and the
       nfet-pair conveyors stay at vref. The least tail margin is 26.7 mV at ss_cold.
     - headroom_tails
   * - 2
     - With its master at x3 = 0.63 V and its copies near 0.9 V, CCII3's copies read 0.5 to
       0.6 % high against CCII4's, which would use the whole Z- against Z+ share of the
       half-cycle balance.
     - minor
     - None needed. Every output device and copy sits under a cascode whose gate is common to
       the group, so the copies see their master's drain voltage. The halves agree within 0.89 %
       at every corner.
     - fullwave, fullwave_tt
   * - 3
     - The class-AB control devices at W = 64 um hold the full supply in power-down and leak
       77 nA each at ff, 85 C, which takes the power-down current past the plan's 200 nA share
       and puts an lvt device between the rails.
     - minor
     - First accepted at 193 nA. When xmcp grew to W = 128 um for the translinear stack's margin,
       a series nfet switch gated by en (xmcs) was added in its path, and the power-down current
       fell to 41.7 nA at ff_hot in the CI run of the extracted output pair.
     - powerdown_current

Review of the compensation and vst driver changes
-------------------------------------------------

The design changed the output conveyors' Miller capacitors to 19 and 22 um square for the drawn
wiring, judged the drawn conveyors by their closed-loop peaking against schematic copies, and gave
the vst driver a pfet input pair. One reviewer was given the specification, the plan and a
description of these changes, and rebuilt the blocks concerned in decks of its own. Each finding
was checked against the netlist and the bench named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Closed-loop peaking need not grow as the phase margin falls: in the reviewer's rebuild the
       nulling resistor gave x an inductive part, and the peaking moved up and down as the
       margin fell, so the peaking row could pass a drawn conveyor with too little margin.
     - major
     - The drawn bench opens each loop in the extracted output pair at the gate of its
       inverting input and reads the phase margin; the peaking row is gone. The least margin is
       61.6 deg at ff_hot (extracted, `signoff sim` on the drawn bench).
     - stability_output_drawn
   * - 2
     - The turning conveyors and the 15 uA levels were not exercised on the drawn netlist, and the
       wiring loads on the schematic copies were taken before the cell was redrawn.
     - major
     - The drawn bench opens all four loops, at idle and at 15 uA either way. The loads on the
       schematic copies were taken again from the redrawn cell (75 fF on x, 110 fF on hold,
       50 fF on drive).
     - stability_output_drawn, stability_output
   * - 3
     - At fast transistors with low resistors the nulling resistor may fall below 1/gm of the
       sourcing output device and leave a right-half-plane zero of about -12 deg.
     - major
     - None needed: ff_hot is the fast corner with low resistors and capacitors, and the drawn
       sourcing conveyor keeps 61.6 deg there.
     - stability_output_drawn and stability_output at ff_hot
   * - 4
     - The pfet-pair vst driver left its tail in triode at ss_cold (about 80 mV against 150 mV),
       and headroom_tails judged that tail as an nfet tail.
     - minor
     - The driver is an nfet pair over a pfet mirror again, with a pfet output at the mirror's
       current density, so that it has no systematic offset; its tail is an nfet tail, as the
       headroom bench reads it.
     - headroom_tails, headroom_vst
   * - 5
     - The vst level wakes in about 0.44 us against the plan's share of 0.2 us, and the two
       drivers draw more supply than the plan's share.
     - minor
     - Accepted: the macro's wake-up and supply current are held as a whole.
     - wakeup, supply_current
   * - 6
     - vstp, the pfet pairs and the diodes at W/L = 48 are not in the plan, and the off diodes
       leak.
     - minor
     - Reviewed with the diode levels above; the off leakage is held by the 10 mV mean at
       ff_hot.
     - mean_10mv at ff_hot

Model
-----

Finding 13 of the review of the layout and model plans concerns the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With one unit of R2 left out, a fit to the blocks measures the same high gain of the
       negative half that the transistors have, so gain_diff_pp stays near zero and an
       agreement row cannot catch a block slip.
     - major
     - The planted fault short_r2_string leaves one unit of R2 out of its string in the input
       pair, and is aimed at long_gain, which judges the model's long record against 2/pi with
       the specification's 2 % of slope. long_mean_10mv holds its 10 mVpeak windows to the
       specification's 0.5 mV. In a scratch run at tt on a patched copy the model followed the
       slip (gain_diff_pp 0.016 pp), and in the CI run of 06d1459 long_gain read 16.3 to 16.5 %
       at the three corners with the fault applied.
     - the fault short_r2_string, long_gain, long_mean_10mv

Review of the model
~~~~~~~~~~~~~~~~~~~

One reviewer was given the specification, the plan and the model (the Verilog-A source, its fit,
the model bench and the long records). It ran the model in about twenty small ngspice decks of its
own and compared it with the transistor records that the ss_cold and ff_hot fits were made from.
It ran no transistor simulation. The figures below are the reviewer's, from those records.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input side's currents are read in the same run of the whole macro that gives the
       transistors' gain errors and wake-up time, so gain_diff_pp and gain_diff_500k_pp hold
       only the output pair's static fit and the model's form. At ss_cold the blocks' figures
       alone give -0.156 % against -0.144 % for the macro.
     - major
     - None to the fit. With x3 and x4 held by ideal sources the input side misses half of the
       loss at 500 kHz (Design failures, "Model pole fitted on ideally held diode nodes"), so it
       is fitted with the output pair as its load. The datasheet states what the agreement rows
       hold.
     - model_agreement and model_500k, as stated in the datasheet
   * - 2
     - For about 0.5 us after the enable edge the transistors' outputs swing the wrong way, outp
       by up to -91 mV at ss_cold, while the model only lags, and model_wakeup judges only the
       last instant at which the outputs differ by 1 mV.
     - major
     - None in the model. The datasheet states the swing, and the long records measure each
       window from 10 us after its edge.
     - not covered by any row
   * - 3
     - wrdata writes times to 9 digits, so after 1 ms steps under 10 ps at the edges print as
       equal times and the long record of 1000 windows is refused.
     - major
     - The long record's deck sets numdgt to 15 before wrdata.
     - make long (1000 windows), and the 20-window record of the model bench, which ends at
       1.41 ms
   * - 4
     - The two wake-up lags were each fitted alone and then multiplied, so the model woke about
       0.13 us late by construction, and the peak came from the transresistance alone.
     - minor
     - The peak is now the fitted gain times the carrier. The product of the two lags is kept,
       because blocks that wake together add their errors. Scaling both lags so that their
       product settled with the later block was tried: it gave 0.06 and 0.01 us at ss_cold and
       ff_hot but 0.245 us at tt, against 0.3 us, so it was dropped.
     - model_wakeup, tests of model.fit
   * - 5
     - The supply current was a constant, 136 uA at ss_cold against 176 uA for the macro at
       150 mVpeak.
     - minor
     - idd_signal, the rise of the supply current's cycle mean between 50 and 100 mVpeak, adds
       a term in the rectified carrier. The sg return current is not modelled, as the datasheet
       states.
     - tests of the model (test_model_va)
   * - 6
     - The outputs sat behind a fixed 10 kOhm, so a 100 kOhm load gave 0.9 pp less loss than the
       transistors at ss_cold.
     - minor
     - r_string is fitted from the output pair's transresistance, and the outputs sit behind
       r_string (0.92 + 0.01 k). The trim path's resistance is left out, as the datasheet states.
     - tests of the model (test_model_va)
   * - 7
     - The outputs never clip: a 1 Vpeak input drives outp to 1.898 V on 1.62 V.
     - minor
     - None. The datasheet limits the model to the specification's carrier range.
     - not covered by any row
   * - 8
     - The dead zone is fitted at 10 mVpeak and 100 kHz only. At ss_cold the model's means at 50
       and 100 mVpeak are 0.12 mV high, the gain from 10 to 50 mVpeak differs by 0.44 pp, and at
       500 kHz the means differ by up to 0.45 mV.
     - minor
     - None. The datasheet states it.
     - not covered by any row
   * - 9
     - The fitted offsets are the nominal ones, under 0.2 mV, while the offset's mismatch sigma is
       near 3 mV.
     - minor
     - None. The datasheet states that offset_p and offset_n may be set per sample.
     - offset_mismatch, on the transistors

The reviewer found sound the model's trim law (codes 0 and 15 give -8.145 % and +6.832 %), its off
state at sg, its convergence at en edges, pulses and slow ramps, the absence of cross, timer,
transition, idtmod and absdelay, and the out-of-range parameter check, which ngspice reports as an
error that voids the run. It did not check the planted fault, the tt corner, or the transistors at
other carrier phases, at 1 MHz or at other supplies.

Later departures from the plan
------------------------------

The input conveyors' output stages and Z copies idle near 1.7 uA at tt and 2.5 uA at ff_hot,
against the plan's 0.5 uA or less, because at 0.5 uA the follower's loop gain at idle was too low
for the 10 mV mean at ff_hot. The plan's reason for the bound, the idle copies' shunt current into
a diode node, is held by headroom_shunt (10 nA). This size was not reviewed again. The diode
levels, the wells of D1 and D4 on vst and their size of W/L = 48 were reviewed as above.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gain_500k read -5.49 % at fast transistors, 85 C and 1.62 V, which no locked corner
       reaches.
     - major
     - The sourcing conveyors' tail doubled with their compensation, wider Z copies, shorter
       cascode diodes.
     - gain_500k_ends, gain_500k_outn_ends
