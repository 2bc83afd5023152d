Design review
=============

The plan was read against the specification before any design work, by reviewers who had no part in
it. They worked concrete cases through it by hand, with the kit's model cards and the sign-off manual,
and simulated nothing. Each finding below held for the plan, which was fixed before the circuit was
sized. The last column names the test or run that now covers the finding, or says plainly that later
work covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ct of 0.9 to 1.2 pF, resonated by a 2 to 3 nH bond wire, puts the optimum source resistance at
       1.5 to 5 ohm, so abs(Gamma_opt - conj(Gamma_in)) is 0.8 to 0.94 against 0.25.
     - serious
     - Ct is set from Re(Zopt) at the gate with M1's simulated noise parameters, and Lg of 6 to 17 nH
       (Q 40) stands for the bond wire, the package lead and a board inductor. Lg's loss is in the
       noise allocation.
     - gamma_match row at every corner (noise bench). ``tools/center_input.py`` prints Ct against the
       Gamma error for each step of its search.
   * - R2
     - A 3 nH, Q 12 tank with no load resistor gives about 29 dB of gain and an input P1dB of -26 to
       -29 dBm against -25 dBm.
     - serious
     - The tank resistance is set on purpose by an rppd load and the coil, gain is budgeted as
       R_L/(w Ls), and the noise of R_L is in the allocation.
     - p1db row at tt, gain row at every corner.
   * - R3
     - Gain read into the rf bench's 50 ohm port reads about 10 dB on a working circuit, and the code
       loop sees a flat curve.
     - serious
     - Gain, S11 and the code loop use an AC run with only the mixer load on ``out``. A separate copy
       of the circuit with port 2 at VDD gives K and Delta only.
     - rf bench; the README compares rf.gain_db with function.gain_db at tt.
   * - R4
     - A model gain of Gm times the tank impedance leaves out the core's output admittance, an error
       of 1 to 4 dB, and a row with only a maximum passes a large negative error.
     - serious
     - gain = Gm/(Y22 + Y_tank), a two-sided row on the signed error, and a known-answer recombination
       test.
     - model_agreement row (two-sided, every corner); model_composition row at tt, which recombines
       the front and load runs within 0.1 dB of the whole circuit; tests/test_model_bench.py, whose
       case without Y22 reads over 3 dB high. The split falls at the assembly's out pin, so Y22
       holds the tank's on-chip parts and Y_tank is the tank coil with the mixer load.
   * - R5
     - Two diodes at M1's density put vcas at 1.04 to 1.17 V at ss and 1.08 V, and a diode reference
       at VDS = VGS against M1 at 0.3 V gives a 16% ratio error.
     - serious
     - M3 is cascoded by a copy of M2's finger on vcas. vcas comes from a diode-connected M2r over a
       lower element that sets Vx, fed through rppd. No PMOS mirror.
     - vx, mirror_ratio and vcas_headroom rows of the function bench at every corner.
   * - R6
     - M1 at 40 fingers reaches only 6 to 7.5 S/A at 4 mA, not the 12 to 18 S/A of the budget.
     - serious
     - M1's width comes from the kit's gm/Id curve at L = 0.13 um, together with Ct and the bias pin's
       compliance.
     - gmid bench (``make gmid``), the operating point printed by the function bench, and the
       datasheet's curve of the finger's gm/Id and fT against current density.
   * - R7
     - A configuration of kind models runs no DRC, LVS or PEX, so no drawn layout is ever checked.
     - serious
     - Each drawn block gets a configuration of kind analog, and the assembly is drawn last and
       replaces the blocks as the listed cell.
     - ``signoff run`` on the five analog configurations (lna_core, lna_bias, lna_replica,
       lna_tank and the assembly lna_top), and the planted layout faults core_gate_via and
       top_gate_riser, which must fail the core's and the assembly's LVS. The assembly is the one
       listed cell of ``signoff/jewlna.toml``.
   * - m1
     - With enable low, an ideal 200 uA source has nowhere to go, and bank pull-ups still draw current.
     - minor
     - The benches' bias current comes from a kit PMOS mirror with its own compliance, and the bank's
       off nodes draw no static current.
     - off_current row of the function bench.
   * - m2
     - A 5 kOhm gate feed adds noise, and the turn-on follows Rg (Cin + Ct).
     - minor
     - Rg of 60 kOhm or more, turn-on budgeted at 1 us, the tone starts after settling.
     - settle row of the function bench.
   * - m3
     - A 3 dB resistive pad reads 3.08 dB at 27 C, so a pad test at 27 C cannot check the 290 K
       reference.
     - minor
     - The pad test runs at 16.85 C and again at 105 C against 1 + (L - 1) T/290.
     - ``tests/test_rfmeas.py``.
   * - m4
     - Off bank switches at VDD follow ``out`` to about 1.6 V at 1.32 V and the compression swing.
     - minor
     - Every signal-path device stays at 1.5 V or less at 1.32 V and the P1dB swing.
     - device_voltage and bank_stress rows.
   * - m5
     - Re(Zin) = wT Ls ignores Cgd and the pad, which move the Ls and Lg needed for 50 ohm.
     - minor
     - The values come from the two-port with Cgd, the pad and Cin, and Lg and Ls are re-centred on
       the extracted netlist.
     - s11 row on the extracted assembly; Lg and Ls were re-centred on the extracted blocks and
       again on the extracted assembly, as the design notes record.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 1.32 V with code 0 and ``out`` swinging 0.45 V peak, an off bank unit passes about 0.38 V
       to its switch drain. Held at VDD, the drain peaks at 1.70 V against a grounded gate and source.
       Held at ground, it swings below ground and the off switch conducts. The compression bench ran
       only at 1.2 V, so every row could pass with overstressed switches.
     - serious
     - Off bottom plates are held near mid-supply through a high-resistance path that opens when the
       bit is on. The mid-supply level comes from two matched stacks of PMOS diodes in weak inversion.
       The tank's own stress bench reads 1.36 V at 1.32 V with a 0.45 V swing.
     - bank_stress row at 1.32 V and code 0, at tt, ff_cold and ss_cold. With the divided units of
       T6 it is met.

