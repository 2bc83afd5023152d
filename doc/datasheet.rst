jewlna datasheet
================

Design
------

jewlna is the 2.45 GHz receive low-noise amplifier of a wireless microcontroller's radio on IHP
SG13G2, built from sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It is an inductively
degenerated cascode with an extra capacitor Cex across the input device's gate and source, sized by
power-constrained simultaneous noise and input matching (PCSNIM): at a fixed 4 mA, Cex sets the
total gate capacitance so that the optimum source impedance has a 50 ohm real part, Ls sets the real
part of the input impedance, and Lg resonates the gate. The optimum source reflection then lies on
the conjugate of the input reflection. A third stacked device M2b, with its gate at VDD, shares the
output swing with the cascode M2. The output is an LC tank with a 3-bit cap_cmim fine-tune bank,
loaded by the gate of the following mixer transconductor.

For strong signals the static pin ``byp`` selects a bypass gain step. M2's gate is then pulled low,
so M1, M2 and M2b carry no drain current while the bias stays on, and 70% of Cex is switched out.
A passive path from the pad to the tank node (a 560 ohm attenuator, two series switches with a
grounded middle in the amplifier mode, and a 20 um cap_cmim into out) gives about -5 dB, and a
430 ohm match element at the pad supplies the input's real part. The mixer sees the tank node in
both modes, and the tank code is the same.

::

    rf ──Lg──┬── pad ──Cin──┬── gate ──┤M1├── src ──Ls── vss
             │              │     └──Cex──────┘
        ESD, pad       Rg (lna_bias)        ┤M2├── vcas (lna_replica)
             │              │                 │
            vss     M3 mirror, enable        ┤M2b├── vdd
                                              │
                                             out ──┬── tank coil ── vdd
                                                   ├── lna_tank (tune2:0, enb, RL)
                                                   ├── mixer gate
    pad ── attenuator ── series switches ── c2 ────┘  (lna_bypass, byp and en)
     └── match resistor ── switch ── vss

The circuit is five hand-written SPICE blocks under ``ip/`` (cascode core, mirror bias, replica
stack, tank and bypass), each drawn by its own klayout.db script under ``layout/``, and the
assembly (``ip/lna_top.sp``, ``layout/lna_top.py``) that joins them with the RF pad, its 2 kV diode
pair and the supply and ground straps. Lg, Ls and the tank coil are lumped models outside the assembly. The
real-number model is ``model/jewlna_model.sv``.

.. image:: images/lna_top.png

The assembly is 73,576 um2 (DRC and LVS clean in ``signoff run signoff/lna_top.toml``). The pad is
the kit's 80 um bondpad on topmetal2 over topmetal1, centred above the core's input capacitor, with
the kit's diodevdd_2kv and diodevss_2kv on its left and the bypass block beside it. The bias and
replica blocks sit mirrored below the core, and the tank to its right.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - rf
     - in
     - 0 V DC, 50 ohm
     - reference plane for S11, NF and Gamma_opt
   * - out
     - out
     - VDD DC
     - tank node, loaded by the mixer transconductor
   * - ibias
     - in
     - 200 uA into the pin at 0.4 to 0.7 V while enabled
     - bias current from the radio's bias generator
   * - en
     - in
     - 1.2 V CMOS
     - 1 enables, 0 opens the ibias path and every branch current
   * - byp
     - in
     - 1.2 V CMOS
     - 1 selects the bypass gain step while en is high, 0 the amplifier
   * - tune2:0
     - in
     - 1.2 V CMOS
     - tank code, binary, chosen once per corner
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - ideal at the pins (datasheet, Ground)

Modes
-----

.. list-table::
   :header-rows: 1

   * - en
     - byp
     - Bias (mirror, replica)
     - M2's gate
     - Bypass path
   * - 0
     - x
     - off, every branch open
     - low
     - off
   * - 1
     - 0
     - on
     - vcas (amplifier)
     - off, its middle node grounded
   * - 1
     - 1
     - on
     - low, so M1, M2 and M2b carry no drain current
     - on

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/jewlna.toml`` (values.csv of the run that
``.ci/run`` made on this release), on the extracted assembly (the five blocks, the wires between
them, the pad's plate and its diodes) with the coils lumped, unless the source column says model.
The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, wcs passives), ff_cold (1.32 V, -40 C, bcs
passives) and ss_cold (1.08 V, -40 C, wcs passives). Minimum and maximum are over those corners,
and typical is tt. The stress rows run at 1.32 V at tt, ff_cold and ss_cold.

