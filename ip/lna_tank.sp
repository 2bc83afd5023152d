* output tank of jewlna: fixed cap, load resistor and a 3-bit cap_cmim fine-tune bank
.subckt lna_tank out tune0 tune1 tune2 vdd vss

* fixed cap: 870 fF puts code 3 at 2.44 GHz at tt with the 3 nH coil and the core's 0.29 pF,
* returned to vdd like the coil so that it sees the swing alone
xcfix out vdd cap_cmim w=23.5u l=23.5u

* load resistor: 7.3 kohm brings the tank to about 330 ohm, since the coil and the core alone give 390 ohm
xrl out vdd vss rppd w=1u l=28u b=0

* bank units of about 45 fF, bits 0 and 1 slightly larger to make up for the hold network
* that every bit carries whatever its weight
xcu0 out bottom0 cap_cmim w=5.51u l=5.51u
xcu1a out bottom1 cap_cmim w=5.45u l=5.45u
xcu1b out bottom1 cap_cmim w=5.45u l=5.45u
xcu2a out bottom2 cap_cmim w=5.39u l=5.39u
xcu2b out bottom2 cap_cmim w=5.39u l=5.39u
xcu2c out bottom2 cap_cmim w=5.39u l=5.39u
xcu2d out bottom2 cap_cmim w=5.39u l=5.39u

* bank switches: 13 um per unit gives a q of 29 when on and 8.6 fF (19% of the unit) when off
xsw0 bottom0 tune0 vss vss sg13_lv_nmos w=13u l=0.13u ng=6 rfmode=1
xsw1 bottom1 tune1 vss vss sg13_lv_nmos w=26u l=0.13u ng=12 rfmode=1
xsw2 bottom2 tune2 vss vss sg13_lv_nmos w=52u l=0.13u ng=24 rfmode=1

* gate decoupling
* through a 1 kohm driver an off switch's cgd lifts its gate by 0.1 V, which adds to the pmos
* gate-to-well voltage and pumps leakage out of the off nodes. one unit per bank unit cuts it to 0.03 V.
xdec0 tune0 vss cap_cmim w=5.51u l=5.51u
xdec1a tune1 vss cap_cmim w=5.45u l=5.45u
xdec1b tune1 vss cap_cmim w=5.45u l=5.45u
xdec2a tune2 vss cap_cmim w=5.39u l=5.39u
xdec2b tune2 vss cap_cmim w=5.39u l=5.39u
xdec2c tune2 vss cap_cmim w=5.39u l=5.39u
xdec2d tune2 vss cap_cmim w=5.39u l=5.39u

* off-node hold
* an off bottom plate follows 80% of the swing on out, so it is held at vdd/2. held at vdd its
* drain junction would see 1.7 V, and held at ground it would swing below ground and conduct.
* the 49 kohm rppd and 14 fF cut the swing at the pmos tenfold so that the pmos does not rectify
* it, at a cost of 1% of the tank impedance. the pmos opens the path while the bit is on.
xrh0 bottom0 hold0 vss rppd w=0.5u l=96u b=0
xrh1 bottom1 hold1 vss rppd w=0.5u l=96u b=0
xrh2 bottom2 hold2 vss rppd w=0.5u l=96u b=0
xch0 hold0 vss cap_cmim w=3u l=3u
xch1 hold1 vss cap_cmim w=3u l=3u
xch2 hold2 vss cap_cmim w=3u l=3u
xph0 hold0 tune0 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xph1 hold1 tune1 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xph2 hold2 tune2 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1

* mid-supply reference
* the two halves are identical, each in a well tied to its own top, so the tap sits at vdd/2.
* the long diodes run near their zero-temperature point and hold the tap when cold (3 to 40 nA).
* the wide chain runs in weak inversion and takes over when hot, where it must outrun the
* switches' leakage: about 1 uA at ff, 105 C and 1.08 V, under 20 nA at 1.32 V and 27 C or below.
xlong1 long1 mid vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xlong2 long2 mid long1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xlong3 long3 mid long2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xlong4 mid mid long3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xlong5 long5 vss mid mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong6 long6 vss long5 mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong7 long7 vss long6 mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong8 vss vss long7 mid sg13_lv_pmos w=0.15u l=10u ng=1
xchain1 chain1 chain1 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25
xchain2 chain2 chain2 chain1 vdd sg13_lv_pmos w=50u l=0.13u ng=25
xchain3 chain3 chain3 chain2 vdd sg13_lv_pmos w=50u l=0.13u ng=25
xchain4 mid mid chain3 vdd sg13_lv_pmos w=50u l=0.13u ng=25
xchain5 chain5 chain5 mid mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain6 chain6 chain6 chain5 mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain7 chain7 chain7 chain6 mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain8 vss vss chain7 mid sg13_lv_pmos w=50u l=0.13u ng=25

* estimated wire loads until drawn
cw_out out vss 15f
cw_bottom0 bottom0 vss 2f
cw_bottom1 bottom1 vss 4f
cw_bottom2 bottom2 vss 8f
cw_mid mid vss 5f
.ends lna_tank