Found by the benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2
     - With Vx at 0.3 V the cascode stays saturated until ``out`` falls to about 0.45 V, so the
       amplifier compresses at about 1 V peak on ``out`` (input P1dB -13.3 dBm at tt), not at the
       0.45 V of the budget. At 1.32 V and that swing M2's drain-source voltage reaches 1.89 V and
       the off bank switches 1.56 V.
     - serious
     - The stress is shared out where it arises, as the second round below describes: a third
       stacked device M2b with its gate at VDD divides the core's swing, and each bank unit divides
       its own off voltage with a second cap_cmim from its bottom plate to ground.
     - device_voltage and bank_stress rows at 1.32 V at tt, ff_cold and ss_cold.
   * - S3
     - Runs outside the benches: ground inductance detunes the match and brings K below 1; after
       a short power-down M1's gate recharges through Rg alone.
     - serious
     - Datasheet narrowed; circuit unchanged.
     - No bench; the datasheet states both (Ground, Enable timing).

Second round
------------

The revised plan, with the swing shared out and the blocks to be drawn, was read by reviewers who
had no part in it. Their cases rest on short ngspice runs with the kit's models outside the project
and on arithmetic on the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An rppd or wide-diode lower element under the replica puts Vx at 0.189 V at ss_cold and
       0.375 V at ff_cold.
     - serious
     - The long-channel diode with a triode shunt stays. Its shunt is now 3.75 um long, which lifts
       Vx by about 20 mV against the loss of M2's drain voltage to M2b.
     - vx row at every corner (function bench); the crossings table.
   * - T2
     - A threshold clamp is weakest at ss and -40 C, and the stress rows never ran there.
     - serious
     - No clamp. The stress rows run at 1.32 V at tt, ff_cold and ss_cold.
     - device_voltage and bank_stress rows.
   * - T3
     - A clamp strong enough for T2 (1.6 mm of PMOS) adds 1.1 pF to a tank of about 1.4 pF.
     - serious
     - No clamp on ``out``.
     - Nothing to test, since no clamp is built.
   * - T4
     - The Ls model's 2 ohm of DC resistance lifts M1's source, so an uncompensated mirror reads 18.0
       to 18.2.
     - minor
     - The 34 ohm rppd in M3's source stays.
     - mirror_ratio row at every corner.
   * - T5
     - A compression fit on the core alone puts the model's P1dB about 7 dB above the transistors'.
     - serious
     - The model's compression is fitted on the core and tank together, with M2b, the chosen code and
       the mixer load.
     - The model bench fits the cubic on a transient of the whole circuit at the chosen code with
       the mixer load, at -40 dBm and at the first level from -20 dBm up that compresses by 0.5 dB,
       and prints the model's P1dB (model.p1db_dbm) beside the p1db bench's.
   * - T6
     - M2b divides the core's swing but does not limit it, and the off bank plates span 1.73 V peak
       to peak at -10 dBm, so no hold voltage fits one switch.
     - serious
     - M2b stays for the core. Each bank unit carries a second cap_cmim of its own size from its
       bottom plate to ground, so an off plate follows about 45% of the swing instead of 84%.
     - device_voltage and bank_stress rows; the p1db and bank_stress benches print the largest
       device voltage at -10 dBm (peak_device_strong_v), which gates nothing.
   * - T7
     - M2b takes about 0.5 V of M2's headroom, so at ss, -40 C and 1.08 V M2 keeps only 0.03 to
       0.12 V above saturation.
     - serious
     - M2b is 480 um at L = 0.25 um (the kit's reverse short-channel effect gives about 60 mV less
       VGS than at 0.13 um), M2 is 480 um, and Vx sits near the bottom of its row.
     - m2_saturation row at ss_cold and ss_hot (function bench, from a probe finger set to M2's
       averaged bias).
   * - T8
     - M2b's noise was not in the budget, and the hot crossing reached 3.65 dB on the schematic.
     - serious
     - M2b's share is measured on the extraction and recorded in the design notes, the cascode
       nodes are drawn as shared diffusion, and the crossing of ff, 105 C and 1.08 V is a row.
     - nf_hot_crossing row (noise bench at ff, 105 C, 1.08 V); ``make breakdown``.
   * - C1
     - The tank's mid-supply chain is not gated by enable and draws 1.5 to 2 uA at ff and 105 C
       against the 1 uA off-current row.
     - minor
     - A 2 um PMOS on enb cuts the mid-supply stacks from VDD while disabled.
     - off_current_hot row (function bench at ff, 105 C, 1.08 V).
   * - C2
     - Extraction moves every tank code down, so ss_hot may run out of range.
     - minor
     - The fixed capacitor is re-centred on the extraction.
     - The tank code printed by every bench; the crossings table.
   * - C3
     - The cascode takes a quarter of the noise through the capacitance at the cascode node.
     - minor
     - M1, M2 and M2b are drawn in rows whose M2 and M2b fingers share the diffusion of the node
       between them, with the cascode node on one short strap per row.
     - The extracted noise breakdown in the design notes.
   * - C4
     - At the crossings the bank code sits at the ends of its range, and hot NF is the thinnest
       margin.
     - serious
     - The fixed capacitor is re-centred so that every corner and crossing picks a code in 1 to 6,
       and the hot crossings' NF is read on the extraction.
     - The crossings table; nf_hot_crossing row.

