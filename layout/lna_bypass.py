import sys

sys.path.insert(0, "layout")
import draw  # noqa: E402
from draw import Mos, box, label, place, riser, top_plate, track, via1, via_array  # noqa: E402

layout, top = draw.start("lna_bypass")
draw.layers["metal3_text"] = layout.layer(30, 25)
draw.layers["topmetal1_text"] = layout.layer(126, 25)


def via2(x, y):
    via_array("via2", "metal2", "metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# logic pin: via1 and via2 on a riser, metal3 down to the bottom edge
def pin(name, x, y):
    via1(x, y)
    box("metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via2(x, y)
    box("metal3", x - 0.15, 0.0, x + 0.15, y + 0.15)
    label(name, x, 0.5, "metal3_text")


# substrate tie along the bottom
place("ptap1", {"w": "39.5u", "l": "1u"}, 0.3, 0)
label("vss", 1.0, 0.5)

# rf switches in one row, active bottoms at 2.5, each under its gate feed
# the feed's left end is the gate end, right above the gate bar; its right end is the drive
row_y, feed_y = 2.5, 9.0
feeds = {"match": 4.0, "series1": 9.3, "shunt": 14.6, "series2": 26.3}
widths = {"match": 4.0, "series1": 8.0, "shunt": 2.0, "series2": 4.0}
fingers = {"match": 2, "series1": 2, "shunt": 1, "series2": 1}
switches = {}
for name, x in feeds.items():
    switches[name] = Mos("nmos", x - 0.155, row_y, widths[name], 0.13, fingers[name], "top")
    place("rppd", {"w": "0.5u", "l": "16u", "b": "5"}, x, feed_y)
    riser(x + 0.25, switches[name].bar, feed_y - 0.29)
match, series1, shunt, series2 = (switches[name] for name in feeds)

# drive tracks under the feeds
amplify_y, bypass_y = 7.6, feed_y - 0.29
for name in ("match", "series1", "series2"):
    via1(feeds[name] + 3.65, bypass_y)
track(bypass_y, feeds["match"] + 3.5, 39.45)
drive = feeds["shunt"] + 3.65
box("metal1", drive - 0.15, amplify_y - 0.15, drive + 0.15, bypass_y)
via1(drive, amplify_y)
track(amplify_y, drive - 0.15, 31.65)
label("amplify", 24.0, amplify_y, "metal2_text")

# load from the pad to the match drain, match sources to vss
# the drain is the middle strip, so the pad's load carries one diffusion's junction, not two
place("rppd", {"w": "2u", "l": "3.08u", "b": "0"}, 0.8, 2.9)
via1(2.0, 6.26)
via1(match.strip(1), 3.8)
box("metal2", 1.85, 6.11, match.strip(1) + 0.15, 6.41)
box("metal2", match.strip(1) - 0.15, 3.65, match.strip(1) + 0.15, 6.41)
for k in (0, 2):
    box("metal1", match.strip(k) - 0.08, 0.5, match.strip(k) + 0.08, row_y + 0.5)

# attenuator from the pad to the series1 drain, between match and series1
place("rppd", {"w": "1u", "l": "1.92u", "b": "0"}, 6.0, 3.3)

# middle: series1 sources, shunt drain and series2 drain
middle_y = 3.0
for x in (series1.strip(0), series1.strip(2), shunt.strip(0), series2.strip(0)):
    via1(x, middle_y)
track(middle_y, series1.strip(0) - 0.15, series2.strip(0) + 0.15)
box("metal1", shunt.strip(1) - 0.08, 0.5, shunt.strip(1) + 0.08, row_y + 0.5)

# hold from tap to vss, its tap end up on metal3 to the tap strap
place("rppd", {"w": "0.5u", "l": "24u", "b": "7"}, 19.6, 2.2)
via1(19.85, 1.92)
box("metal2", 19.7, 1.77, 20.25, 2.07)
via2(19.85, 1.92)
box("metal1", 24.38, 0.5, 24.84, 2.03)
box("metal3", 19.7, 1.77, 20.0, 4.15)
box("metal3", 19.7, 3.85, 28.5, 4.15)

# c2 above the band on the out side; the pad lands on topmetal1 beside it
cap_y = 28.6
place("cmim", {"w": "20u", "l": "20u"}, 23.0, cap_y)

# pad: a topmetal1 landing down to metal3, then on metal2 to the load and the attenuator
box("topmetal1", 1.55, cap_y + 0.55, 20.45, cap_y + 19.45)
top_plate(4.0, cap_y, 2.47)
box("metal2", 1.65, 2.47, 6.65, 3.17)
via1(1.8, 2.62)
via1(6.5, 3.02)
via_array("via2", "metal2", "metal3", 4.35, 2.47, 5.5, 3.17)
label("pad", 11.0, cap_y + 10.0, "topmetal1_text")

# near: attenuator to the series1 drain, the middle strip, so that the pad's attenuator carries
# one shared diffusion's junction rather than the two outer ones
via1(6.5, 5.5)
via1(series1.strip(1), 5.5)
box("metal2", 6.35, 5.35, series1.strip(1) + 0.15, 5.65)

# tap: c2's top plate down to the series2 source
top_plate(27.0, cap_y, 3.85)
via1(series2.strip(1), 4.0)
box("metal2", series2.strip(1) - 0.15, 3.85, 28.5, 4.15)
via2(28.1, 4.0)

# out: c2's bottom plate widened to the right, up to a topmetal1 strap down to the bottom edge
box("metal5", 43.0, cap_y - 0.6, 47.7, cap_y + 20.6)
box("topmetal1", 44.4, 0.0, 47.4, cap_y + 20.6)
for i in range(2):
    for j in range(12):
        x, y = 45.0 + i * 1.4, cap_y + 0.9 + j * 1.6
        box("topvia1", x, y, x + 0.42, y + 0.42)
label("out", 45.9, cap_y + 10.0, "topmetal1_text")

# drive logic: enb inverted to enable, nand of enable and byp, then the inverter to bypass
# nmos active 2.5 to 3.5 with gate bars up, pmos from 5.2 in the vdd well with gate bars down
bottom_p = 5.2
nand_n1 = Mos("nmos", 32.2, row_y, 1.0, 0.13, 1, "top")
nand_n2 = Mos("nmos", 34.7, row_y, 1.0, 0.13, 1, "top")
inverter_n = Mos("nmos", 37.7, row_y, 1.0, 0.13, 1, "top")
nand_p1 = Mos("pmos", 32.2, bottom_p, 1.0, 0.13, 1, "bottom")
nand_p2 = Mos("pmos", 34.7, bottom_p, 1.0, 0.13, 1, "bottom")
inverter_p = Mos("pmos", 37.7, bottom_p, 2.0, 0.13, 1, "bottom")
enable_n = Mos("nmos", 29.0, row_y, 1.0, 0.13, 1, "top")
enable_p = Mos("pmos", 29.0, bottom_p, 1.0, 0.13, 1, "bottom")
gate_y = 4.35
for device in (nand_n1, nand_n2, inverter_n, enable_n):
    riser(device.centre(0), device.bar, device.bar + 1.04)

# stack and vss
box("metal1", nand_n1.strip(1) - 0.08, 2.55, nand_n2.strip(0) + 0.08, 2.85)
for x in (nand_n2.strip(1), inverter_n.strip(0), enable_n.strip(0)):
    box("metal1", x - 0.08, 0.5, x + 0.08, row_y + 0.5)

# amplify: nand drains on a riser at the left, across to the inverter gate on metal2
amplify_x = 31.5
box("metal1", amplify_x - 0.1, 2.9, nand_n1.strip(0) + 0.08, 3.2)
box("metal1", amplify_x - 0.1, 5.55, nand_p1.strip(0) + 0.08, 5.85)
riser(amplify_x, 2.9, 5.85)
via1(amplify_x, 5.7)
via1(nand_p2.strip(1), 5.7)
via1(inverter_n.centre(0), gate_y)
track(5.7, amplify_x - 0.15, inverter_n.centre(0) + 0.15)
box("metal2", inverter_n.centre(0) - 0.15, gate_y, inverter_n.centre(0) + 0.15, 5.7)
box("metal2", amplify_x - 0.15, 5.7, amplify_x + 0.15, amplify_y)

# bypass: inverter drains on a riser at the right, up to the feed track on metal3
bypass_x = 39.3
box("metal1", inverter_n.strip(1) - 0.08, 2.85, bypass_x + 0.1, 3.15)
box("metal1", inverter_p.strip(1) - 0.08, 5.55, bypass_x + 0.1, 5.85)
riser(bypass_x, 2.85, 5.85)
pin("bypass", bypass_x, gate_y)
box("metal3", bypass_x - 0.15, gate_y, bypass_x + 0.15, bypass_y + 0.15)
via2(bypass_x, bypass_y)

# enable: inverter drains on a riser at its right, across to the nand gate on metal2
enable_x = 30.3
box("metal1", enable_n.strip(1) - 0.08, 2.85, enable_x + 0.1, 3.15)
box("metal1", enable_p.strip(1) - 0.08, 5.55, enable_x + 0.1, 5.85)
riser(enable_x, 2.85, 5.85)
via1(enable_x, gate_y)
via1(nand_n1.centre(0), gate_y)
track(gate_y, enable_x - 0.15, nand_n1.centre(0) + 0.15)
pin("enb", enable_n.centre(0), gate_y)
pin("byp", nand_n2.centre(0), gate_y)

# vdd: pmos sources up to the well tap
place("ntap1", {"w": "6.6u", "l": "1u"}, 32.5, 8.0)
box("metal1", 32.55, 8.03, 39.05, 8.97)
for x in (nand_p1.strip(1), nand_p2.strip(0), inverter_p.strip(0)):
    box("metal1", x - 0.08, bottom_p + 0.5, x + 0.08, 8.5)
box("nwell", 31.89, bottom_p - 0.31, 39.34, 9.24)
# the enable pmos shares the well, its source joins the nand's vdd strip below the feed vias
box("metal1", enable_p.strip(0) - 0.08, bottom_p + 0.5, enable_p.strip(0) + 0.08, 7.5)
box("metal1", enable_p.strip(0) - 0.08, 7.2, nand_p1.strip(1) + 0.08, 7.5)
box("nwell", 28.69, bottom_p - 0.31, 31.89, 6.6)
label("vdd", 36.0, 8.5)

layout.write(output)  # noqa: F821 (set by klayout -rd output=...)
