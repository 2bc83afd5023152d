Design notes
============

Each entry is a failure met while the circuit and its benches were built, with its cause and the
fix that went in. Figures of the first cut are from the schematic with estimated wire loads. From
the drawing of the four blocks to the drawing of the assembly, figures are from the blocks'
extraction with the wires between blocks and the pad still estimated; the entries under Assembly
are from the extracted assembly. Each entry says which, where it differs from its section.

Sizing
------

Bias pin compliance sets M1's density
   At 50 uA/um (80 um) M1 gives the lowest Fmin, but M3 at the same density needs 0.79 V of gate
   voltage at ss and -40 C, above the 0.7 V that the bias pin allows. The pin sits at M3's gate,
   so M1 runs at 16.7 uA/um (240 um, gm/Id about 11 S/A), which costs about 0.5 dB of NF against
   the narrow device. The pin now reads 0.68 V at ss_cold.

The pad moves the real part needed at the gate
   The 100 fF pad shunts the input network, so the gate must present about 85 ohm, not 50 ohm, to
   give 50 ohm at the reference plane. Ls came out at 2.0 nH against the plan's 0.3 to 0.8 nH, and
   Lg at 6.5 nH. The values come from ``tools/center_input.py``, which searches Cex, Ls and Lg on
   the whole circuit for the least NF with S11 under -14 dB and a Gamma error under 0.10.

Finger width
   With 2 um fingers the kit's RF model gave 2.77 dB of Fmin for the whole circuit at tt, with 4 um
   fingers 2.38 dB and with 8 um fingers 2.14 dB. The gate and substrate resistances of the RF model
   scale with the finger count, so fewer, wider fingers are quieter. M1 and M2 use 4 um fingers, and
   M3, M3c and M2r copy them. The 8 um finger was measured again on the extracted assembly and is
   not taken (Noise levers).

Cascode noise
   M2 gave about a quarter of the output noise at tt, through its gate resistance and the
   capacitance at the cascode node. It was kept at 10 uA/um because a narrower M2 lifts vcas past
   the replica feed's headroom at ss_cold.

Bias and replica
----------------

An rppd under the replica gave a wide Vx spread
   With an rppd as the lower element, Vx ran from 0.18 V at ss_cold to 0.41 V at ff_cold, since the
   feed's headroom (VDD - vcas) varies from 0.18 to 0.49 V. A long-channel diode near 0.34 V in
   parallel with a triode shunt holds Vx at 0.26 to 0.33 V over the corners.

DC loss of the Ls model
   The coil model puts 2 ohm in series at DC, so M1's source sits 8 mV up and the ratio read 2 to 4%
   low. A 34 ohm rppd in M3's source, with M3's drain 35 mV below Vx, centres the ratio at 20.0 to
   20.4.

Series enable switch lifted the pin
   A 20 um PMOS in series with the pin dropped 0.13 to 0.16 V. The diode is now closed through a
   sense switch that carries no DC current, so the pin sits at M3's gate, and the 200 uA goes
   through a separate 80 um pass switch.

Turn-on through Rg
   Rg (Cin + Ct) is 230 to 315 ns, so four time constants took up to 1.3 us at the slow corners. A
   PMOS across Rg is held on for 100 to 200 ns after enable by an RC delay on enb, and the bias now
   settles in 30 to 100 ns. The fast start overshoots M1's current by about 12% at tt before it
   settles.

The mirror ratio over mismatch
   The bias rows run over 10 fixed mismatch seeds at ss_cold and ss_hot on the function bench
   (extracted assembly, ``signoff sim signoff/jewlna.toml function --corner ss_cold,ss_hot``).
   The ratio row is still missed after the attempts below, and stays listed with its figure.

   1. The release (3ca0c55, at 1e13 ohm shunts, where two of the ss_cold seeds did not converge):
      ratio 19.43 to 21.74, 6 of 18 samples above 21, and Vx below 0.25 V in 7 of 18 (0.2446 V
      at least).
   2. The replica widened (M2r 48 um in twelve fingers at 0.14 um, the lower diode halved and
      the shunt lengthened) and M2 at 0.14 um, on the release's mirror (92a061a): Vx, vcas and
      M2's margin held at every seed, but the ratio read 18.94 to 22.91, 12 of 20 outside. M3c
      no longer tracked M2's length (0.15 to 0.17 of ratio in a dc deck), and the fast start
      released M1's gate while ref was still settling with vcas.
   3. A cascoded long-channel copy of the pin current into four M3 sections, three of them cut
      in bypass, on the release's replica (branch commit a774947): 18.31 to 21.83, 5 of 20
      outside. It drew 6.22 mW at tt against the 6 mW aimed at, left 0.82 uA with enable low at
      ff, 105 C, 1.08 V and read 20.97 at ff_cold. A dc reading of the same seeds put 4.0% of
      current sigma on the M3 array against M1, and 0.9% and 0.7% on the NMOS and PMOS copies.
   4. The copy chain of attempt 3 with the replica of attempt 2 and M3c at 0.14 um (branch commit
      7d114df, not merged):
      18.93 to 21.24, 4 of 20 outside, a 3 sigma band of 18.05 to 22.07 against 17.20 to 23.31
      for attempt 5, and 5.29 mW at ss_cold against 4.39 mW. Vx, vcas and M2's margin held.
   5. The design of this release: the release's mirror with M3c at M2's 0.14 um and the fast
      start held 1.5 times longer (2.8 pF), with the replica of attempt 2 (5141362). Vx, vcas and
      M2's margin hold at every seed, and the ratio reads 17.82 to 21.88, 4 of 20 outside (two
      seeds, at both corners).

   Every attempt is limited by M1. The kit's mismatch model draws a length error of 2 nm sigma
   for each instance, whatever its size, which moves a 0.13 um device's current by about 2.5%,
   and the extraction rebuilds M1 as one instance. A scratch copy with M1 as 60 instances read
   19.12 to 20.36 on the seeds of attempt 3. M1 stays one instance because the kit's RF model is
   fitted to the whole device: it adds a fixed gate resistance (rgo, 40 ohm) and a bulk network
   to each instance, so with M1 and M2 drawn as one instance a row (tools/extracted.py changed to
   share the fingers out) the noise bench read 1.91 to 2.01 dB at tt and 2.60 to 2.75 dB at
   ss_hot, 0.87 dB under the same layout as one instance. That split was undone. The copy chain
   of attempts 3 and 4 narrowed the spread but missed the row as well, at 1.1 mW and with less
   margin on the off current and the ratio at ff_cold, so the release keeps the single reference.

