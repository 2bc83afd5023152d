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
     - later work: the model bench is not built yet and stands in the pending list.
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
     - gmid bench (``make gmid``) and the operating point printed by the function bench. The
       datasheet curve is later work.
   * - R7
     - A configuration of kind models runs no DRC, LVS or PEX, so no drawn layout is ever checked.
     - serious
     - Each drawn block gets a configuration of kind analog, and the assembly is drawn last and
       replaces the blocks as the listed cell.
     - later work: no block is drawn yet, and every layout stands in the pending list.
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
     - s11 row; re-centring after extraction is later work.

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
     - bank_stress row at 1.32 V and code 0, at tt and ff_cold. It still misses (1.56 V) because the
       amplifier compresses at a larger swing than the case assumed, as S2 describes.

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
     - Open. A higher Vx, so that the cascode limits the swing near 0.5 V, or a swing limit ahead of
       the bank changes the architecture, and it must be reviewed before it is built.
     - device_voltage and bank_stress rows, both in the pending list.
