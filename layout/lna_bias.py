import sys

# shared drawing calls of the bias and replica blocks
sys.path.insert(0, "layout")
import draw  # noqa: E402
from draw import Mos, bottom_plate, box, drop, label, metal3_down, place, poly_contact, riser, substrate_down, top_plate, track, via1, via_array  # noqa: E402

layout, top = draw.start("lna_bias")


# substrate tie along the bottom
place("ptap1", {"w": "86.5u", "l": "1u"}, -0.5, 0)
label("vss", 5.0, 0.5)

# channel tracks between the nmos and pmos rows
track_ref, track_enb, track_gate, track_late, track_dly = 8.1, 8.7, 9.3, 9.9, 10.5

# nmos row, active tops at 7.0
top_n = 7.0
cascode = Mos("nmos", 2.0, top_n - 4.0, 20.0, 0.14, 5, "top")
mirror = Mos("nmos", 5.85, top_n - 4.0, 12.0, 0.13, 3, "top")
pull_ref = Mos("nmos", 21.0, top_n - 1.0, 1.0, 0.13, 1, "top")
pull_gate = Mos("nmos", 23.9, top_n - 0.5, 0.5, 0.13, 1, "top")
inverter_n = Mos("nmos", 30.2, top_n - 2.0, 2.0, 0.13, 1, "top")
late_n = Mos("nmos", 32.7, top_n - 0.5, 0.5, 0.13, 1, "top")

# pmos row, active bottoms at 11.6
bottom_p = 11.6
passing = Mos("pmos", 1.0, bottom_p, 80.0, 0.13, 40, "bottom")
sense = Mos("pmos", 22.4, bottom_p, 2.0, 0.13, 1, "bottom")
boost = Mos("pmos", 26.1, bottom_p, 4.0, 0.13, 2, "bottom")
inverter_p = Mos("pmos", 30.2, bottom_p, 4.0, 0.13, 2, "bottom")
late_p = Mos("pmos", 32.7, bottom_p, 1.0, 0.13, 1, "bottom")

# m3c and m3 side by side, dummy poly at each end tied to vss
for device in (cascode, mirror):
    device.dummies(device.y - 0.9)
    for x in (device.x - 0.135, device.right + 0.135):
        box("metal1", x - 0.1, 0.5, x + 0.1, device.y - 0.65)
cascode.strap((0, 2, 4), cascode.y + 2.0, cascode.strip(0), mirror.strip(3))
mirror.strap((1, 3), mirror.y + 2.0, cascode.strip(0), mirror.strip(3))
cascode.strap((1, 3, 5), cascode.y + 1.0, 0.55, cascode.strip(5))
mirror.strap((0, 2), mirror.y + 1.0, mirror.strip(0), 10.15)
riser(3.4, cascode.bar, 7.9)
label("vcas", 3.4, 7.7)
drop(mirror.centre(1), mirror.bar, track_ref)

# m3's sources straight down to the substrate tie
via1(10.0, mirror.y + 1.0)
box("metal1", 9.9, 0.5, 10.1, mirror.y + 1.0)

# top: m3c drains straight up to the pass switch drains
via1(0.7, cascode.y + 1.0)
riser(0.7, cascode.y + 1.0, bottom_p + 1.0)
via1(0.7, bottom_p + 1.0)

# sources of the small nmos to vss
for device in (pull_ref, pull_gate, inverter_n, late_n):
    box("metal1", device.strip(0) - 0.08, 0.5, device.strip(0) + 0.08, device.y + 0.1)


# metal1 from the drain strip across to a riser at x
def drain_jog(device, y, x):
    box("metal1", device.strip(1) - 0.08, y - 0.15, x + 0.1, y + 0.15)


# pull-downs
drain_jog(pull_ref, pull_ref.y + 0.35, 22.15)
drop(22.15, pull_ref.y + 0.2, track_ref)
drain_jog(pull_gate, pull_gate.y + 0.25, 25.05)
drop(25.05, pull_gate.y + 0.1, track_gate)
drop(pull_gate.centre(0), pull_gate.bar, track_enb)

# switch gates on enb: pass and sense bars joined, one riser down through the pull_ref gate
box("metal1", passing.centre(39), passing.bar - 0.13, sense.centre(0), passing.bar + 0.13)
riser(pull_ref.centre(0), pull_ref.bar, passing.bar)
via1(pull_ref.centre(0), track_enb)

# pass switch: sources to the ibias tap, drains strapped to top
# the ntap1 PCell draws nBuLay, which must stay 3.2 um from another net's (NBL.c), so the
# ibias tap stops short of the sense switch and the ref tap sits at the far side of its well
place("ntap1", {"w": "20.7u", "l": "1u"}, 1.0, bottom_p + 2.8)
box("metal1", 1.22, bottom_p + 2.83, sense.strip(0) + 0.08, bottom_p + 3.77)
for k in range(0, 41, 2):
    passing.extend(k, bottom_p + 3.0)