Third round: the divided bank and the longer M2b
------------------------------------------------

The change to the bank (a divider capacitor under each unit, and enable gating of the mid-supply
tap) and a channel length above the minimum for M2b were read by one more reviewer who had no part
in them, given only the specification and the plan. The reviewer ran short decks of its own on a
core built from the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M2b at L = 0.3 um adds 0.35 dB of NF at ss_hot and 0.33 dB at ff, 105 C, 1.08 V over
       L = 0.13 um, which takes the extracted hot NF to about 4.05 dB.
     - serious
     - M2b is 0.25 um long, the shortest length that keeps M2 0.1 V above saturation at ss_cold
       with Vx at 0.25 V or more, and its share is measured on the extraction.
     - nf row at every corner; nf_hot_crossing row; the noise breakdown in the design notes.
   * - D2
     - With the hold PMOS next to the bottom node, the PMOS rectifies the swing and the off node's
       mean falls from 0.66 to 0.38 V at ss_cold, 1.32 V and 1 V peak, leaving a minimum of -0.07 V.
     - minor
     - The 49 kOhm rppd already sits between the bottom node and the PMOS, which the reviewer's
       run shows keeps the mean at 0.62 V and the minimum at 0.17 V.
     - bank_stress row, which reads every bank node from the transient.
   * - D3
     - The stated reason for gating the tap cites an off-current limit that the specification does
       not state.
     - minor
     - The 1 uA limit is the project's own off_current row, and the gating is justified by it.
     - off_current and off_current_hot rows.

