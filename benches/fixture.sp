* bench parts around jewlna

* mixer transconductor that loads out
.subckt mixer_load out gate vdd vss
xcouple out gate cap_cmim w=25.8u l=25.8u
xgm vdd gate vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfeed gate bias vss rppd w=0.5u l=19u b=0
vbias bias vss dc 0.55
.ends mixer_load

* bias generator of the radio: a kit pmos mirror with its own compliance
.subckt bias_source ibias vdd vss
iref ref vss dc 200u
xref ref ref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xout ibias ref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
.ends bias_source