Amplifier (en = 1, byp = 0)

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 14 14

   * - Parameter (bench)
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - NF from 50 ohm at 290 K, 2.40 to 2.48 GHz (noise)
     - 2.22
     - 2.78 to 2.88
     - 3.69
     - dB
     - extracted
     - 4.0 (stretch 3.0 at tt)
   * - S11, 2.40 to 2.48 GHz (rf)
     - -14.2
     - -13.5 to -12.7
     - -12.4
     - dB
     - extracted
     - -8
   * - gain, available source voltage to mixer gate, 2.45 GHz (rf)
     - 24.7
     - 25.9
     - 26.8
     - dB
     - extracted
     - 12
   * - abs(Gamma_opt - conj(Gamma_in)), 2.45 GHz (noise)
     - 0.088
     - 0.103
     - 0.123
     -
     - extracted
     - 0.25
   * - least Rollett K, 0.1 to 10 GHz (rf)
     - 6.33
     - 7.88
     -
     -
     - extracted
     - above 1
   * - largest abs(Delta), 0.1 to 10 GHz (rf)
     -
     - 0.909
     - 0.920
     -
     - extracted
     - below 1
   * - supply power with the bias current (function)
     -
     - 5.09
     -
     - mW
     - extracted
     - 10.4
   * - input P1dB, single tone (p1db)
     -
     - -19.9
     -
     - dBm
     - extracted
     - -25
   * - IIP3, tones at 2.44 and 2.45 GHz (iip3)
     -
     - -5.1
     -
     - dBm
     - extracted
     - -12 (stretch)
   * - mirror ratio (function)
     - 20.08
     - 20.29
     - 20.31
     -
     - extracted
     - 19 to 21
   * - enable to settled bias, from start-up (function)
     - 77
     - 95
     - 136
     - ns
     - extracted
     - 1000
   * - current with enable low (function)
     - 0.001
     - 0.014
     - 0.045
     - uA
     - extracted
     - 1
   * - model gain at 2.45 GHz (model)
     - 24.73
     - 25.89
     - 26.81
     - dB
     - model
     - 12
   * - model gain minus transistor gain (model)
     - -0.012
     - -0.009
     - -0.007
     - dB
     - model
     - -0.5 to 0.5
   * - model input P1dB (model)
     - -21.2
     - -19.8
     - -18.7
     - dBm
     - model
     - printed

Bypass (en = 1, byp = 1)

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 14 14

   * - Parameter (bench)
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - S11, 2.40 to 2.48 GHz (rf_bypass)
     - -13.2
     - -12.8 to -10.4
     - -9.6
     - dB
     - extracted
     - -8
   * - gain, available source voltage to mixer gate, 2.45 GHz (rf_bypass)
     - -5.64
     - -5.08
     - -4.79
     - dB
     - extracted
     - -10 to 0
   * - least Rollett K, 0.1 to 10 GHz (rf_bypass)
     - 23.7
     - 26.0
     -
     -
     - extracted
     - above 1
   * - largest abs(Delta), 0.1 to 10 GHz (rf_bypass)
     -
     - 0.912
     - 0.922
     -
     - extracted
     - below 1
   * - NF from 50 ohm at 290 K, 2.40 to 2.48 GHz (noise_bypass)
     -
     - 17.8 to 18.1
     -
     - dB
     - extracted
     - 20 (printed)
   * - input P1dB, single tone (p1db_bypass)
     -
     - above 3.0
     -
     - dBm
     - extracted
     - -5
   * - IIP3, tones at 2.44 and 2.45 GHz (model bench, circuit)
     -
     - 4.4
     -
     - dBm
     - extracted
     - printed
   * - largest device voltage at 0 dBm and 1.32 V (bypass_stress)
     - 1.447
     - 1.464
     - 1.469
     - V
     - extracted
     - 1.5
   * - supply power with the bias current (mode_change)
     -
     - 0.286
     -
     - mW
     - extracted
     - 0.5
   * - bias pin voltage in bypass (mode_change)
     - 0.560
     - 0.583
     - 0.666
     - V
     - extracted
     - 0.4 to 0.7 (printed)
   * - time from a byp edge to the gain within 1 dB (mode_change)
     - 53
     - 82
     - 159
     - ns
     - extracted
     - 1000
   * - model gain minus transistor gain in bypass (model)
     - -0.0002
     - -0.0002
     - 0.001
     - dB
     - model
     - -0.5 to 0.5

