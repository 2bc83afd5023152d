Crossings
=========

The four corners of the sign-off (tt, ss_hot, ff_cold and ss_cold) leave out three crossings that
the specification's ranges allow: fast devices hot at the low supply, fast devices cold at the high
supply with the passives slow (wcs), and slow devices hot with the passives fast (bcs). Each block's
shortest bench and the whole circuit's function, noise and rf benches ran once at each of them,
outside CI, with ``signoff sim benches/crossings.toml BENCH --corner NAME``. The configuration
``benches/crossings.toml`` adds the three corners to the sign-off configuration and changes nothing
else. The device voltage comes from the bank_stress bench with ``--at vdd=1.32``.

Every figure below is from the extraction of the four drawn blocks, with the wires between the
blocks and the 100 fF pad still estimated, on the sizing of this release (Lg 6.4 nH, Ls 1.35 nH,
fixed tank capacitor 480 fF). The tank's own bench uses a stand-in for the core (0.41 pF in
parallel with 1.64 kOhm).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (bench)
     - ff, 105 C, 1.08 V, bcs
     - ff, -40 C, 1.32 V, wcs
     - ss, 105 C, 1.08 V, bcs
   * - Vx (function)
     - 0.266 V
     - 0.308 V
     - 0.271 V
   * - vcas (function)
     - 0.713 V
     - 0.836 V
     - 0.837 V
   * - M2 above saturation (function)
     - 0.210 V
     - 0.371 V
     - 0.127 V
   * - mirror ratio (function)
     - 20.54
     - 20.53
     - 19.74
   * - current with enable low (function)
     - 0.397 uA
     - 0.006 uA
     - 0.011 uA
   * - enable to settled bias (function)
     - 44 ns
     - 74 ns
     - 88 ns
   * - overshoot of M1's current at turn-on (function)
     - 1.6%
     - 47%
     - 0.2%
   * - transient gain at 2.45 GHz (function)
     - 24.5 dB
     - 27.3 dB
     - 24.4 dB
   * - supply power (function)
     - 4.63 mW
     - 5.75 mW
     - 4.32 mW
   * - NF, 2.40 to 2.48 GHz (noise)
     - 3.51 to 3.61 dB
     - 2.22 to 2.31 dB
     - 3.44 to 3.51 dB
   * - abs(Gamma_opt - conj(Gamma_in)) (noise)
     - 0.090
     - 0.048
     - 0.085
   * - worst S11, 2.40 to 2.48 GHz (rf)
     - -13.4 dB
     - -15.4 dB
     - -13.2 dB
   * - tank code of the whole circuit (function, noise, rf)
     - 5
     - 1
     - 6
   * - largest device voltage at 1.32 V, code 0, input P1dB (bank_stress)
     - 1.36 V
     - 1.35 V
     - 1.45 V
   * - bias pin voltage (bias_block)
     - 0.496 V
     - 0.568 V
     - 0.606 V
   * - vcas of the replica alone (replica_block)
     - 0.713 V
     - 0.836 V
     - 0.837 V
   * - tank alone: code at 2.44 GHz, largest step (tank)
     - 5, 1.37%
     - 1, 1.53%
     - 5, 1.36%

Every block works at the three crossings and every locked row holds there. Two cases are kept as
rows of the sign-off configuration, because they come nearest to a limit or failed before:

- ``off_current_hot``: the current with enable low at ff, 105 C and 1.08 V read 1.50 uA on the
  first cut, against the 1 uA row, since the tank's mid-supply tap was not gated by enable.
- ``nf_hot_crossing``: the NF at ff, 105 C and 1.08 V (3.61 dB) is as high as at ss_hot, the
  worst corner, 0.39 dB under the 4.0 dB row.

The bank code reaches both ends of the range that the extraction must keep free (1 and 6), so no
code is left over at a crossing. The fast start overshoots M1's current by 47% with fast devices
and slow passives at 1.32 V and -40 C (35% on the first cut's schematic). It settles in 74 ns, well
inside the 1 us row.