Revision 3: the bypass gain step
--------------------------------

The plan's third revision adds a bypass mode for strong signals, selected by ``byp``, and rows
over mismatch for the bias. It was read by one reviewer who had no part in it and worked cases by
hand. The table also holds the findings that were read in the release's netlists and runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Pulling vcas low in bypass cuts M3c, whose gate is on vcas, so the bias source's 200 uA has
       no path, the pin and M1's gate rise toward VDD, and the return through Rg takes 1.2 to
       1.4 us against the 1 us row.
     - serious
     - The bias stays on en alone. Only M2's gate is switched: a PMOS pass from vcas in the
       replica block, a pull-down on M2's side, and the 5.6 pF decoupling on M2's side. A 3 pF
       hold on vcas, first drawn so that M3c's gate would sag less when M2's side is recharged,
       was removed: it slowed vcas at enable past the fast start and left M1's bias 13% high in
       the function bench's window at ss_cold (design notes, A bias that had not settled).
     - mode_change row at every corner (mode_change bench), which also prints the bias pin
       voltage in bypass.
   * - B2
     - Turning the core's bias off in bypass puts the gate pull-down on while M1's gate swings
       about 0.6 V around 0 V at 0 dBm.
     - serious
     - M1's gate keeps its bias in bypass. The stress row covers every device on the pad, gate and
       path nodes, the bias block's pull-downs and its fast-start switch among them, and the
       0 dBm run prints the forward current of the junctions that the swing reaches.
     - bypass_stress row at tt, ff_cold and ss_cold at 1.32 V (bypass_stress bench).
   * - B3
     - A series switch whose gate is held at VDD over a channel that swings with the pad sees
       2.0 V from gate to channel at 1.32 V, and keeps only 0.38 V of drive at 1.08 V.
     - serious
     - Every bypass switch gate is fed through 50 kOhm of rppd with no decoupling. The attenuator
       sits on the pad side of the series switches and the match switch at the ground end of its
       resistor, so the switches see a fraction of the pad's swing.
     - bypass_p1db at tt and bypass_stress.
   * - B4
     - The bias rows over 10 mismatch seeds fail on the release: Vx below 0.25 V in half the
       seeds, the mirror ratio above 21 in a quarter.
     - serious
     - Built: rows of the project's own over 10 seeds at ss_cold and ss_hot on the function
       bench, M2's margin read from M2 itself, a wider replica and M2 at 0.14 um (see W2 and W3).
       Vx, vcas and M2's margin now hold at every seed. The ratio does not (W2).
     - vx_mismatch, vcas_mismatch, m2_saturation_mismatch and mirror_ratio_mismatch (function
       bench), with 3 sigma rows printed; the ratio row is listed in ``signoff/pending``.
   * - B5
     - The NF cost of the bypass was budgeted at tt only, while a loss costs more where the rest
       of the noise is hot.
     - minor
     - The cost is budgeted at 0.08 dB at ss_hot and at ff, 105 C, 1.08 V, and measured there.
     - noise bench before and after, recorded in the design notes (The bypass's cost against
       the budget): 0.053 dB at tt, 0.071 dB at ss_hot and 0.059 dB at ff, 105 C, 1.08 V.
   * - V1
     - With M1's gate at its bias and M2 off, M1 sits in triode with its whole channel under the
       gate. The pad then carries too much capacitance for a resistive match: the best shunt
       resistor at the pad gives about -8 dB at tt (-6.7 dB in the reviewer's simplified deck),
       and no resistor at the gate does better.
     - serious
     - 70% of Cex is switched out in bypass by a switch in series with it (M1's finger, 240 um),
       which brings the pad's susceptance back near the amplifier's, and a 430 ohm match element
       gives the real part. Found at the same time by the project's own runs, before the
       reviewer's report.
     - bypass_s11 row at every corner (rf_bypass bench, extracted).
   * - V2
     - A four times larger M3 may not close the mirror ratio row over mismatch, because the
       release's spread points to an offset at the slow corners as well as to M3's sigma.
     - serious
     - Confirmed. The offset was the fast start releasing M1's gate before ref settled (held
       1.5 times longer now), and the four-section mirror missed the row too (W2).
     - mirror_ratio_mismatch, listed in ``signoff/pending``; design notes (The mirror ratio over
       mismatch).
   * - V3
     - A PMOS copy of the bias current needs its own diode branch, about 1 mW, and would break
       the bypass power row if it stayed on in bypass.
     - minor
     - Confirmed: the copy drew 6.22 mW at tt. It was cut in bypass, where the pin fed one
       section straight (0.287 mW), and it is not in the release (W6).
     - Design notes (The mirror ratio over mismatch, attempt 3).
   * - V4
     - At 105 C the kit's diode to vss passes about 0.43 mA at -0.7 V, and a 20 um switch's
       junctions about 0.1 mA, so the pad's swing is rectified when hot.
     - minor
     - The switches sit where the swing is attenuated. The 0 dBm run prints the forward current
       of the diode and of a 4 um switch junction at the largest forward voltage; the stress rows
       stay at tt, ff_cold and ss_cold, where the plan puts them, and the hot case is not run.
     - bypass_stress bench (diode_forward_ua, junction_forward_ua, printed).
   * - V5
     - In the amplifier mode or with en low at 0 dBm, an off switch on the pad sees its channel
       fall to -0.7 V with its gate at 0 V and conducts on the negative peaks.
     - minor
     - Inputs above the amplifier's P1dB are not a supported state of the amplifier mode (the
       datasheet's largest safe input). No off switch sits on the pad: the attenuator and the
       match resistor come first. No fix beyond that.
     - No run; the datasheet states the largest safe input in the amplifier mode.
   * - V6
     - The CPU budget of the bias rows over 10 seeds at two corners is 2400 s, not 2000 s.
     - minor
     - Noted. The rows are not built yet.
     - The closing time of CI.
   * - N1
     - The compression bench reads 10 to 30 ns after the tone starts, before the gate feed and
       the cascode gate could settle.
     - minor
     - None needed: the review's own run held -20 dBm for 1.5 us at tt and read 24.998 dB in the
       bench's window against 25.000 dB at the end. Not rerun here.
     - p1db row.
   * - N2
     - The model's cubic is fitted at P1dB, so its IIP3 sits 9.6 dB above its P1dB, while the
       transistors' sits about 15 dB above.
     - minor
     - The model bench prints the model's IIP3 beside the transistors' in both modes, and the
       datasheet states the difference.
     - model bench (iip3_dbm, circuit_iip3_dbm and the bypass pair).
   * - N3
     - The coil model's series resistance was both its loss at 2.45 GHz and its dc resistance
       (1.44 ohm for Ls), while a 1.4 nH bond wire or down-bond has 0.1 to 0.3 ohm, which moves
       the mirror ratio by about 5%.
     - serious
     - The coil model sets its dc resistance apart (``rdc``). Ls is 0.2 ohm at dc, and M3's
       degeneration, which balanced the old 1.44 ohm, is removed. The ratio was read at 0.1 and
       0.3 ohm at the four corners.
     - mirror_ratio row at every corner; the datasheet's application note (Ls and the mirror
       ratio).
   * - N4
     - ``make`` on a fresh clone stops, because the benches find no extracted assembly.
     - minor
     - The main target builds the GDS and the extraction first.
     - ``make`` in a fresh clone.
   * - N5
     - The bias block's degeneration comment said 34 ohm and 16 times Ls's dc resistance, while
       the kit's formula gives about 25 ohm for 10 by 0.7 um.
     - minor
     - The degeneration is removed (N3), and the comment with it.
     - Read in ``ip/lna_bias.sp``.