The bypass's P1dB lies above the top of its sweep: up to +3 dBm its gain stays within 1 dB of its
small-signal value (p1db_bypass at tt). The schematic figures and the crossings outside the four
corners are in the README and in ``doc/crossings.rst``. At 1.32 V and input P1dB no device of the
amplifier sees more than 1.39 V (ff_cold, bank_stress).

Bias over mismatch

The bias rows also run over 10 fixed mismatch seeds at ss_cold and ss_hot on the function bench,
where they are scarcest. The table gives the least and largest sample, and the mean and 3 sigma
band of the ten, from the same run. Every sample holds Vx, vcas and M2's margin. The mirror ratio
misses its window in 4 of the 20 samples and stands in ``signoff/pending``: its spread is set by
the kit's one length draw for the whole of M1, which the mirror's own area does not reach (design
notes, The mirror ratio over mismatch).

.. list-table::
   :header-rows: 1
   :widths: 30 10 18 16 16 10

   * - Parameter (function, 10 seeds)
     - Corner
     - Least to largest
     - Mean (sigma)
     - Mean - 3 sigma to mean + 3 sigma
     - Limit
   * - cascode node Vx (V)
     - ss_cold
     - 0.2573 to 0.2682
     - 0.2611 (0.0034)
     - 0.2508 to 0.2715
     - 0.25 to 0.35
   * - cascode node Vx (V)
     - ss_hot
     - 0.2636 to 0.2750
     - 0.2679 (0.0035)
     - 0.2573 to 0.2784
     - 0.25 to 0.35
   * - vcas (V)
     - ss_cold
     - 0.8935 to 0.8971
     - 0.8954 (0.0013)
     - 0.8916 to 0.8992
     - 0.9 or less
   * - M2 above its saturation voltage (V)
     - ss_cold
     - 0.1093 to 0.1171
     - 0.1125 (0.0025)
     - 0.1052 to 0.1199
     - 0.1 or more
   * - M2 above its saturation voltage (V)
     - ss_hot
     - 0.1228 to 0.1311
     - 0.1266 (0.0026)
     - 0.1188 to 0.1343
     - 0.1 or more
   * - mirror ratio
     - ss_cold
     - 17.82 to 21.88
     - 20.25 (1.02)
     - 17.20 to 23.31
     - 19 to 21, missed
   * - mirror ratio
     - ss_hot
     - 18.36 to 21.78
     - 20.42 (0.85)
     - 17.85 to 22.98
     - 19 to 21, missed

Noise stretch targets

The project's own stretch targets (2.4 dB at tt, 3.2 dB at ss_hot and at ff, 105 C, 1.08 V) are
not met: 2.78 to 2.88 dB at tt, 3.54 to 3.69 dB at ss_hot and 3.56 to 3.68 dB at the crossing,
from the same run. The noise breakdown at 2.45 GHz (``make breakdown`` and the same bench at
ss_hot, on this release) gives F - 1 = 0.923 at tt (M1 0.484, M2 0.155, M2b 0.147, the rest 0.137)
and 1.305 at ss_hot (M1 0.642, M2 0.221, M2b 0.251), against 0.920 and 1.305 on the release before
this one. The levers were measured one by one and only the 8 um finger moves the figure
by more than 0.1 dB (Finger split, below, and the design notes, Noise levers).

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make datasheet``) from the run folders of
the ``signoff run`` that ``.ci/run`` made on this release (the extracted assembly), of the sweeps in
``benches/datasheet.toml`` and of the block benches in ``benches/blocks.toml``. The gain of both
modes against input power comes from the p1db and p1db_bypass benches at tt.