Tank
----

Resonance read at the impedance peak
   The coil's parallel loss falls with frequency, which puts the peak of abs(Z) about 0.5% above
   the zero-phase frequency, and the code choice followed the wrong one. Resonance is read at zero
   phase.

Uneven carry step
   Every bit carries the same hold network, so the step from code 3 to code 4 was 19% larger than
   a least-significant step. The bit 0 and bit 1 units are slightly larger.

Gate bounce of the off switches
   The switches' Cgd lifted the tune nets 0.1 V through the 1 kOhm drivers, so the hold PMOS saw
   1.42 V from gate to well and its leakage pumped the off nodes down. A cap_cmim unit on each tune
   net for each bank unit cuts the bounce to 0.035 V.

Mid-supply reference
   A four-diode PMOS stack in deep weak inversion gave 45 pA at ss_cold, with time constants near
   100 us, and too little current when hot, where 190 nA of switch leakage pulled the mid-supply
   tap to 0.33 V and the off plates below ground. Two identical halves, a long-channel stack for
   the cold corners and a wide chain in weak inversion for the hot ones, hold the tap at VDD/2. The
   chain draws 0.4 uA at tt and 105 C and 2.0 uA at ff and 105 C.

Longer switch channels leak more
   Going from L = 0.13 to 0.25 um raised the off current of a switch fourfold, a reverse
   short-channel effect of the kit's devices, so the switches keep the minimum length.

Tank centred on a stand-in core
   The tank's own bench first modelled the core as 0.29 pF and left out the core's 30 fF wire load,
   so in the whole circuit the code of largest gain was 2 at tt and 0 at ss, where 2.44 GHz lay
   outside the range. The fixed capacitor is now 830 fF and the stand-in 0.33 pF in parallel with
   1.64 kOhm, the core's output admittance at tt. The whole circuit now picks code 3 at tt, 1 at
   ss_hot and 6 at ff_cold.

Noise levers
------------

Each lever was measured on the extracted assembly by the noise breakdown at 2.45 GHz
(``make breakdown``, and the same bench at ss_hot) and by the noise bench over the band, before
and after, on copies of the run folders where a lever needed a hand edit. Before (9bb0a1f):
F - 1 = 0.920 at tt (M1 0.485, M2 0.152, M2b 0.147, the rest 0.137) and 1.305 at ss_hot (M1
0.646, M2 0.219, M2b 0.249), NF 2.78 to 2.88 dB at tt, 3.54 to 3.69 dB at ss_hot and 3.56 to
3.68 dB at ff, 105 C, 1.08 V.

M1's finger width
   M1, M2, M2b and the Cex switch redrawn in 8 um fingers (30, 60, 60 and 30), with M3 as two
   8 um fingers at 266.7 uA in hand-edited copies so that M1 still draws 4.0 mA: F - 1 = 0.774
   at tt (M1 0.413, M2 0.117, M2b 0.112) and 1.102 at ss_hot, NF 2.45 to 2.52 dB at tt, 3.16 to
   3.27 dB at ss_hot and 3.15 to 3.23 dB at ff, 105 C, 1.08 V, 0.36 dB less at tt. Of that, M1
   and the switch take 0.24 dB and M2 and M2b 0.11 dB. It gives up 1.6 dB of P1dB (-21.5 dBm,
   since the gain rises 0.9 dB), 55 mV of device voltage at -10 dBm, 1.8% of the core's area,
   and moves Vx up 16 mV with the replica in 4 um fingers (0.343 V at ff_cold). S11, the Gamma
   error, K and the bypass rows held there. It is not in this release: M3 must be M1's finger
   (with 8 um fingers on M1 alone the ratio reads 23.5 to 24.6), and the scaled mirror that the
   plan asks for feeds one 12 um section with the pin's 200 uA in bypass, at M1's density, which
   is one and a half 8 um fingers.
   The finger change needs the mirror and the bypass feed planned again, with their own review.

Capacitance at the cascode nodes
   The extraction puts 121 fF of wiring on x and 140 fF on xb (67 fF between them, over the M2
   stack). With all of it removed NF falls by only 0.049 dB at tt and 0.071 dB at ss_hot, and the
   junctions, which remove 0.22 dB, already sit at the kit's shared-diffusion area. No change was
   made.

