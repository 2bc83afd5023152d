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

::

    rf ──Lg──┬── pad ──Cin──┬── gate ──┤M1├── src ──Ls── vss
             │              │     └──Cex──────┘
        ESD, pad       Rg (lna_bias)        ┤M2├── vcas (lna_replica)
             │              │                 │
            vss     M3 mirror, enable        ┤M2b├── vdd
                                              │
                                             out ──┬── tank coil ── vdd
                                                   ├── lna_tank (tune2:0, enb, RL)
                                                   └── mixer gate

The circuit is four hand-written SPICE blocks under ``ip/`` (cascode core, mirror bias, replica
stack and tank), each drawn by its own klayout.db script under ``layout/``, and the assembly
(``ip/lna_top.sp``, ``layout/lna_top.py``) that joins them with the RF pad, its 2 kV diode pair and
the supply and ground straps. Lg, Ls and the tank coil are lumped models outside the assembly. The
real-number model is ``model/jewlna_model.sv``.

.. image:: images/lna_top.png

The assembly is 69,326 um2 (DRC and LVS clean in ``signoff run signoff/lna_top.toml``). The pad is
the kit's 80 um bondpad on topmetal2 over topmetal1, centred above the core's input capacitor, with
the kit's diodevdd_2kv and diodevss_2kv on its left. The bias and replica blocks sit mirrored below
the core, and the tank to its right.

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
   * - tune2:0
     - in
     - 1.2 V CMOS
     - tank code, binary, chosen once per corner
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/jewlna.toml`` (values.csv of that run), on the
extracted assembly (the four blocks, the wires between them, the pad's plate and its diodes) with
the coils lumped, unless the source column says model. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V,
105 C, wcs passives), ff_cold (1.32 V, -40 C, bcs passives) and ss_cold (1.08 V, -40 C, wcs
passives). Minimum and maximum are over those corners, and typical is tt.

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
     - 2.17
     - 2.73 to 2.82
     - 3.62
     - dB
     - extracted
     - 4.0 (stretch 3.0 at tt)
   * - S11, 2.40 to 2.48 GHz (rf)
     - -14.8
     - -14.2 to -13.1
     - -12.6
     - dB
     - extracted
     - -8
   * - gain, available source voltage to mixer gate, 2.45 GHz (rf)
     - 25.0
     - 26.2
     - 27.1
     - dB
     - extracted
     - 12
   * - abs(Gamma_opt - conj(Gamma_in)), 2.45 GHz (noise)
     - 0.074
     - 0.091
     - 0.115
     -
     - extracted
     - 0.25
   * - least Rollett K, 0.1 to 10 GHz (rf)
     - 6.15
     - 7.70
     -
     -
     - extracted
     - above 1
   * - largest abs(Delta), 0.1 to 10 GHz (rf)
     -
     - 0.906
     - 0.917
     -
     - extracted
     - below 1
   * - supply power with the bias current (function)
     -
     - 5.11
     -
     - mW
     - extracted
     - 10.4
   * - input P1dB, single tone (p1db)
     -
     - -20.4
     -
     - dBm
     - extracted
     - -25
   * - IIP3, tones at 2.44 and 2.45 GHz (iip3)
     -
     - -5.4
     -
     - dBm
     - extracted
     - -12 (stretch)
   * - enable to settled bias (function)
     - 36
     - 43
     - 88
     - ns
     - extracted
     - 1000
   * - current with enable low (function)
     -
     - 0.004
     - 0.012
     - uA
     - extracted
     - 1
   * - model gain at 2.45 GHz (model)
     - 24.97
     - 26.16
     - 27.13
     - dB
     - model
     - 12
   * - model gain minus transistor gain (model)
     - -0.014
     - -0.011
     - -0.009
     - dB
     - model
     - -0.5 to 0.5
   * - model input P1dB (model)
     - -21.7
     - -20.5
     - -19.5
     - dBm
     - model
     - printed

