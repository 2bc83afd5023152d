* replica stack of jewlna: sets vcas so that vx stays near 0.3 V
.subckt lna_replica enb bypass vcas cas vdd vss

* feed
* on-resistance about 3% of the feed resistor
xswitch feed enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* 8.3 kOhm, about 40 uA at tt
xrfeed feed vcas vss rppd w=0.5u l=16u b=0

* cascode replica
* twelve of m2's fingers at 1 uA/um at tt. Nearer weak inversion its vgs moves less with the feed
* current, which swings 3:1 over the corners. The kit draws l and w for each instance whatever its
* area, and magic extracts a finger as an instance, so each finger adds its own draw to the average.
xm2r vcas vcas xr vss sg13_lv_nmos w=48u l=0.14u ng=12

* lower element
* long-channel diode: its vgs rises with vt at ss_cold, where the feed current is lowest. Half the
* width of the first cut makes up most of what m2r's width took off vcas, and at the higher density
* its vgs falls less with heat, so vx at ss_hot sits above vx at ss_cold.
xlow xr xr vss vss sg13_lv_nmos w=5u l=1u ng=2
* triode shunt of about 29 kOhm: takes more of the feed at 1.32 V and -40 C, where the diode sits
* highest. It sets vx at ss_cold against ss_hot: a shorter shunt lowers the cold corner most.
xshunt xr vdd vss vss sg13_lv_nmos w=0.5u l=4.4u ng=1

* cascode gate switch
* m2's gate alone is switched, so m3c keeps vcas and the bias stays on in bypass. a pmos
* passes vcas at 0.9 V from a 1.08 V supply, which an nmos cannot.
xpass cas bypass vcas vdd sg13_lv_pmos w=10u l=0.13u ng=2
* holds m2 off in bypass
xpdcas cas bypass vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* cascode gate decoupling, on m2's side of the switch so that it stays an rf ground
* 5.6 pF, at least 5 pF at bcs
xdecap cas vss cap_cmim w=61u l=61u
* no capacitor on vcas: a 3 pF hold there slowed vcas at enable past the fast start, whose release
* then left m1's gate 15 mV high at ss_cold, decaying through rg for microseconds. Without it the
* return from bypass takes 4 ns longer at ss_cold (mode_change bench).

* pull-down while disabled, minimum size
xpd vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_replica