M2b's size and length
   From 480 to 720 um and 0.20 to 0.30 um, M2b trades 0.06 to 0.08 dB of ss_hot NF for each 10 mV
   of M2's margin at ss_cold (480 um at 0.20 um: 2.76 dB at tt and 0.102 V; 0.25 um: 2.83 dB and
   0.119 V; 0.30 um: 2.93 dB and 0.129 V; 720 um at 0.25 um: 2.97 dB and 0.141 V), and a wider M2b
   moves every tank code to 0. It stays at 480 um and 0.25 um, since the margin row over
   mismatch needs the 0.119 V. A wider M2 and M2b (720 um each) for the vcas window cost 0.3 dB at
   tt and took ss_hot to 4.10 dB; M2 at 0.14 um instead takes 9 mV off its VGS at ss_cold with no
   NF change within 0.01 dB.

The bypass's off path
   Both pad resistors cut bound the path's cost at 0.025 dB at tt and 0.037 dB at ss_hot, and the
   switches' junctions take a third of it (0.008 and 0.012 dB). No change was made.

After the changes of this release (the replica, M2's and M3c's length, the longer fast start)
the breakdown is nearly unchanged: F - 1 = 0.923 at tt (M1 0.484, M2 0.155, M2b 0.147) and 1.305
at ss_hot (signoff sim of noise_breakdown on 942c71f), and NF 2.78 to 2.88 dB at tt and 3.54 to
3.69 dB at ss_hot (the CI run of this release). The stretch targets of 2.4 dB at tt and 3.2 dB at
ss_hot and at the hot crossing are not met.

Compression and device stress
-----------------------------

Output swing at P1dB
   The first plan budgeted 0.45 V peak on ``out`` at input P1dB. With Vx at 0.3 V the cascode
   leaves saturation only when ``out`` falls to about 0.45 V, so the amplifier compresses at about
   1 V peak (input P1dB -13.2 dBm at tt). At that swing M2's drain-source voltage reached 1.89 V at
   1.32 V, and the off bank switches 1.56 V.

