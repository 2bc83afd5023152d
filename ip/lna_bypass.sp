* bypass gain step of jewlna: a switched path from the pad to out, its match element and the drive
.subckt lna_bypass pad out enb byp amplify bypass vdd vss

* drive
* enable comes back from the bias block's enb, which already runs along the assembly's channel
xenablep enable enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenablen enable enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* amplify falls only with en and byp both high, so with en low every bypass switch is open
xnandp1 amplify enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnandp2 amplify byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnandn1 amplify enable stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xnandn2 stack byp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* drives the switch gate feeds and the cascode gate switch, about 30 fF
xinvp bypass amplify vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn bypass amplify vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* series path
* the pad sits at 0 V dc, so the attenuator comes first and holds the switches' channels there.
* a switch then sees the attenuated swing, not the pad's 0.8 V peak at 0 dBm, which would take
* its gate-channel voltage past 1.5 V and forward-bias its junctions.
* about 560 ohm: about -5 dB from the available source voltage to the mixer gate
xatten pad near vss rppd w=1u l=1.92u b=0
* each switch gate is fed through 50 kOhm with no decoupling, so it follows its channel's swing
* two fingers: its larger gate capacitance makes the gate follow the channel more closely, which
* keeps the gate-channel voltage under 1.5 V at 0 dBm and 1.32 V. near is the shared drain, so
* that the pad carries one junction in the amplifier mode, not two.
xseries1 near gate1 middle vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xgate1 bypass gate1 vss rppd w=0.5u l=16u b=5
* grounds the middle node in the amplifier mode, so that out does not feed back to the pad
xshunt middle gate_shunt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xgate_shunt amplify gate_shunt vss rppd w=0.5u l=16u b=5
* a second series switch on the out side, so that the off path loads out with its 4 um
* switch alone rather than with c2
xseries2 middle gate2 tap vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xgate2 bypass gate2 vss rppd w=0.5u l=16u b=5
* holds tap at 0 V dc while series2 is open, 100 kOhm
xhold tap vss vss rppd w=0.5u l=24u b=7
* large, so the path is resistive and adds little susceptance at the pad
xc2 tap out cap_cmim w=20u l=20u

* match element
* about 430 ohm with its switch, the real part that the input lacks while m1 carries no current.
* the switch sits at the ground end, where it sees a tenth of the pad's swing. Two fingers with
* load on the shared drain, so that the pad carries one junction in the amplifier mode, not two.
xload pad load vss rppd w=2u l=3.08u b=0
xmatch load gate_match vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xgate_match bypass gate_match vss rppd w=0.5u l=16u b=5
.ends lna_bypass
