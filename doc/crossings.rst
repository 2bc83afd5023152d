Crossings
=========

The four corners of the sign-off (tt, ss_hot, ff_cold and ss_cold) leave out three crossings that
the specification's ranges allow: fast devices hot at the low supply, fast devices cold at the high
supply with the passives slow (wcs), and slow devices hot with the passives fast (bcs). Each block's
shortest bench and the whole circuit's function, noise and rf benches ran once at each of them,
outside CI, with ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``. The
configuration ``benches/crossings.toml`` adds the three corners to the block benches' configuration
(``benches/blocks.toml``, the sign-off configuration with the blocks listed beside the assembly)
and changes nothing else. The device voltage comes from the bank_stress bench with
``--at vdd=1.32``.

Every figure below is from the extracted assembly, on the sizing of this release (Lg 6.4 nH,
Ls 1.4 nH, Cex 12.45 um square, fixed tank capacitor 520 fF). The bias_block and replica_block benches run the blocks
alone. The tank's own bench uses a stand-in for the core (0.41 pF in parallel with 1.64 kOhm) and
the assembly's 7 fF of wire on out.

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
     - 20.50
     - 20.47
     - 19.75
   * - current with enable low (function)
     - 0.398 uA
     - 0.006 uA
     - 0.012 uA
   * - enable to settled bias (function)
     - 43 ns
     - 74 ns
     - 87 ns
   * - overshoot of M1's current at turn-on (function)
     - 1.8%
     - 49%
     - 0.2%
   * - transient gain at 2.45 GHz (function)
     - 24.4 dB
     - 27.2 dB
     - 24.3 dB
   * - supply power (function)
     - 4.62 mW
     - 5.73 mW
     - 4.32 mW
   * - NF, 2.40 to 2.48 GHz (noise)
     - 3.52 to 3.62 dB
     - 2.21 to 2.30 dB
     - 3.43 to 3.52 dB
   * - abs(Gamma_opt - conj(Gamma_in)) (noise)
     - 0.115
     - 0.077
     - 0.109
   * - worst S11, 2.40 to 2.48 GHz (rf)
     - -12.3 dB
     - -13.9 dB
     - -12.3 dB
   * - tank code of the whole circuit (function, noise, rf)
     - 5
     - 1
     - 6
   * - largest device voltage at 1.32 V, code 0, input P1dB (bank_stress)
     - 1.36 V
     - 1.34 V
     - 1.43 V
   * - bias pin voltage (bias_block)
     - 0.496 V
     - 0.568 V
     - 0.606 V
   * - vcas of the replica alone (replica_block)
     - 0.713 V
     - 0.836 V
     - 0.837 V
   * - tank alone: code at 2.44 GHz, largest step (tank)
     - 5, 1.36%
     - 0, 1.51%
     - 5, 1.36%

Every block works at the three crossings and every locked row holds there. Two cases are kept as
rows of the sign-off configuration, because they come nearest to a limit or failed before:

- ``off_current_hot``: the current with enable low at ff, 105 C and 1.08 V read 1.50 uA on the
  first cut, against the 1 uA row, since the tank's mid-supply tap was not gated by enable.
- ``nf_hot_crossing``: the NF at ff, 105 C and 1.08 V (3.62 dB) is as high as at ss_hot, the
  worst corner (3.62 dB), 0.38 dB under the 4.0 dB row.

The whole circuit's bank code reaches both ends of the range that the extraction must keep free (1
and 6), so no code is left over at a crossing. The tank's own bench, whose core is a stand-in,
reads code 0 at ff with wcs passives, one code below the assembly there. The fast start
overshoots M1's current by 49% with fast devices and slow passives at 1.32 V and -40 C (35% on the
first cut's schematic). It settles in 74 ns, well inside the 1 us row.