M2b in the core
   A third stacked device M2b with its gate at VDD now takes the top of the swing. At 1.32 V and
   input P1dB the largest core voltage is 1.32 V (M2b's gate against the substrate) at tt, ff_cold
   and ss_cold, against 1.89 V before (bank_stress bench, schematic run before drawing).

M2b's gate-source voltage starves M2 at ss_cold
   At L = 0.13 um a 400 um M2b needs 0.65 V of VGS at ss, -40 C and 4 mA, with its source at 0.43 V
   and body effect, so M2 kept only 0.06 V above its saturation voltage and Vx fell from 0.259 to
   0.229 V, because M2's VGS rises as its drain-source voltage falls. The kit's devices show a
   reverse short-channel effect, so a longer M2b needs less VGS (0.57 V at 0.3 um), at the price of
   gate capacitance at the node between M2 and M2b. M2b is 480 um at 0.25 um, the shortest length
   that leaves M2 0.1 V above saturation, M2 went from 400 to 480 um (120 fingers, so that the two
   share diffusion finger for finger), and the replica's triode shunt went from 3 to 3.75 um to
   lift Vx by about 20 mV. At ss_cold M2 now keeps 0.118 V, Vx reads 0.2525 V and vcas 0.896 V
   (function bench, extracted). These three rows are met with 2.5 to 18 mV to spare, and no further
   width helps, because a wider M2 adds capacitance at the cascode node and a wider M2b at ``out``.

Bank units divide their own off voltage
   An off bottom plate followed about 84% of the swing on ``out``, about 1.7 V peak to peak at
   P1dB, which no hold voltage fits. Each unit now has a second cap_cmim of its own size from its
   bottom plate to ground, so an off plate follows about 45% of the swing. The unit doubled to
   about 82 fF to keep the frequency step, the switches to 24 um per unit, and the fixed capacitor
   fell from 830 to 560 fF before extraction. The largest bank voltage at 1.32 V and P1dB is 1.35 V
   at tt, ff_cold and ss_cold on the schematic.

Mid-supply tap drew current while disabled
   The wide chain of the mid-supply tap draws about 2 uA at ff and 105 C whatever the enable, which
   read 1.50 uA against the 1 uA off-current row at that crossing. A 2 um PMOS on enb now cuts the
   tap's stacks from VDD, and the tank block gained the port enb. The crossing reads 0.40 uA
   (function bench at ff, 105 C, 1.08 V, extracted).

Extraction
----------

Finger-by-finger RF devices
   Magic extracts one device per finger, and the kit's RF model (a non-quasi-static PSP) then runs
   300 devices in the core, which took over 5 minutes for one rf bench. The RF model is fitted to
   the whole multi-finger device, whose gate resistance depends on the finger count.
   ``tools/extracted.py`` joins each schematic transistor's fingers again, with the total width,
   the finger count and the junction areas from the layout and rfmode from the schematic, and
   keeps every wiring capacitance. The rf bench now takes about 10 seconds.

pre_layout on the extraction
   The extraction that the sign-off command writes sets pre_layout = 0 on every transistor. The
   parameter lengthens the gate overlap and adds a gate fringe to stand for layout parasitics: it
   adds 35 fF to M1's Cgd (113 fF against 78 fF), while Magic extracts about 3 fF between M1's gate
   and its drain strips. With pre_layout = 0 the NF read 0.5 dB lower than the schematic's. The
   RF blocks keep pre_layout = 1, which can count a few fF twice and errs on the side of more noise.

Re-centring on the extraction
   With the core extracted, S11 read -8.5 dB at tt and the tank codes fell to 0 at the slow
   corners. The moves, all from the extraction with the wires between blocks still estimated:

   .. list-table::
      :header-rows: 1

      * - element
        - schematic
        - extracted
        - reason
      * - Lg
        - 6.55 nH
        - 6.4 nH
        - input resonance
      * - Ls
        - 2.03 nH
        - 1.35 nH
        - least NF at ss_hot and the hot crossing with S11 under -13 dB everywhere
      * - fixed tank capacitor
        - 560 fF
        - 480 fF
        - codes 1 to 6 at every corner and crossing
      * - M3's degeneration
        - 34 ohm (l 1.05 um)
        - about 23 ohm (l 0.7 um)
        - Ls's series resistance fell from 2.08 to 1.39 ohm, which lifted the mirror ratio to 21.09
          at ss_cold

   ``tools/center_input.py --drawn`` searched Ls and Lg with Cex as drawn, at tt and at ss_hot.
   The least NF at ss_hot came with Ls near 1.3 nH, and three candidates were then run at the four
   corners and the three crossings. Ls = 1.35 nH and Lg = 6.4 nH give the lowest worst NF
   (3.60 dB at ss_hot) with S11 at -13.1 dB or better.

Tank codes at the ends of the range
   With the fixed capacitor at 480 fF the codes are 3 at tt, 1 at ss_hot, ss_cold and ff with wcs
   passives, and 6 at ff_cold and ss with bcs passives (rf bench, extracted). Every corner and
   crossing lies in 1 to 6, with no code left over: the spread of the corners takes five steps of
   about 1.4%. The tank's own bench reads steps of up to 1.52% at the slow corners, just over the
   1.5% of the budget.

Noise breakdown on the extraction
   ``make breakdown`` (the noise_breakdown bench, whose post script sums each element's output
   noise as a share of F - 1 at 2.45 GHz) gives, on the extracted assembly with the final sizing
   (Cex 12.45 um square, Ls 1.4 nH, Lg 6.4 nH); the ss_hot and crossing columns come from
   ``signoff sim signoff/jewlna.toml noise_breakdown`` at those corners:

   .. list-table::
      :header-rows: 1

      * - element
        - tt
        - ss_hot
        - ff, 105 C, 1.08 V
      * - M1
        - 0.477
        - 0.632
        - 0.659
      * - M2
        - 0.150
        - 0.217
        - 0.213
      * - M2b
        - 0.145
        - 0.246
        - 0.228
      * - tank coil
        - 0.047
        - 0.074
        - 0.071
      * - Lg
        - 0.051
        - 0.064
        - 0.064
      * - Ls
        - 0.011
        - 0.013
        - 0.014
      * - the rest (the load resistor, the bias and the mixer load among them)
        - 0.017
        - 0.023
        - 0.029
      * - F - 1
        - 0.899 (2.79 dB)
        - 1.269 (3.56 dB)
        - 1.280 (3.58 dB)

   M2b costs about 0.35 dB at tt and 0.5 dB at ss_hot, against the 0.2 dB of the plan, because its
   0.25 um channel puts about 1 pF at the node between M2 and M2b. The cascode pair M2 and M2b
   takes 0.62 of M1's share at tt and 0.73 at ss_hot. Without M2b's share the NF would read
   2.44 dB at tt and 3.06 dB at ss_hot. The load resistor's extracted instance keeps Magic's name,
   so it falls in the rest.

Gain above its budget, P1dB below it
   The extracted gain at tt is 26.2 dB against the 20 to 25 dB of the budget. The gain goes as
   R_L/(w Ls), and the re-centring took Ls from 2.03 to 1.35 nH. The input P1dB is -20.3 dBm
   against the -15 dBm expected with M2b (-19.2 dBm on the schematic). The P1dB row (-25 dBm)
   holds with 4.7 dB to spare, and the IIP3 (stretch, -12 dBm) reads -5.5 dBm. The load resistor
   was not lowered, since that costs NF at the hot corners, where the margin is thinnest.

IM3 not cubic above -40 dBm
   The iip3 bench started its sweep at -40 dBm, and with M2b the IM3 rose by 3.6 dB per dB from
   -40 to -35 dBm and 4.5 from -35 to -30 dBm, so the measurement refused the slope. From -50 to
   -45 dBm the slope is 2.95, and the sweep now starts at -50 dBm.

Rule script missed two wide lines side by side
   The first cut of ``tools/rules.py`` measured spaces with a two-layer check of the metal against
   its wide part, in which each wide line shields itself, so two wide lines 0.55 um apart reported
   no space at all. It now runs a one-layer space check and keeps the pairs that touch a wide
   line, and a test draws two wide Metal2 lines.

Assembly
--------

The pad is half again its estimate
   The plan held the pad at 100 fF. The drawn pad (the kit's 80 um bondpad on topmetal2 over
   topmetal1), its topmetal1 straps and the metal of the two diode cells extract at 100 fF to vss
   and vdd (extraction of lna_top), and the 2 kV diode pair adds its junctions: from the kit's
   model, worked by hand, about 30 fF for the diode to vss at 0 V and about 21 fF for the diode to
   vdd at 1.2 V of reverse bias. The pad is therefore about 150 fF. With Lg and Ls as centred on
   the blocks (6.4 and 1.35 nH), the assembly read 3.77 dB of NF at ss_hot against 3.61 dB with
   the estimates, and Zopt's real part fell from 41 to 37 ohm at tt (noise bench on the extracted
   assembly). The series resistance of the diodes (8 ohm over about 20 fF) adds no noise worth
   counting at 2.45 GHz. Fix: Lg, Ls and Cex re-centred on the assembly (next entry).