.. image:: images/nf.png
.. image:: images/s11_gain.png
.. image:: images/compression.png
.. image:: images/modes.png
.. image:: images/smith.png
.. image:: images/tank.png
.. image:: images/gmid.png

The tank picture holds the tt run of the tank bench alone (the extracted tank with a stand-in for
the core), which is the only corner run of that bench. With its stand-in it picks code 4 at tt,
one above the whole circuit's 3. The picture of the assembly is under
Design, and those of the five blocks are in the README.

Changes from the source design
------------------------------

The source design is the 0.25 um, 1 V cascode of "The Study on Design of the CMOS Cascode LNA"
(section 2.2). Three choices differ on this process, each shown by a sweep at tt
(``signoff sim benches/datasheet.toml BENCH --corner tt``).

Bias point (sweep_bias)
   M1 runs at 16.7 uA/um (240 um at 4 mA, gm/Id 11.2 S/A), where its NFmin is 1.47 dB. The least
   NFmin, 1.38 dB, lies at 50 uA/um, but M3 at that density needs 0.79 V of gate voltage at ss and
   -40 C, above the bias pin's 0.7 V compliance. The sweep gives up about 0.1 dB of NFmin for the
   pin's headroom.

.. image:: images/sweep_bias.png

Finger split (sweep_fingers)
   At 4 mA and 240 um, NFmin is 2.30, 1.79, 1.47 and 1.25 dB with fingers of 1, 2, 4 and 8 um,
   because the RF model's gate and substrate resistances scale with the finger count. M1 and M2 use
   the 4 um fingers that the block table of "jewlna architecture" (Blocks) sets. 8 um fingers give
   0.23 dB less NFmin here, and on the extracted assembly, redrawn with M1, M2, M2b and the Cex
   switch in 8 um fingers and M3 in M1's finger, 0.36 dB less NF at tt and 0.41 dB less at ss_hot
   (design notes, Noise levers). This release keeps 4 um. M3 must be M1's finger (with 8 um on M1
   alone the ratio reads 23.5 to 24.6), and the scaled mirror that the plan asks for feeds one
   12 um section with the pin's 200 uA in bypass, at M1's current density, which is one and a half
   8 um fingers. The wider finger needs
   the mirror and its bypass feed planned again, and it gives up 1.6 dB of P1dB.

.. image:: images/sweep_fingers.png

Ls against Cex (sweep_cex)
   With M1's drain on an ideal node, each Cex from none to twice 235 fF (one 12.45 um square, the
   Cex drawn before the bypass) gets the Ls and Lg
   that give a 50 ohm input at 2.45 GHz through the drawn pad (its extracted 100 fF and its diode
   pair). Without Cex, Ls is 1.15 nH, NF 2.02 dB and the Gamma error 0.37. At the drawn Cex, Ls is
   1.45 nH, NF 1.80 dB and the Gamma error 0.099, the least of the sweep; half the drawn Cex gives
   the least NF (1.75 dB) at a Gamma error of 0.139. This process's fT makes wT*Ls reach 50 ohm with
   a small Ls, so Cex is what brings Gamma_opt onto conj(Gamma_in). The drawn Cex is 85% of the
   area that suited the 100 fF pad of the plan: on the whole extracted circuit it gave 0.1 dB less NF
   at ss_hot than the earlier size, with the Gamma error inside its 0.12 budget (design notes,
   Re-centring on the assembly). The drawn Ls and Lg (1.4 and 6.4 nH) differ from the sweep's
   because the sweep leaves out the cascode, Rg and the wires. With the bypass, Cex is drawn as a
   6.5 um square across M1 and a 9.9 um square in series with the 240 um switch that removes it
   in bypass. Their area is 90% of the single square's, and the switch's junctions bring the
   total back near 235 fF in the amplifier mode (design notes, The bypass's cost in the amplifier
   mode). The sweep was not rerun with the split Cex.

.. image:: images/sweep_cex.png

Application notes
-----------------