The schematic figures and the crossings outside the four corners are in the README and in
``doc/crossings.rst``. At 1.32 V and input P1dB no device sees more than 1.39 V (ff_cold).

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make datasheet``) from the run folders of
the last ``signoff run`` (the extracted assembly), of the sweeps in ``benches/datasheet.toml`` and of
the block benches in ``benches/blocks.toml``.

.. image:: images/nf.png
.. image:: images/s11_gain.png
.. image:: images/compression.png
.. image:: images/smith.png
.. image:: images/tank.png
.. image:: images/gmid.png

The tank picture holds the tt run of the tank bench alone (the extracted tank with a stand-in for
the core), which is the only corner run of that bench. With its stand-in it picks code 2 at tt,
one below the whole circuit's 3. The picture of the assembly is under
Design, and those of the four blocks are in the README.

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
   0.23 dB less NFmin here, and an earlier run of the whole circuit gave 0.24 dB less Fmin with
   them (design notes, Finger width), so the wider finger is a choice still open.

.. image:: images/sweep_fingers.png

Ls against Cex (sweep_cex)
   With M1's drain on an ideal node, each Cex from none to twice the drawn 235 fF gets the Ls and Lg
   that give a 50 ohm input at 2.45 GHz through the drawn pad (its extracted 100 fF and its diode
   pair). Without Cex, Ls is 1.15 nH, NF 2.02 dB and the Gamma error 0.37. At the drawn Cex, Ls is
   1.45 nH, NF 1.80 dB and the Gamma error 0.099, the least of the sweep; half the drawn Cex gives
   the least NF (1.75 dB) at a Gamma error of 0.139. This process's fT makes wT*Ls reach 50 ohm with
   a small Ls, so Cex is what brings Gamma_opt onto conj(Gamma_in). The drawn Cex is 85% of the
   area that suited the 100 fF pad of the plan: on the whole extracted circuit it gave 0.1 dB less NF
   at ss_hot than the earlier size, with the Gamma error inside its 0.12 budget (design notes,
   Re-centring on the assembly). The drawn Ls and Lg (1.4 and 6.4 nH) differ from the sweep's
   because the sweep leaves out the cascode, Rg and the wires.

.. image:: images/sweep_cex.png

Application notes
-----------------

Lg
   Lg is 6.4 nH of Q 40, more than a bond wire alone gives (about 1 nH/mm). It stands for the bond
   wire, the package lead and a series inductor on the board, whose sum must be 6.4 nH at the rf
   reference plane. Lg and Ls are re-centred on the extracted assembly, so a board that moves them
   moves S11 and the Gamma error first.

Ls and the mirror ratio
   The Ls model carries 2*pi*f*L/Q of series resistance (1.44 ohm at 1.4 nH and Q 15), which is
   also its DC resistance in simulation. M1's source drop is matched by M3's degeneration (about
   23 ohm at ratio 20), so a real Ls with a different DC resistance moves the mirror ratio. Worked
   by hand from gm/Id of 11 S/A at 4 mA, each ohm of difference moves M1's source by about 4 mV and
   its current by about 4%. No bench sweeps it. The
   function bench's mirror ratio of 20.27 to 20.54 holds for the modelled resistance only.

Largest safe input
   At 1.32 V the largest device voltage is 1.39 V at input P1dB and reaches 1.59 V at -10 dBm
   (ss_cold, bank_stress), above the 1.5 V rating. Inputs above P1dB (about -20 dBm) are not safe
   for long. The bypass gain step of later work serves strong blockers.

Enable timing
   After en rises, the bias settles within 90 ns at every corner (function bench) and the gain
   follows. The model holds its output at zero while en is low and comes within 10% of its final
   gain 1 us after en rises, the settle row's limit.

Tank code
   The code is chosen once per corner, as the code of largest gain at 2.44 GHz with the mixer load
   on out. The benches chose 3 at tt, 1 at ss_hot and ss_cold and 6 at ff_cold, so one code of
   margin is left at each end.

Two-port for system simulation
   ``make touchstone`` writes ``build/jewlna_tt.s2p``, the two-port from rf to out with the noise
   parameters of the noise bench at tt, from the extracted assembly.