passing.strap(range(1, 40, 2), bottom_p + 1.0, 0.55, passing.strip(39))
sense.extend(0, bottom_p + 3.0)
box("nwell", 0.69, bottom_p - 0.31, 23.6, bottom_p + 4.04)
label("ibias", 10.0, bottom_p + 3.3)

# sense switch drain to ref
drain_jog(sense, bottom_p + 1.0, 23.55)
drop(23.55, bottom_p + 1.0, track_ref)

# fast-start switch in its own well on ref
place("ntap1", {"w": "1.8u", "l": "1u"}, 25.8, bottom_p + 2.8)
for k in (0, 2):
    boost.extend(k, bottom_p + 3.0)
box("nwell", 25.56, bottom_p - 0.31, 27.84, bottom_p + 4.04)
box("metal1", 25.6, bottom_p + 2.83, 26.3, bottom_p + 3.77)
drop(25.7, bottom_p + 3.3, track_ref)
boost.strap((1,), bottom_p + 1.0, boost.strip(1), 28.2)
via1(28.2, bottom_p + 1.0)
drop(28.2, bottom_p + 1.0, track_gate)
drop(boost.centre(0), boost.bar, track_late)

# enable inverter and delay inverter in the vdd well
place("ntap1", {"w": "3u", "l": "1u"}, 31.3, bottom_p + 2.8)
box("metal1", inverter_p.strip(0) - 0.08, bottom_p + 2.83, 34.08, bottom_p + 3.77)
for k in (0, 2):
    inverter_p.extend(k, bottom_p + 3.0)
late_p.extend(0, bottom_p + 3.0)
box("nwell", 29.66, bottom_p - 0.31, 34.54, bottom_p + 4.04)
label("vdd", 33.0, bottom_p + 3.3)

riser(inverter_n.centre(0), inverter_n.bar, inverter_p.bar)
label("en", inverter_n.centre(0), 9.0)
drain_jog(inverter_n, inverter_n.y + 0.65, 31.85)
inverter_p.strap((1,), bottom_p + 1.0, inverter_p.strip(1), 31.85)
via1(31.85, bottom_p + 1.0)
riser(31.85, inverter_n.y + 0.5, bottom_p + 1.0)
via1(31.85, track_enb)

riser(late_n.centre(0), late_n.bar, late_p.bar)
via1(late_n.centre(0), track_dly)
drain_jog(late_n, late_n.y + 0.25, 33.95)
drain_jog(late_p, bottom_p + 0.5, 33.95)
riser(33.95, late_n.y + 0.1, bottom_p + 0.65)
via1(33.95, track_late)

# delay and gate feed resistors, folded by the PCell with the schematic's l and b, both ends on the left
delay_x, feed_x, resistor_y = 36.5, 63.5, 16.9
place("rppd", {"w": "0.5u", "l": "24.365u", "b": "7"}, delay_x, resistor_y, 3)
drop(delay_x - 0.3, resistor_y - 5.0, track_enb)
box("metal1", delay_x - 1.2, resistor_y - 0.4, delay_x - 0.13, resistor_y - 0.1)
drop(delay_x - 1.1, resistor_y - 0.25, track_dly)

place("rppd", {"w": "0.5u", "l": "21.725u", "b": "5"}, feed_x, resistor_y, 3)
drop(feed_x - 0.3, resistor_y - 3.65, track_ref)
box("metal1", feed_x - 1.2, resistor_y - 0.4, feed_x - 0.13, resistor_y - 0.1)
drop(feed_x - 1.1, resistor_y - 0.25, track_gate)

# tracks
track(track_ref, mirror.centre(1) - 0.15, feed_x - 0.15)
track(track_enb, pull_ref.centre(0) - 0.15, delay_x - 0.15)
track(track_gate, 24.9, feed_x - 0.95)
track(track_late, boost.centre(0) - 0.15, 34.1)
track(track_dly, late_n.centre(0) - 0.15, 50.5)
label("enb", 28.0, track_enb, "metal2_text")
label("gate", 40.0, track_gate, "metal2_text")

# reference and delay capacitors above the band
plate_y = 18.8
place("cmim", {"w": "45u", "l": "45u"}, 1.0, plate_y)
place("cmim", {"w": "36u", "l": "54u"}, 48.0, plate_y)
top_plate(10.0, plate_y, track_ref - 0.15)
metal3_down(10.35, 11.5, track_ref)
top_plate(49.0, plate_y, track_dly - 0.15)
metal3_down(49.35, 50.5, track_dly)
bottom_plate(0.4, plate_y, 0.1)
substrate_down(0.4, 0.5)
bottom_plate(82.6, plate_y, 0.1)
substrate_down(82.6, 0.5)

layout.write(output)