Lg
   Lg is 6.4 nH of Q 40, more than a bond wire alone gives (about 1 nH/mm). It stands for the bond
   wire, the package lead and a series inductor on the board, whose sum must be 6.4 nH at the rf
   reference plane. Lg and Ls are re-centred on the extracted assembly, so a board that moves them
   moves S11 and the Gamma error first.

Ls and the mirror ratio
   The Ls model carries its 2.45 GHz loss (2*pi*f*L/Q, 1.44 ohm at 1.4 nH and Q 15) apart from its
   dc resistance, which is 0.2 ohm, the middle of the 0.1 to 0.3 ohm that a 1.4 nH bond wire or
   down-bond has. M3's source sits on vss, so the mirror ratio follows Ls's dc resistance only
   through M1's source drop (under 1.2 mV). At tt the ratio reads 20.27 at 0.1 ohm and 20.07 at
   0.3 ohm, over the four corners 19.75 to 20.32 at those two ends and 19.85 to 20.21 at 0.2 ohm
   (dc operating point of the function bench's extracted netlists). A down-bond outside that
   range moves the ratio by about 5% an ohm.

Ground
   Every figure holds with vdd and vss ideal at the pins and Ls returned to the ground of the rf
   source. Inductance between the chip's vss and that ground, whether Ls shares it or has a
   down-bond of its own, detunes the input match and brings Rollett K below 1, so it is not a
   supported state.

Largest safe input
   In the amplifier mode the largest device voltage at 1.32 V is 1.39 V at input P1dB and
   reaches 1.59 V at -10 dBm (ss_cold, bank_stress), above the 1.5 V rating, so inputs above P1dB
   (about -20 dBm) are not a supported state of that mode. In bypass every device on the pad,
   gate and path nodes stays at or under 1.47 V at 0 dBm and 1.32 V (bypass_stress at tt,
   ff_cold and ss_cold), so inputs up to 0 dBm are served by the bypass.

Switching between the modes
   The amplifier holds its gain up to about -20 dBm (P1dB). In bypass the NF is about 18 dB and
   the gain about -5 dB, which with the mixer's own noise behind it puts the bypass's floor near
   -75 dBm in a 1 MHz channel ("jewlna architecture", Bypass gain step), so the two modes overlap
   by more than 40 dB. The radio's gain control can switch with hysteresis anywhere between -35
   and -25 dBm, for example to bypass above -25 dBm and back below -35 dBm. A change takes at most
   159 ns (mode_change, ss_cold) until the gain lies within 1 dB of the new mode's, and en
   low opens every branch whatever byp is.

Model linearity
   The model compresses with a cubic fitted at its P1dB, so its IIP3 lies 9.6 dB above its P1dB,
   while the transistors' lies about 15 dB above in the amplifier mode. At tt the model gives
   -10.2 dBm against the circuit's -5.2 dBm, and in bypass +12.6 dBm
   against +4.5 dBm (model bench). The model is therefore pessimistic for
   intermodulation in the amplifier mode and optimistic in bypass, and a system simulation that
   needs IIP3 should take the circuit's figure.

Enable timing
   After en rises from a power-down of several microseconds, M1's current comes within 10% of its
   final value within 140 ns at every corner (136 ns at ss_cold, function bench, which enables
   from start-up) and the gain follows. vcas settles before the fast start releases M1's gate,
   and M1's current in the bench's window lies within 2.5% of its dc value (design notes, A bias
   that had not settled). After a shorter power-down the fast start's delay has not re-armed,
   M1's gate recharges through Rg alone, and the current and the gain fail the 1 us settle limit.
   The model holds its output at zero while en is low and comes within 10% of its final gain 1 us
   after en rises, the settle row's limit, as the circuit does after a long power-down.

Tank code
   The code is chosen once per corner, as the code of largest gain at 2.44 GHz with the mixer load
   on out. The benches chose 3 at tt, 1 at ss_hot and ss_cold and 6 at ff_cold, so one code of
   margin is left at each end.

Two-port for system simulation
   ``make touchstone`` writes ``build/jewlna_tt.s2p``, the two-port from rf to out with the noise
   parameters of the noise bench at tt, from the extracted assembly.
