import sys

# shared drawing calls of the bias and replica blocks
sys.path.insert(0, "layout")
import draw  # noqa: E402
from draw import Mos, bottom_plate, box, drop, label, metal3_down, place, poly_contact, riser, substrate_down, top_plate, track, via1, via_array  # noqa: E402

layout, top = draw.start("lna_replica")


# substrate tie
place("ptap1", {"w": "26u", "l": "1u"}, 0, 0)

# nmos row, active tops at 7.0
top_n = 7.0
replica = Mos("nmos", 2.5, top_n - 4.0, 12.0, 0.13, 3, "top")
low = Mos("nmos", 6.0, top_n - 5.0, 10.0, 1.0, 2, "top")
shunt = Mos("nmos", 10.5, top_n - 0.5, 0.5, 3.75, 1, "top")
pulldown = Mos("nmos", 15.8, top_n - 1.0, 1.0, 0.13, 1, "top")

# channel tracks
track_xr, track_vcas, track_enb, track_vdd = 8.2, 8.8, 9.4, 10.0

# m2r: drain on the gate bar, source strap to xr, dummy poly at each end tied to vss
replica.dummies(replica.y - 0.9)
for x in (replica.x - 0.135, replica.right + 0.135):
    box("metal1", x - 0.1, 0.5, x + 0.1, replica.y - 0.6)
for k in (1, 3):
    replica.extend(k, replica.bar)
box("metal1", replica.strip(1), replica.bar - 0.13, replica.strip(3) + 0.08, replica.bar + 0.13)
replica.strap((0, 2), replica.y + 1.0, 1.6, replica.strip(2))
via1(1.75, replica.y + 1.0)
drop(1.75, replica.y + 1.0, track_xr)
drop(replica.strip(2) + 0.25, replica.bar, track_vcas)

# lower diode and shunt to vss
for device, strips in ((low, (0, 2)), (shunt, (0,)), (pulldown, (0,))):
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

track(track_xr, 1.6, shunt.strip(1) + 0.65)

# pmos switch in its vdd well
bottom_p = 11.8
switch = Mos("pmos", 6.0, bottom_p, 10.0, 0.13, 2, "bottom")
place("ntap1", {"w": "4u", "l": "1u"}, 5.4, bottom_p + 5.8)
box("nwell", 5.0, bottom_p - 0.31, 10.0, bottom_p + 7.04)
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
track(track_vcas, replica.strip(2) + 0.1, 31.5)

track(track_enb, switch.gate(0) + 0.15, pulldown.gate(0) + 0.25)

# decoupling capacitor above the band
plate_y = 22.0
place("cmim", {"w": "61u", "l": "61u"}, 2.0, plate_y)
top_plate(30.0, plate_y, track_vcas - 0.15)
metal3_down(30.35, 31.5, track_vcas)
bottom_plate(0.4, plate_y, 0.1)
substrate_down(0.4, 0.5)

# ports
label("vss", 0.5, 0.5)
label("vcas", 31.0, track_vcas, "metal2_text")
label("enb", pulldown.gate(0), track_enb, "metal2_text")

layout.write(output)
