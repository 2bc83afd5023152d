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

Every figure below is from the extracted assembly with the bypass drawn and off (rf_bypass with it
on), on the design of this release: Lg 6.4 nH, Ls 1.4 nH with 0.2 ohm at dc, Cex as a 6.5 um square
and a switched 9.9 um square, fixed tank capacitor 480 fF, M2 and the bias block's M3c at 0.14 um,
and the replica's M2r in twelve fingers. The bias_block and replica_block benches
run the blocks alone. The tank's own bench uses a stand-in for the core (0.41 pF in parallel with
1.64 kOhm) and the assembly's 7 fF of wire on out.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (bench)
     - ff, 105 C, 1.08 V, bcs
     - ff, -40 C, 1.32 V, wcs
     - ss, 105 C, 1.08 V, bcs
   * - Vx (function)
     - 0.285 V
     - 0.315 V
     - 0.286 V
   * - vcas (function)
     - 0.725 V
     - 0.835 V
     - 0.847 V
   * - M2 above saturation (function)
     - 0.192 V
     - 0.366 V
     - 0.109 V
   * - mirror ratio (function)
     - 20.54
     - 20.34
     - 20.22
   * - current with enable low (function)
     - 0.486 uA
     - 0.045 uA
     - 0.018 uA
   * - enable to settled bias, from start-up (function)
     - 65 ns
     - 92 ns
     - 105 ns
   * - overshoot of M1's current at turn-on (function)
     - 1.0%
     - 0.04%
     - 0.3%
   * - transient gain at 2.45 GHz (function)
     - 24.2 dB
     - 27.0 dB
     - 24.2 dB
   * - supply power (function)
     - 4.63 mW
     - 5.72 mW
     - 4.42 mW
   * - NF, 2.40 to 2.48 GHz (noise)
     - 3.56 to 3.68 dB
     - 2.26 to 2.36 dB
     - 3.48 to 3.59 dB
   * - abs(Gamma_opt - conj(Gamma_in)) (noise)
     - 0.122
     - 0.090
     - 0.119
   * - worst S11, 2.40 to 2.48 GHz (rf)
     - -12.1 dB
     - -13.3 dB
     - -12.1 dB
   * - tank code of the whole circuit (function, noise, rf)
     - 5
     - 1
     - 6
   * - worst S11 in bypass, 2.40 to 2.48 GHz (rf_bypass)
     - -11.1 dB
     - -9.3 dB
     - -11.6 dB
   * - gain in bypass, 2.45 GHz (rf_bypass)
     - -5.58 dB
     - -5.15 dB
     - -5.53 dB
   * - least K and largest abs(Delta) in bypass (rf_bypass)
     - 27.6, 0.899
     - 26.4, 0.921
     - 28.3, 0.898
   * - largest device voltage at 1.32 V, code 0, input P1dB (bank_stress)
     - 1.36 V
     - 1.35 V
     - 1.44 V
   * - bias pin voltage (bias_block)
     - 0.488 V
     - 0.561 V
     - 0.599 V
   * - vcas of the replica alone (replica_block)
     - 0.725 V
     - 0.835 V
     - 0.847 V
   * - tank alone: code at 2.44 GHz, largest step (tank)
     - 6, 1.40%
     - 1, 1.56%
     - 6, 1.40%

Every block works at the three crossings and every gating row of the sign-off configuration holds
there; the noise stretch rows, which gate nothing, are missed.
Two cases are kept as rows of the sign-off configuration, because they come nearest to a limit or
failed before:

- ``off_current_hot``: the current with enable low at ff, 105 C and 1.08 V read 1.50 uA on the
  first cut, against the 1 uA row, since the tank's mid-supply tap was not gated by enable. It
  reads 0.48 uA now.
- ``nf_hot_crossing``: the NF at ff, 105 C and 1.08 V (3.68 dB) is as high as at ss_hot, the
  worst corner (3.69 dB), 0.32 dB under the 4.0 dB row.

M2's margin above saturation comes nearest to its limit here: 0.109 V with slow devices hot and
fast passives, where the replica's lower element now sets Vx 12 mV higher than on the release
(0.286 V against 0.274 V), against 0.1 V; its row runs at ss_cold and ss_hot only, where the
margin over the mismatch seeds is 0.109 V at least. The mirror ratio stays at 20.22 to 20.54, well
inside 19 to 21, now that the fast start releases M1's gate after the reference has settled
(19.07 to 20.82 on the release). The whole circuit's bank code reaches both ends of the range that
the extraction must keep free (1 and 6), so no code is left over at a crossing. The tank's own
bench, whose core is a stand-in, reads code 1 at ff with wcs passives, the same as the assembly,
and its largest step there is 1.56%, above the 1.5% of the plan's bank row, as on the release.
S11 in bypass is least with fast devices cold and slow passives (-9.3 dB), 1.3 dB inside its
-8 dB row. The noise run at ff with wcs passives also ran the nf_hot_crossing row's point
(105 C, 1.08 V) on those passives, a fourth crossing that the list above leaves out: NF 3.63 to
3.79 dB, the highest of any run, 0.21 dB under the row, with the tank on code 0, outside the 1 to 6
that the four corners keep. No crossing meets the noise stretch targets (3.2 dB hot).

Each figure comes from ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``, run
once on this release (89a83c9) outside CI; bank_stress adds ``--at vdd=1.32``.
