import sys

# shared drawing calls of the bias and replica blocks
sys.path.insert(0, "layout")
import draw  # noqa: E402
from draw import Mos, bottom_plate, box, drop, label, metal3_down, place, poly_contact, riser, substrate_down, top_plate, track, via1, via_array  # noqa: E402

layout, top = draw.start("lna_replica")


# substrate tie
place("ptap1", {"w": "31.1u", "l": "1u"}, 0, 0)

# nmos row, active tops at 7.0
top_n = 7.0
replica = Mos("nmos", 2.5, top_n - 4.0, 48.0, 0.14, 12, "top")
low = Mos("nmos", 10.6, top_n - 2.5, 5.0, 1.0, 2, "top")
shunt = Mos("nmos", 15.1, top_n - 0.5, 0.5, 4.4, 1, "top")
pulldown = Mos("nmos", 20.9, top_n - 1.0, 1.0, 0.13, 1, "top")
cas_pulldown = Mos("nmos", 22.7, top_n - 2.0, 2.0, 0.13, 1, "top")

# channel tracks
track_xr, track_vcas, track_enb, track_vdd, track_cas, track_bypass = 8.2, 8.8, 9.4, 10.0, 10.6, 11.2

# m2r: drain on the gate bar, source strap to xr, dummy poly at each end tied to vss
replica.dummies(replica.y - 0.9)
for x in (replica.x - 0.135, replica.right + 0.135):
    box("metal1", x - 0.1, 0.5, x + 0.1, replica.y - 0.6)
drains = range(1, replica.fingers, 2)
for k in drains:
    replica.extend(k, replica.bar)
box("metal1", replica.strip(1), replica.bar - 0.13, replica.strip(drains[-1]) + 0.08, replica.bar + 0.13)
replica.strap(range(0, replica.fingers + 1, 2), replica.y + 1.0, 1.6, replica.strip(replica.fingers))
via1(1.75, replica.y + 1.0)
drop(1.75, replica.y + 1.0, track_xr)
drop(replica.strip(2) + 0.25, replica.bar, track_vcas)

# lower diode and shunt to vss
for device, strips in ((low, (0, 2)), (shunt, (0,)), (pulldown, (0,)), (cas_pulldown, (0,))):
    for k in strips:
        box("metal1", device.strip(k) - 0.08, 0.5, device.strip(k) + 0.08, device.y + 0.1)
low.extend(1, low.bar)
drop(low.strip(1), low.bar, track_xr)

# shunt drain to xr, gate to vdd
drain = shunt.strip(1)
box("metal1", drain - 0.08, shunt.y + 0.1, drain + 0.6, shunt.y + 0.4)
drop(drain + 0.5, shunt.y + 0.1, track_xr)
drop(shunt.centre(0), shunt.bar, track_vdd)

# pull-down drain to vcas, gate to enb
drain = pulldown.strip(1)
box("metal1", drain - 0.08, pulldown.y + 0.2, drain + 0.6, pulldown.y + 0.5)
drop(drain + 0.5, pulldown.y + 0.2, track_vcas)
drop(pulldown.centre(0), pulldown.bar, track_enb)

# cas pull-down drain to cas, gate to bypass
drain = cas_pulldown.strip(1)
box("metal1", drain - 0.08, cas_pulldown.y + 0.2, drain + 0.6, cas_pulldown.y + 0.5)
drop(drain + 0.5, cas_pulldown.y + 0.2, track_cas)
drop(cas_pulldown.centre(0), cas_pulldown.bar, track_bypass)

track(track_xr, 1.6, shunt.strip(1) + 0.65)

# pmos switch and cas pass switch in one vdd well
bottom_p = 13.0
switch = Mos("pmos", 6.0, bottom_p, 10.0, 0.13, 2, "bottom")
place("ntap1", {"w": "4u", "l": "1u"}, 5.4, bottom_p + 5.8)
box("nwell", 2.3, bottom_p - 0.31, 10.0, bottom_p + 7.04)

# pass switch: outer strips down to vcas, middle strip to cas, gate bar on top down its left side to bypass
passgate = Mos("pmos", 3.0, bottom_p, 10.0, 0.13, 2, "top")
for k, y in ((0, track_vcas), (1, track_cas), (2, track_vcas - 0.15)):
    box("metal1", passgate.strip(k) - 0.08, y, passgate.strip(k) + 0.08, bottom_p + 2.5)
for k, y in ((0, track_vcas), (1, track_cas)):
    via1(passgate.strip(k), y)
# the right strip joins m2r's vcas via on metal1, since a via of its own would sit 0.25 um from it
box("metal1", replica.strip(2) + 0.25, track_vcas - 0.15, passgate.strip(2) + 0.08, track_vcas + 0.15)
box("metal1", 2.4, passgate.bar - 0.13, passgate.centre(0), passgate.bar + 0.13)
drop(2.5, passgate.bar, track_bypass)
for k in (0, 2):
    switch.extend(k, bottom_p + 5.9)
drop(switch.gate(0) + 0.3, switch.bar, track_enb)
label("vdd", 7.4, bottom_p + 6.3)

# vdd from the tap down to its track
box("metal1", 8.9, bottom_p + 5.83, 9.8, bottom_p + 6.77)
riser(9.6, track_vdd, bottom_p + 6.0)
via1(9.6, track_vdd)
track(track_vdd, shunt.centre(0), 9.75)

# feed resistor, horizontal, feed end next to the switch
resistor_x = 13.3
place("rppd", {"w": "0.5u", "l": "16u", "b": "0"}, resistor_x, bottom_p + 2.75, 3)
switch.strap((1,), bottom_p + 2.5, switch.strip(1), resistor_x - 0.28)
via1(resistor_x - 0.28, bottom_p + 2.5)
drop(resistor_x + 16.28, bottom_p + 2.5, track_vcas)

track(track_enb, switch.gate(0) + 0.15, pulldown.gate(0) + 0.25)
track(track_cas, 1.7, 31.5)
track(track_bypass, 2.35, cas_pulldown.centre(0) + 0.15)

# decoupling capacitor on cas above the band
plate_y = 23.2
place("cmim", {"w": "61u", "l": "61u"}, 2.0, plate_y)
top_plate(30.0, plate_y, track_cas - 0.15)
metal3_down(30.35, 31.5, track_cas)
track(track_vcas, passgate.strip(0) - 0.15, 31.5)
bottom_plate(0.4, plate_y, 0.1)
substrate_down(0.4, 0.5)

# ports
label("vss", 0.5, 0.5)
label("vcas", 31.0, track_vcas, "metal2_text")
label("enb", pulldown.gate(0), track_enb, "metal2_text")
label("cas", 31.0, track_cas, "metal2_text")
label("bypass", cas_pulldown.centre(0), track_bypass, "metal2_text")

layout.write(output)
