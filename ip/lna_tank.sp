* output tank of jewlna: fixed cap, load resistor and a 3-bit cap_cmim fine-tune bank
.subckt lna_tank out tune0 tune1 tune2 enb vdd vss

* fixed cap: 480 fF puts code 3 at 2.44 GHz at tt on the extracted assembly with the bypass block
* on out, with codes 1 to 6 at every corner
* returned to vdd like the coil so that it sees the swing alone
xcfix out vdd cap_cmim w=17.85u l=17.85u

* load resistor: 7.3 kohm brings the tank to about 330 ohm, since the coil and the core alone give 390 ohm
xrl out vdd vss rppd w=1u l=28u b=0

* bank units of about 82 fF, bits 0 and 1 slightly larger to make up for the hold network
* that every bit carries whatever its weight
xcu0 out bottom0 cap_cmim w=7.51u l=7.51u
xcu1a out bottom1 cap_cmim w=7.43u l=7.43u
xcu1b out bottom1 cap_cmim w=7.43u l=7.43u
xcu2a out bottom2 cap_cmim w=7.35u l=7.35u
xcu2b out bottom2 cap_cmim w=7.35u l=7.35u
xcu2c out bottom2 cap_cmim w=7.35u l=7.35u
xcu2d out bottom2 cap_cmim w=7.35u l=7.35u

* swing dividers: an off bottom plate follows cu/(cu + cdiv + coff) of the swing on out, about
* 45% with cdiv equal to cu, so the off switch holds about half of what it would alone
xcd0 bottom0 vss cap_cmim w=7.51u l=7.51u
xcd1a bottom1 vss cap_cmim w=7.43u l=7.43u
xcd1b bottom1 vss cap_cmim w=7.43u l=7.43u
xcd2a bottom2 vss cap_cmim w=7.35u l=7.35u
xcd2b bottom2 vss cap_cmim w=7.35u l=7.35u
xcd2c bottom2 vss cap_cmim w=7.35u l=7.35u
xcd2d bottom2 vss cap_cmim w=7.35u l=7.35u

* dummy units at both ends of the unit row and of the divider row, both plates on vss
xdummy1 vss vss cap_cmim w=7.35u l=7.35u
xdummy2 vss vss cap_cmim w=7.35u l=7.35u
xdummy3 vss vss cap_cmim w=7.35u l=7.35u
xdummy4 vss vss cap_cmim w=7.35u l=7.35u

* bank switches: 24 um per unit gives a q of about 29 when on
xsw0 bottom0 tune0 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
xsw1 bottom1 tune1 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
xsw2 bottom2 tune2 vss vss sg13_lv_nmos w=96u l=0.13u ng=48 rfmode=1

* gate decoupling
* through a 1 kohm driver an off switch's cgd lifts its gate, which adds to the pmos
* gate-to-well voltage and pumps leakage out of the off nodes. one unit per bank unit holds it down.
xdec0 tune0 vss cap_cmim w=7.51u l=7.51u
xdec1a tune1 vss cap_cmim w=7.43u l=7.43u
xdec1b tune1 vss cap_cmim w=7.43u l=7.43u
xdec2a tune2 vss cap_cmim w=7.35u l=7.35u
xdec2b tune2 vss cap_cmim w=7.35u l=7.35u
xdec2c tune2 vss cap_cmim w=7.35u l=7.35u
xdec2d tune2 vss cap_cmim w=7.35u l=7.35u

* off-node hold
* an off bottom plate swings about 1 V peak to peak at input P1dB, so it is held at vdd/2. held at
* vdd its switch would see 1.8 V, and held at ground it would swing below ground and conduct.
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

* mid-supply reference, off while disabled
* the wide chain draws about 2 uA at ff and 105 C, so enable cuts it from the supply
xenable top enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the two halves are identical, each in a well tied to its own top, so the tap sits at vdd/2.
* the long diodes run near their zero-temperature point and hold the tap when cold (3 to 40 nA).
* the wide chain runs in weak inversion and takes over when hot, where it must outrun the
* switches' leakage: about 1 uA at ff, 105 C and 1.08 V, under 20 nA at 1.32 V and 27 C or below.
xlong1 long1 mid top top sg13_lv_pmos w=0.15u l=10u ng=1
xlong2 long2 mid long1 top sg13_lv_pmos w=0.15u l=10u ng=1
xlong3 long3 mid long2 top sg13_lv_pmos w=0.15u l=10u ng=1
xlong4 mid mid long3 top sg13_lv_pmos w=0.15u l=10u ng=1
xlong5 long5 vss mid mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong6 long6 vss long5 mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong7 long7 vss long6 mid sg13_lv_pmos w=0.15u l=10u ng=1
xlong8 vss vss long7 mid sg13_lv_pmos w=0.15u l=10u ng=1
xchain1 chain1 chain1 top top sg13_lv_pmos w=50u l=0.13u ng=25
xchain2 chain2 chain2 chain1 top sg13_lv_pmos w=50u l=0.13u ng=25
xchain3 chain3 chain3 chain2 top sg13_lv_pmos w=50u l=0.13u ng=25
xchain4 mid mid chain3 top sg13_lv_pmos w=50u l=0.13u ng=25
xchain5 chain5 chain5 mid mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain6 chain6 chain6 chain5 mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain7 chain7 chain7 chain6 mid sg13_lv_pmos w=50u l=0.13u ng=25
xchain8 vss vss chain7 mid sg13_lv_pmos w=50u l=0.13u ng=25
.ends lna_tank