Re-centring on the assembly
   ``tools/center_input.py --drawn`` at tt and at ss_hot ran into the S11 penalty of its cost
   (S11 under -14 dB), which costs NF at every corner. The plan's budget on the extraction is
   -10 dB, so ``tools/center_input.py --grid`` ran Ls of 1.30, 1.40 and 1.50 nH against Lg of 5.8,
   6.1 and 6.4 nH at tt, ss_hot and ff_cold (noise and rf benches on the extracted assembly):

   .. list-table::
      :header-rows: 1

      * - Ls, Lg (nH)
        - NF at ss_hot
        - NF at tt
        - worst S11
      * - 1.35, 6.4 (as centred on the blocks)
        - 3.77 dB
        - 2.90 dB
        - -11.7 dB, ss_hot
      * - 1.30, 5.8
        - 3.70 dB
        - 2.88 dB
        - -11.0 dB, ff_cold
      * - 1.30, 6.1
        - 3.71 dB
        - 2.88 dB
        - -11.9 dB, ss_hot
      * - 1.40, 6.1
        - 3.74 dB
        - 2.90 dB
        - -12.2 dB, ff_cold
      * - 1.50, 6.4
        - 3.81 dB
        - 2.94 dB
        - -12.9 dB, ss_hot

   Ls = 1.30 nH and Lg = 6.1 nH gave the least NF at ss_hot but 0.01 dB, 3.71 dB (``signoff run``
   on the assembly), 0.01 dB over the plan's 3.7 dB budget. The sweep of Cex on its own input network
   (sweep_cex) then put the least NF below the drawn Cex with the larger pad, so the core was
   redrawn with Cex at 50%, 75% and 85% of its area and the grid run again on each extraction
   (``tools/center_input.py --grid`` in a copy of the project):

   .. list-table::
      :header-rows: 1

      * - Cex area, Ls, Lg
        - NF at ss_hot
        - NF at tt
        - Gamma error, worst of tt, ss_hot and ff_cold
        - worst S11
      * - 100%, 1.30 nH, 6.1 nH
        - 3.71 dB
        - 2.88 dB
        - 0.093
        - -11.9 dB
      * - 85%, 1.30 nH, 6.1 nH
        - 3.58 dB
        - 2.80 dB
        - 0.129
        - -11.4 dB
      * - 85%, 1.40 nH, 6.4 nH
        - 3.62 dB
        - 2.82 dB
        - 0.115
        - -12.6 dB
      * - 75%, 1.40 nH, 6.4 nH
        - 3.54 dB
        - 2.78 dB
        - 0.141
        - -12.05 dB
      * - 50%, 1.30 nH, 6.7 nH
        - 3.37 dB
        - 2.69 dB
        - 0.212 (tt and ss_hot only)
        - -12.0 dB (tt and ss_hot)

   The smaller Cex lowers the NF and moves Gamma_opt off conj(Gamma_in), and the plan's budget on
   the Gamma error is 0.12. Cex at 85% (12.45 um square), Ls = 1.4 nH and Lg = 6.4 nH went in: NF
   3.62 dB at ss_hot, 0.08 dB inside the 3.7 dB budget, with the Gamma error at 0.115 and S11 at
   -12.6 dB or better (``signoff run signoff/jewlna.toml`` on the extracted assembly).

The tank's fixed capacitor on the assembly
   With the estimated 40 fF on out gone, the drawn wiring on out left every corner one code
   higher: 4 at tt, 2 at ss_hot and ss_cold, 7 at ff_cold, which left no code of margin at the top
   (rf bench, extracted assembly). The fixed capacitor went from 480 to 520 fF (18.6 um square),
   and the codes are 3, 1, 6 and 1 again, and 5, 1 and 6 at the three crossings.

Output wire coupled back to the pad
   The first route took out up on topmetal1 6 um from the core's input plate, which is the pad net,
   and the extraction gave 0.81 fF from out to the pad, against 0.03 fF inside the core alone. The
   route now climbs at topmetal1's minimum width 9.6 um from the plate (10.6 um since Cex was
   redrawn smaller and the plate moved left), and the coupling is 0.03 fF again.

Magic does not extract the ESD diodes
   ``signoff extract`` refuses a schematic that holds the kit's diodevdd_2kv and diodevss_2kv,
   since Magic cannot extract them, and the sign-off then matches the assembly with the kit's
   KLayout deck. The simulated netlist is the project's: ``tools/extracted.py --bare`` writes the
   schematic without the diodes for Magic's match, and the extraction's netlist gets the diodes
   back on their nets. The kit's bondpad is not a device of its LVS deck, so the schematic has no
   pad instance, and the pad's plate comes in as extracted wiring.

A bias finger with the core's rfmode
   The flat extraction gave the bias block's cascode fingers (gate on vcas) rfmode = 1, which
   belongs to the core's M2 on the same gate net. Those fingers keep Magic's per-finger devices,
   and with the RF model each one made every transient stop at its first step ("timestep too
   small" at ibias), while the operating point agreed with the blocks' run to 5 mV. A finger that
   is not joined now takes its rfmode from its schematic device, and a test holds it.

An assembly drawn at fixed coordinates
   The first assembly script placed its vias at the blocks' port coordinates as numbers. The
   m1_decade fault shortens the core's rows and the cex_decimal fault widens its capacitor row, so
   both planted faults built an assembly with opens and shorts, and the fault runs ended in a
   failed build, which is no catch. The script now reads each port from the block's GDS, as the
   shape under its label, places the tank and the pad from the core's size, takes vcas through a
   channel track rather than one straight riser, and brings the diodes' supply lines down left of
   the core. Both faults now build. On the design itself the rewrite moved the replica and the tank
   by 0.01 and 0.03 um and added a vss bus along the channel; DRC and LVS pass.

Faults on the split Cex
   With Cex in a fixed and a switched part, the cex_decimal fault first typed its decimal slip
   into a width that the drawn core no longer had, so the patch did not apply. It now widens the
   switched part to 99 um, which builds and takes S11 at tt to -3.6 dB. The m1_decade fault
   shortened M1's row below the Cex switch's gate strap, which left the source band short of the
   strap, and the assembly did not build. The source band now reaches past the strap whatever
   M1's length; with and without the fault the core matches its schematic.

Pad to active spacing
   The diodes first stood 8 um from the pad, and the kit's deck flags Pad.d1R (11.2 um from a pad
   to active). They now stand 11.9 um from it.

