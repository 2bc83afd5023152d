Design notes
============

Each entry is a failure met while the circuit and its benches were built, with its cause and the
fix that went in. Figures are from the schematic with estimated wire loads unless an entry says
otherwise.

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
   M3, M3c and M2r copy them.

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

Compression swing
-----------------

Output swing at P1dB
   The plan budgeted 0.45 V peak on ``out`` at input P1dB. With Vx at 0.3 V the cascode leaves
   triode only when ``out`` falls to about 0.45 V, so the amplifier compresses at about 1 V peak
   (input P1dB -13.2 dBm at tt). At that swing M2's drain-source voltage reaches 1.71 V at 1.2 V
   and 1.89 V at 1.32 V, and the off bank switches reach 1.56 V at 1.32 V. The bank's mid-supply
   hold keeps them at 1.36 V at the plan's 0.45 V swing. The fix, a higher Vx or a swing limit, is
   an architecture change that is not reviewed yet, so the device_voltage and bank_stress rows
   stand in the pending list.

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