Revision 3, built: the bias over mismatch and a quieter amplifier
-----------------------------------------------------------------

Before the bias rows over mismatch were built, the proposed change (a cascoded long-channel copy of
the pin current into four M3 sections, three of them cut in bypass, M2r four times wider, a wider
M2b, and 8 um fingers on M1) was read by one reviewer who had no part in it, given only the
specification and the plan. The reviewer ran short ngspice decks of its own with the kit's models
and mismatch libraries, outside the project, and estimated the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - 8 um fingers on M1 with M3 left at 4 um: the kit gives 1.20 times the current per um, so
       the ratio reads 23.5 to 24.6 at every corner and M1 draws 4.8 mA.
     - serious
     - M1 stays at 4 um. The lever was measured with M3 at M1's finger in hand-edited copies
       (0.36 dB less NF at tt), and needs the mirror and its bypass feed planned again.
     - mirror_ratio row at every corner; design notes (Noise levers).
   * - W2
     - The kit draws a length error (2 nm sigma) and a width error for each instance whatever
       its area, so at L = 0.13 um one instance moves by 2.5% of current. M1 as one instance
       alone gives 2.7% of ratio sigma, and the whole change 3.3% at tt over 30 seeds (3 of the
       first 10 outside 19 to 21). Vx's sigma only falls from 3.2 to 2.7 mV.
     - serious
     - M2r is drawn in twelve fingers, each its own instance in the extraction, and the M3
       sections' fingers are instances too. M1 and M2 stay one instance each, since the RF model
       adds a fixed gate resistance to each (as three row instances NF read 0.87 dB lower). Vx,
       vcas and M2's margin hold over the seeds; the ratio row is missed after five attempts.
     - The four mismatch rows; ``signoff/pending``; design notes (The mirror ratio over
       mismatch).
   * - W3
     - Raising Vx breaks vcas at ss_cold: vcas is 0.894 V at Vx = 0.25 V and 0.916 V at 0.27 V,
       so the window there is about 5 mV wide, and a wider M2r raises Vx more at ss_cold than at
       ss_hot.
     - serious
     - M2 at 0.14 um, where the kit's reverse short-channel effect takes 9 mV off its VGS at
       ss_cold, and the replica's lower diode and shunt re-centred so that Vx sits 6 mV higher at
       ss_hot than at ss_cold (0.262 and 0.269 V nominal).
     - vcas_mismatch and vx_mismatch rows.
   * - W4
     - An uncascoded long-channel copy chain moves the ratio with supply and corner: 18.9 at
       ss_cold to 21.8 at ff_cold, and 19.7 to 21.2 over 1.08 to 1.32 V at tt.
     - serious
     - The copies were cascoded in the four-section mirror (its ratio read 19.85 to 20.97 over
       the corners). That mirror is not in the release.
     - Design notes (The mirror ratio over mismatch, attempt 3).
   * - W5
     - In bypass the pin current routed into the remaining section through a 10 um PMOS puts
       the pin at 0.84 V at ss_cold.
     - serious
     - In the four-section mirror ref was closed onto the pin by a sense switch, so the pin sat
       at M3's VGS (0.667 V at ss_cold). The release's mirror keeps the pin on M3's gate in both
       modes.
     - mode_change bench (pin voltage printed in bypass).
   * - W6
     - The new branches draw about 0.83 mA, so typical power lands near 6.07 mW.
     - minor
     - Confirmed at 6.22 mW at tt. The release keeps the single reference.
     - supply_power row; design notes (The mirror ratio over mismatch).