A riser that met M2's gate on a narrower core
   The planted m1_decade fault draws M1 a decade narrow, so the core is 9 um narrower and M2's
   gate riser into the channel moves left with it. After M2 went to 0.14 um it landed on the
   replica's enable riser, which left from the left end of the replica's enb track, and the
   fault's build failed LVS (cas joined to enb) in CI, so the fault never ran. On the design
   itself the two risers were 9 um apart, and before M2's change they sat 0.4 um apart on the
   fault's layout. The replica's riser now leaves from the right end of its track, past the
   core's edge, and both layouts match; the kit's DRC passes on the assembly.

Bypass gain step
----------------

The entries below were met while the bypass was designed. Figures marked as from the experiment
deck come from a deck outside the project that loaded the release's extracted assembly with the
bypass parts as schematics; the others come from the extracted assembly with the bypass drawn.

No resistive match with M1 in triode
   With M2's gate low, M1 keeps its gate bias and sits in triode with its drain at its source, so
   its whole channel lies under the gate. The gate path then carries 3.3 mS more susceptance at
   the pad than in the amplifier mode (11.9 against 8.6 mS at 2.44 GHz), and no shunt resistor
   brings S11 below -7.9 dB over the band at tt (experiment deck, 150 to 300 ohm at the pad). A
   resistor or capacitor can only add susceptance. Fix: 70% of Cex is switched out in bypass by a
   240 um switch (M1's finger) in series with it, which brings the susceptance back near the
   amplifier's; a 430 ohm match element then gives S11 of -9.5 dB or better at every corner
   (rf_bypass, extracted). Switching all of Cex gave more match but cost 0.13 dB of NF in the
   amplifier mode; a series resistor in place of the open switch made the match worse.

The bypass's cost in the amplifier mode
   The first cut added 0.19 dB of NF at tt (experiment deck): the Cex switch's 3 ohm and its
   junctions at the source, a 40 um match switch at the pad, and a 600 fF input capacitor whose
   100 kOhm hold resistor sat on the pad. The hold moved behind the series switch, the match
   switch shrank to 4 um at the ground end of its resistor, and the input capacitor went (the pad
   is at 0 V dc, so the attenuator holds the path there). The Cex switch's junctions add about
   40 fF from Cex's bottom plate to the source, so the total Cex was re-centred from 155 to
   140 um2 (6.5 um fixed and 9.9 um switched). The cost at the end is in the next entry.

The bypass's cost against the budget
   The largest NF over the band, from the noise bench on the extracted assembly, against the
   release rebuilt and run on the same bench: the first drawn block cost 0.064 dB at tt, 0.086 dB
   at ss_hot and 0.070 dB at ff, 105 C, 1.08 V, over the 0.08 dB allowed at ss_hot. The noise
   breakdown at ss_hot (noise_breakdown, extracted) put F - 1 at 1.3122 against the release's
   1.2694: the Cex switch's own noise 0.0125, the pad branches' resistors and switches 0.0045, and
   M1, M2 and M2b 0.023 more, because the loss at the pad lowers the input's transconductance. On
   hand-edited copies of that run's netlist, cutting both pad branches off took F - 1 down by
   0.025, doubling the Cex switch by 0.004, and the attenuator on the series switch's shared middle
   diffusion rather than its two outer ones by 0.005. The series switch's drain is now its middle
   strip, and the match switch has two fingers with its drain on the shared strip; F - 1 fell by
   0.007. The cost is then 0.056 dB at tt, 0.072 dB at ss_hot and 0.061 dB at ff, 105 C, 1.08 V
   (``signoff sim signoff/jewlna.toml noise`` at each, extracted), and 0.053, 0.071 and 0.059 dB
   in the release's run by ``.ci/run``, after the hold on vcas came out. The Cex switch stays at 240 um,
   since a wider one leaves more of Cex in bypass, where the match has the least margin (ss_cold).

Switch stress at the pad
   With the series switch on the pad side of the attenuator, its gate, fed through 50 kOhm, follows
   only part of the pad's 0.8 V swing at 0 dBm, and its gate-channel voltage reached 1.68 V at tt
   and 1.32 V (schematic). The attenuator now comes first and the match switch sits at the ground
   end of its resistor, so the switches see the attenuated swing; the series switch on the pad
   side has two fingers, whose larger gate capacitance makes its gate follow more closely. The
   largest voltage is then under 1.5 V at tt, ff_cold and ss_cold (bypass_stress, extracted).
   The bench reads 120 to 150 ns after its start, while M1's gate returns through Rg in about
   0.37 us. Hand decks of the bypass_stress runs held for 1.5 us read the largest voltage at 1.47
   to 1.5 us as 1.4635 V at tt and 1.4686 V at ss_cold, against 1.4636 and 1.4687 V in the bench's
   window, and M1's own voltage within 4 mV (extracted). The series switch's gate to bulk, left
   out because its channel is on, reaches 1.499 V at tt and is printed.

Output loading and the tank codes
   A single series switch with the middle node grounded leaves c2 from out to ground in the
   amplifier mode, which moved the tank code from 3 to 0 at tt (experiment deck). A second series
   switch on the out side, open in the amplifier mode, leaves out loaded by its 4 um junction
   alone. The drawn block still adds about 12 fF on out (c2's plate and the strap), which moved
   every corner one code down on the extraction, so the tank's fixed capacitor went from 520 to
   480 fF (17.85 um square), and the codes are 3, 1, 6 and 1 again.

Cascode gate charge sharing
   M2's gate returns from 0 V through the pass switch and shares its 5.6 pF with vcas, and M3c's
   gate on vcas sags with it, which lifts the bias pin and M1's gate. With no hold on vcas, M1's
   current came back within 5% in 0.45 us at tt and 0.75 us at ss_cold, and with 5.6 pF there in
   0.42 and 0.69 us (experiment deck). A 3 pF hold went into the replica block; the gain comes
   back within 1 dB much sooner than the current within 5% (mode_change bench). The hold came out
   again (next entry).

A bias that had not settled
   With the bypass drawn, the function bench read the mirror ratio at 21.21 at tt, 22.40 at
   ss_hot and 22.76 at ss_cold, and Vx at 0.2431 and 0.2397 V there, while the dc operating
   point of the same netlists gave ratios of 19.85 to 20.21 and Vx of 0.2538 V at least. The
   3 pF hold had slowed vcas at enable, so the fast start released Rg while ref still sat 12 mV
   above its final value at ss_cold (M3's drain low with vcas), and M1's gate kept that error,
   decaying through Rg with about 0.37 us. M1's current read 13% high in the bench's window at
   ss_cold (hand decks of the extracted function run, 1.2 us long). On hand-edited netlists a
   delay resistor 1.5 times longer held the fast start to 347 ns at tt and 421 ns at ss_cold and
   left 0.3%, but it runs into the tone and finds no room in the bias block; without the hold
   the error was 0.4% at tt and 2.2% at ss_cold. The hold is removed: the ratio reads 20.32 and
   20.45 and Vx 0.2530 and 0.2523 V at ss_cold and ss_hot (function bench, extracted), and the
   return from bypass at ss_cold takes 159 ns against 155 ns with the hold (mode_change).

The gain after the return from bypass
   After byp falls, the gain at ss_cold rises to 27.34 dB and falls slowly (27.30 dB at 300 ns),
   0.5 dB above the ac gain of 26.81 dB (rf), because the recharge of M2's gate disturbs vcas
   and ref, and M1's gate keeps part of that through Rg. The mode_change bench takes its final
   level from the last 50 ns of the run, so its band lies around 27.32 dB. Against the ac gain
   the gain enters the 1 dB band at about 140 ns and stays there (largest 27.34 dB against
   27.81 dB), so the row's figure of 159 ns holds (mode_change at ss_cold, extracted, read from
   its gain track). The same holds the other way: 100 ns after byp rises the bypass gain sits
   0.38 to 0.46 dB below the ac gain of rf_bypass, because M1's gate moves with M1's change to
   triode and returns through Rg. Read against the ac gains of the same run, the gain settles
   within 1 dB in 20, 20, 24 and 16 ns into bypass and 82, 127, 53 and 151 ns back to the
   amplifier at tt, ss_hot, ff_cold and ss_cold, against the bench's 82, 131, 53 and 159 ns
   (gain tracks of the mode_change runs of the CI run, extracted).

Enable for the bypass block
   The bias block's en pin lies between its metal2 tracks with no room for a via. The bypass
   block takes enb from the assembly's channel instead, and inverts it.

Ls's dc resistance
   The coil model carried its 2.45 GHz loss as its dc resistance, 1.44 ohm for Ls, which M3's
   25 ohm degeneration balanced. A 1.4 nH bond wire or down-bond has 0.1 to 0.3 ohm. With the
   degeneration kept, the ratio read 21.3 to 21.6 at tt at 0.1 to 0.3 ohm (dc operating point of
   the extracted assembly). The coil model now sets its dc resistance apart, Ls is 0.2 ohm at dc,
   and the degeneration is removed: the ratio reads 20.27 and 20.07 at tt at 0.1 and 0.3 ohm, and
   19.75 to 20.32 over the four corners at 0.1 and 0.3 ohm (same deck).

Assembly wiring
   The first assembly script named the bypass block's height with the name of the bypass drive's
   channel track, which put the track 62 um up and shorted three drives; a port's merged shape
   (an L) gave a via target off the track. The drives now have their own names, and the target is
   the label's point. The pad's topmetal1 bridge to the block first left the pad 0.6 um above its
   corner (Pad.fR_TM1) and made a notch against the block's landing (TM1.b); it now leaves 7 um
   above the corner.

A source with no ac value
   The first mode change bench had a tone source with no ac value, so the code loop saw no gain at
   any code and picked code 0 without a word. The code loop now fails when the best gain is 0.

A bypass that does not compress by 1 dB
   Up to +3 dBm the bypass's gain stays within 1 dB of its small-signal value (p1db_bypass at tt,
   extracted), so the 1 dB point cannot be read. The bypass's measurement reports the top of the
   sweep, a lower bound, with ip1db_is_bound = 1, and fails if the gain expands by 1 dB.

Benches and measurements
------------------------

Code loop with enable low
   The function bench's enable source was a plain pulse, whose value at time zero is 0 V, so the
   AC analyses of the code loop ran with the amplifier off and picked code 6. The source now has a
   DC value at VDD for the AC runs and the pulse for the transient.

Transient gain read low
   With a 20 ps step limit, gear integration read the tone gain 0.6 dB below the AC gain. The tone
   now starts at 0.4 us, after the fast start, and the whole run uses a 5 ps limit.

Vectors lost with their plot
   A vector made with ``let`` after an analysis lives in that analysis' plot and disappears with
   it. Every vector that a loop keeps is made before the first analysis, in the constant plot.

Noise plots in a loop
   ``setplot noise1`` kept pointing at the first run. Each pass now uses ``setplot previous`` and
   ends with ``destroy all``.

Source values rounded by alter
   ``alter`` passes a value with six digits, so the noise bench reads each source element back
   (``@rsrc[resistance]`` and the like) to compute Zs.

A window outside the run reads zero
   An ``avg`` measure over a window outside the run gives exactly 0 rather than failing. The bias
   bench presets every measure to a sentinel and fails on the sentinel or on an exact zero.

rppd has three terminals
   The kit's rppd carries a body node. A two-node instance stops ngspice with an unknown subckt.

One-point noise runs make no integrated plot
   A ``.noise`` run at a single frequency leaves the spectrum as the current plot, so the model
   bench's ``setplot previous`` found no ``inoise_spectrum``. It now runs three points around
   2.45 GHz and reads the one at 2.45 GHz.

A circuit whose gain expands first
   The model bench fitted its cubic at -20 dBm, where the design compresses by 1.1 dB at tt. With
   M1 a decade narrow (the m1_decade fault), the gain rose by 0.6 dB there, and the fit stopped
   the bench, which would have turned the fault into a crash rather than a failed row. The bench
   now steps the large level up from -20 dBm in 4 dB steps, at most six, and fits at the first
   level that compresses by 0.5 dB. The design still fits at -20 dBm at every corner.

M2's margin from a probe finger
   The function bench read M2's saturation voltage from a separate 4 um finger set to M2's
   averaged bias after the run. Under mismatch that finger drew its own VT, so it no longer
   copied M2 and stopped the bench in two of eight seeds (design review, B4). The bench now saves
   M2's own drain-source and saturation voltages and current during the transient, as the
   extracted assembly names it (``xcore_xm2``), and fails unless the device read carries M1's
   current within 5%. On the same ss_cold run the two readings agree: 0.11919 V from M2 against
   0.11916 V from the probe (hand deck of the function run, extracted).

The bias still creeping in the function bench's window
   The bench reads the bias from 300 to 390 ns. On the lowest mismatch seed at ss_cold (sample 8
   of the CI run on 942c71f), a hand deck of that run with the window moved to 1.40 to 1.49 us
   read the ratio 17.61 against 17.82, vcas 0.8978 V against 0.8973 V, Vx 0.2695 V against
   0.2682 V and M2's margin 0.1168 V against 0.1171 V. In the bench's own window M1's current
   moved by 0.08% per 100 ns, and vcas rose 1.9 mV. So the window reads the ratio about 1% high
   and vcas 0.5 mV low at that seed. Neither hides a miss of these rows: the ratio row is missed
   either way, and vcas stays 2.2 mV under 0.9 V. A longer window costs about 1.1 us of transient
   a run, 20 runs in CI, and is not taken.

A time-zero point that never settles
   The function bench starts with en low and the tank on code 1 at ss_cold, where the tank's cut
   tap chain, the bypass drive's nand stack and the bias block's off stack are held by leakage
   alone. The operating point ended in NaN there, with no message but the missing figures. A shunt
   from every node to ground (``rshunt``), far above any leakage path, rescued it, but no single
   value held on every layout. After the bypass switches' drains moved to their middle strips the
   transient's operating point failed at 1e15 ohm and converged at 1e12 to 1e14 ohm, and the bench
   took 1e13 ohm. When the bench's probe finger for M2's margin was removed, the point failed
   again at ss_cold (timestep too small) at 1e13 ohm, on the nominal run and on two of the ten
   mismatch seeds, and with a transient operating point (``optran``) too, while 1e14 ohm failed as
   well (hand decks of the ss_cold function run). It converged at 1e12 ohm, which the bench now
   sets: 1 pA/V a node. At ss_cold it adds 0.08 nA to the off current (0.91 nA against 0.83 nA
   at 1e13 ohm, hand deck and signoff sim of the function bench), far under the row's 1 uA, and it
   adds to that reading rather than hiding any of it.

The length of CI
   ``.ci/run`` on this release took 2990 s on 8 cores, and 3059 s on a second clean clone after a
   change of comments, against the 30 minutes aimed at. In the first run the jewlna
   configuration's rows took 1038 s and its four planted faults 1727 s. The m1_decade
   fault took nearly all of that: its failing row is the model's gain, so it reruns the model
   bench at the four corners, which ran two at a time (00:20:58 to 00:49:30 by the run folders'
   times). The model bench alone takes about 16 minutes at tt, mostly the circuit's IIP3 sweeps
   in both modes, and on the faulted circuit its compression search stepped on from -20 to 0 dBm.
   The other faults took under a minute each. The fault stays as planted; a shorter model bench
   is open work. With the bias rows over mismatch (20 more function runs) ``.ci/run`` took 2945 s
   on a clean clone of 942c71f, the faults 1522 s of it.

Two layout builds side by side
   The kit's PCell library writes its preprocessed modules under fixed names into the temp folder
   and deletes them after loading. With two planted faults rebuilding the GDS files at the same
   time, one KLayout deleted the other's file and the build failed. Each block's KLayout now runs
   with a temp folder of its own under ``build/tmp``.
