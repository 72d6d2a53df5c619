import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "hvtp": (78, 44), "capm": (89, 44),
    "capm2": (97, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, spacing and the enclosure the cut needs in the metal below and above
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
    "via3": (0.2, 0.2), "via4": (0.8, 0.8),
}
STACK = [("met1", "via1", "met2", 0.085, 0.085), ("met2", "via2", "met3", 0.085, 0.065),
         ("met3", "via3", "met4", 0.09, 0.065), ("met4", "via4", "met5", 0.19, 0.31)]

MIM_SIDE = 173.0
SD = 0.29          # contacted source or drain strip
RING = 0.29        # guard ring tap width


def snap(value):
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))
        return (x0, y0, x1, y1)

    def grow(self, layer, box, margin):
        x0, y0, x1, y1 = box
        return self.box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        """Fills the box with as many cuts as fit, centred; returns the count."""
        size, space = CUTS[layer]
        pitch = pitch or size + space
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, x0, y0, x1, y1, pitch=None):
        """Joins two metals over a box with every cut between them; the box is the metals' overlap."""
        names = [step[0] for step in STACK] + ["met5"]
        for metal, cut, above, enclose_low, enclose_high in STACK[names.index(lower):names.index(upper)]:
            margin = max(enclose_low, enclose_high)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, pitch)
            self.box(metal, x0, y0, x1, y1)
            self.box(above, x0, y0, x1, y1)

    def label(self, layer, name, x0, y0, x1, y1):
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.cell.shapes(index).insert(db.Text(name, db.Trans(db.Vector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))


class Device:
    """One multi-finger MOSFET in its own guard ring, diff lower left corner at (x, y)."""

    def __init__(self, kind, width, length, fingers, flavour=""):
        self.kind = kind                      # "n" or "p"
        self.finger = width / fingers
        self.length = length
        self.fingers = fingers
        self.flavour = flavour                # lvt, hvt, hv or ""
        self.thick = flavour == "hv"
        self.diff_width = fingers * length + (fingers + 1) * SD
        self.side = 0.45 if self.thick else 0.4
        self.bottom = 0.55
        self.top = 0.95

    def ring_box(self, x, y):
        return (x - self.side - RING, y - self.bottom - RING,
                x + self.diff_width + self.side + RING, y + self.finger + self.top + RING)

    def well_margin(self):
        return 0.33 if self.thick else 0.18

    def draw(self, sheet, x, y, source_bus=False):
        top = y + self.finger
        right = x + self.diff_width
        sheet.box("diff", x, y, right, top)
        sheet.box("nsdm" if self.kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
        if self.thick and self.kind == "n":
            sheet.box("hvntm", x - 0.185, y - 0.185, right + 0.185, top + 0.185)

        # fingers and their bus above the diff
        gates = []
        for index in range(self.fingers):
            left = x + SD + index * (self.length + SD)
            gates.append((left, left + self.length))
            sheet.box("poly", left, y - 0.13, left + self.length, top + 0.2)
        bus_left = min(gates[0][0], (x + right) / 2 - 0.25)
        bus_right = max(gates[-1][1], (x + right) / 2 + 0.25)
        sheet.box("poly", bus_left, top + 0.12, bus_right, top + 0.53)
        sheet.cuts("licon", bus_left + 0.08, top + 0.24, bus_right - 0.08, top + 0.41)
        lic_left, lic_right = bus_left + 0.08, bus_right - 0.08
        sheet.box("npc", lic_left - 0.1, top + 0.14, lic_right + 0.1, top + 0.51)
        sheet.box("li", lic_left - 0.08, top + 0.24, lic_right + 0.08, top + 0.41)
        sheet.cuts("mcon", lic_left, top + 0.24, lic_right, top + 0.41)
        self.gate = sheet.box("met1", lic_left - 0.06, top + 0.15, lic_right + 0.06, top + 0.51)
        if self.flavour in ("lvt", "hvt"):
            sheet.box("lvtn" if self.flavour == "lvt" else "hvtp",
                      gates[0][0] - 0.18, y - 0.18, gates[-1][1] + 0.18, top + 0.18)

        # source and drain strips, source first
        self.strips = []
        for index in range(self.fingers + 1):
            left = x + index * (self.length + SD)
            sheet.cuts("licon", left + 0.06, y + 0.06, left + 0.23, top - 0.06, 0.34)
            sheet.box("li", left + 0.06, y - 0.02, left + 0.23, top + 0.02)
            sheet.cuts("mcon", left + 0.06, y + 0.06, left + 0.23, top - 0.06, 0.36)
            self.strips.append(sheet.box("met1", left, y, left + SD, top))
        sources, drains = self.strips[0::2], self.strips[1::2]

        # buses over the diff: drain above, source below when the source leaves the ring
        split = y + self.finger / 2 if source_bus else y
        low = split + 0.2 if source_bus else y + 0.1
        self.drain = sheet.box("met2", x, low, right, top - 0.15)
        for strip in drains:
            sheet.cuts("via1", strip[0] + 0.07, low + 0.085, strip[2] - 0.07, top - 0.235)
        if source_bus:
            self.source = sheet.box("met2", x, y + 0.1, right, split - 0.2)
            for strip in sources:
                sheet.cuts("via1", strip[0] + 0.07, y + 0.185, strip[2] - 0.07, split - 0.285)
        else:
            for strip in sources:
                sheet.box("met1", strip[0], y - self.bottom - RING / 2, strip[2], strip[3])

        # guard ring, tied on its lower side
        ring = self.ring_box(x, y)
        self.tie = guard(sheet, ring, "p" if self.kind == "n" else "n")
        self.ring = ring
        if self.kind == "p":
            self.well = sheet.grow("nwell", ring, self.well_margin())
        if self.thick:
            sheet.grow("hvi", self.well if self.kind == "p" else ring, 0.185 if self.kind == "n" else 0.0)
        return self


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def band(sheet, layer, outer, inner):
    """The ring of a layer between two outlines, as four boxes."""
    for side in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                 (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
        sheet.box(layer, *side)


def guard(sheet, ring, tap):
    """Tap ring of RING width on the outline given, li all round, met1 on its lower side."""
    inner = (ring[0] + RING, ring[1] + RING, ring[2] - RING, ring[3] - RING)
    band(sheet, "tap", ring, inner)
    band(sheet, "psdm" if tap == "p" else "nsdm", grown(ring, 0.125), grown(inner, -0.125))
    for along in ((inner[0] + 0.1, ring[1] + 0.06, inner[2] - 0.1, ring[1] + 0.23),
                  (inner[0] + 0.1, inner[3] + 0.06, inner[2] - 0.1, inner[3] + 0.23),
                  (ring[0] + 0.06, inner[1] + 0.1, ring[0] + 0.23, inner[3] - 0.1),
                  (inner[2] + 0.06, inner[1] + 0.1, inner[2] + 0.23, inner[3] - 0.1)):
        sheet.cuts("licon", *along, 0.34)
    band(sheet, "li", grown(ring, -0.06), grown(inner, 0.06))
    sheet.cuts("mcon", inner[0] + 0.1, ring[1] + 0.06, inner[2] - 0.1, ring[1] + 0.23, 0.36)
    return sheet.box("met1", ring[0], ring[1], ring[2], inner[1])


def tie_down(sheet, tie, rail, x):
    """Ring to a met3 rail below: met1 tie, via1, met2 down the side, via2 into the rail."""
    pad = (x, tie[1] - 0.45, x + 0.5, tie[3])
    sheet.via("met1", "met2", *pad)
    sheet.box("met2", x, rail[1], x + 0.5, pad[3])
    sheet.via("met2", "met3", x, rail[1], x + 0.5, rail[3])


def mim(sheet, left, bottom):
    """Stacked MIM: met3 and met5 on the bottom-plate net, met4 on the top-plate net."""
    right, top = left + MIM_SIDE, bottom + MIM_SIDE
    sheet.box("capm", left, bottom, right, top)
    sheet.box("capm2", left, bottom, right, top)
    sheet.cuts("via3", left + 1.0, bottom + 1.0, right - 1.0, top - 1.0, 3.0)
    sheet.cuts("via4", left + 1.0, bottom + 1.0, right - 1.0, top - 1.0, 4.0)
    plate4 = sheet.box("met4", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)

    # bottom plate: met3 and met5 joined through a met4 island left of the stack
    island = (left - 5.0, bottom, left - 2.0, top)
    plate3 = sheet.box("met3", island[0] - 0.5, bottom - 0.14, right + 0.14, top + 0.14)
    sheet.via("met3", "met5", *island)
    sheet.box("met5", island[0] - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    return plate3, plate4


# each slot: switch, pull-down and pull-up of its driver, and the rails of the switch ring, the
# pull-down and the pull-up; "deep" puts the pull-down and switch in one deep n-well on VNEG, and
# "boost" draws the gate bootstrap left of the slot and gives the pull-down a deep n-well of its own
LOW_SLOTS = {
    "N": dict(switch=("n", 30, 0.15, 6, "lvt"), down=("n", 1, 0.15, 1), up=("p", 2, 0.15, 1, "hvt"),
              rails=("VSS", "VSS", "VDD")),
    "P": dict(switch=("p", 80, 0.5, 8, "lvt"), down=("n", 2, 0.15, 1), up=("p", 4, 0.15, 2, "hvt"),
              rails=("VDD", "VSS", "VDD")),
}
HIGH_SLOTS = {
    "NT": dict(switch=("n", 60, 0.5, 6, "hv"), down=("n", 1, 0.5, 1, "hv"), up=("p", 3, 0.5, 1, "hv"),
               rails=("VNEG", "VNEG", "VDD"), deep=True),
    "PT": dict(switch=("p", 120, 0.5, 12, "hv"), down=("n", 6, 0.5, 1, "hv"), up=("p", 15, 0.5, 2, "hv"),
               rails=("VPOS", "VSS", "VPOS")),
    "PT2": dict(switch=("p", 120, 0.5, 12, "hv"), down=("n", 6, 0.5, 1, "hv"), up=("p", 15, 0.5, 2, "hv"),
                rails=("VPOS", "BOOST2", "VPOS"), boost=True),
    "NB": dict(switch=("n", 30, 0.15, 6, "lvt"), down=("n", 1, 0.15, 1), up=("p", 2, 0.15, 1),
               rails=("VSS", "VSS", "VDD")),
    "PB": dict(switch=("p", 80, 0.5, 8, "lvt"), down=("n", 1, 0.15, 1), up=("p", 2, 0.15, 1),
               rails=("VDD", "VSS", "VDD")),
}
ORDER = ["NT1", "PT1", "NB1", "PB1", "NT2", "PT2", "NB2", "PB2"]
UNITS = {
    "wr_power_unit": (["VSS", "VDD"], lambda name: LOW_SLOTS[name[0]]),
    "wr_power_unit_hv": (["VSS", "VDD", "VNEG", "VPOS"], lambda name: HIGH_SLOTS[name[:2]]),
    "wr_power_unit_sx": (["VSS", "VDD", "VNEG", "VPOS"], lambda name: HIGH_SLOTS.get(name, HIGH_SLOTS[name[:2]])),
}


def deep_well(sheet, devices):
    """Deep n-well under the devices inside an n-well ring, tapped on its lower side."""
    tap = (min(d.ring[0] for d in devices) - 1.5 - RING, min(d.ring[1] for d in devices) - 1.5 - RING,
           max(d.ring[2] for d in devices) + 1.5 + RING, max(d.ring[3] for d in devices) + 1.5 + RING)
    tie = guard(sheet, tap, "n")
    well = grown(tap, 0.65)
    band(sheet, "nwell", well, grown(tap, -RING - 0.65))
    sheet.grow("dnwell", well, -0.5)
    sheet.grow("hvi", well, 0.0)
    return tie, well


def draw_boost(sheet, slot_x, y, ties):
    """Bootstrap of the PT2 gate left of its slot: kick capacitor, clamp in its own deep n-well, kick inverter."""
    capacitor = small_mim(sheet, slot_x + 1.0, y + 3.8, 10.0)
    clamp = Device("n", 10, 0.5, 1, "hv")
    clamp_x = capacitor[0][2] + 3.0 + 3.2
    clamp.draw(sheet, clamp_x + clamp.side + RING, y)
    well_tie, well = deep_well(sheet, [clamp])
    ties.append((well_tie, "VDD", well[0] + 0.7))

    kick_down = Device("n", 2, 0.5, 1, "hv")
    kick_down.draw(sheet, well[2] + 4.0 + kick_down.side + RING, y)
    kick_up = Device("p", 4, 0.5, 1, "hv")
    kick_up.draw(sheet, kick_down.ring[2] + 1.6 + kick_up.side + RING + kick_up.well_margin(), y)
    ties += [(kick_down.tie, "VSS", kick_down.ring[0] + 0.2), (kick_up.tie, "VDD", kick_up.ring[0] + 0.2)]

    # clamp drain down to VSS
    drain = clamp.drain
    sheet.box("met2", drain[2] - 0.5, 0.0, drain[2], drain[3])
    sheet.via("met2", "met3", drain[2] - 0.5, 0.0, drain[2], 2.0)

    # kick inverter output to the bottom plate
    sheet.box("met2", kick_down.drain[0], y + 0.1, kick_up.drain[2], y + 0.85)
    sheet.via("met2", "met3", kick_up.drain[0], y + 2.9, kick_up.drain[2], y + 3.8)
    sheet.box("met3", capacitor[0][0], y + 2.9, kick_up.drain[2], y + 3.8)
    parts = dict(capacitor=capacitor, clamp=clamp, kick=(kick_down, kick_up))
    return kick_up.well[2] + 2.5, parts


def join_boost(sheet, parts, up, down, input_y, route_y):
    """BOOST2 along met2 above the rings, KICK2 to the clamp gate, GT2P to the kick inverter."""
    clamp = parts["clamp"]
    plate3, plate4 = parts["capacitor"]
    corridor = route_y - 0.8
    top_tap(sheet, clamp, corridor + 0.35)
    right = top_tap(sheet, down, corridor + 0.35)[1]
    pad = (plate3[2] + 1.5, corridor - 0.45, plate3[2] + 2.3, corridor + 0.35)
    sheet.box("met2", pad[0], corridor, right, corridor + 0.35)
    sheet.via("met2", "met4", *pad)
    sheet.box("met4", plate4[0], plate4[1], pad[2], plate4[3])

    # clamp gate over met2 onto a tab of the kick plate
    centre = (clamp.gate[0] + clamp.gate[2]) / 2
    sheet.box("met1", centre - 0.2, clamp.gate[1], centre + 0.2, route_y + 0.5)
    sheet.via("met1", "met2", centre - 0.25, route_y, centre + 0.25, route_y + 0.5)
    tab = (plate3[2] - 1.5, plate3[3] - 1.0, plate3[2] - 0.5, route_y + 0.5)
    sheet.box("met2", tab[0], route_y, centre + 0.25, route_y + 0.5)
    sheet.via("met2", "met3", tab[0], route_y, tab[2], route_y + 0.5)
    sheet.box("met3", *tab)

    kick_down, kick_up = parts["kick"]
    for device in (kick_down, kick_up):
        middle = (device.gate[0] + device.gate[2]) / 2
        sheet.box("met1", middle - 0.2, device.gate[1], middle + 0.2, input_y + 0.4)
    sheet.box("met1", (kick_down.gate[0] + kick_down.gate[2]) / 2 - 0.2, input_y,
              (up.gate[0] + up.gate[2]) / 2 + 0.2, input_y + 0.4)


def small_mim(sheet, left, bottom, side):
    """Single MIM: met3 bottom plate, met4 top plate; returns both plates."""
    right, top = left + side, bottom + side
    sheet.box("capm", left, bottom, right, top)
    sheet.cuts("via3", left + 1.0, bottom + 1.0, right - 1.0, top - 1.0, 2.0)
    plate4 = sheet.box("met4", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    plate3 = sheet.box("met3", left - 0.14, bottom - 0.14, right + 0.14, top + 0.14)
    return plate3, plate4


def top_tap(sheet, device, height):
    """met2 riser from the right end of a ring's upper side, up to the height given."""
    ring = device.ring
    x0, x1 = ring[2] - 0.8, ring[2]
    sheet.cuts("mcon", x0 + 0.1, ring[3] - RING + 0.06, x1 - 0.1, ring[3] - 0.06)
    sheet.box("met1", x0, ring[3] - RING, x1, ring[3] + 0.5)
    sheet.via("met1", "met2", x0, ring[3], x1, ring[3] + 0.5)
    sheet.box("met2", x0, ring[3], x1, height)
    return x0, x1


def draw_unit(name):
    rail_names, slot_of = UNITS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    sheet = Sheet(layout, cell)
    row = len(rail_names) * 3.0 + 3.0
    y = row + 1.0
    route_y = y + 14.0

    # slots: pull-up, pull-down and switch, left to right
    slot_x = 10.0
    terminals, drains, ties = {}, {}, []
    for switch_name in ORDER:
        slot = slot_of(switch_name)
        switch, down, up = (Device(*slot[key]) for key in ("switch", "down", "up"))
        switch_rail, down_rail, up_rail = slot["rails"]
        deep = slot.get("deep", False)
        boost = slot.get("boost", False)
        if boost:
            slot_x, parts = draw_boost(sheet, slot_x, y, ties)
        up.draw(sheet, slot_x + up.side + RING + up.well_margin(), y)
        x = up.well[2] + (6.6 if deep or boost else 1.6)
        down.draw(sheet, x + down.side + RING, y)
        x = down.ring[2] + 2.2 + (switch.well_margin() if switch.kind == "p" else 0.0)
        if boost:
            # the pull-down has an isolated p-well of its own, kept 4.5 um from the switch's n-well
            well_tie, well = deep_well(sheet, [down])
            ties.append((well_tie, "VDD", well[0] + 0.7))
            x = well[2] + 4.5 + switch.well_margin()
        switch.draw(sheet, x + switch.side + RING, y, source_bus=True)
        right = switch.well[2] if switch.kind == "p" else switch.ring[2]
        if deep:
            well_tie, well = deep_well(sheet, [down, switch])
            ties.append((well_tie, "VDD", well[0] + 0.7))
            right = well[2] + 4.0
        slot_x = right + 2.5
        ties += [(up.tie, up_rail, up.ring[0] + 0.2), (switch.tie, switch_rail, switch.ring[0] + 0.2)]
        if not boost:
            ties.append((down.tie, down_rail, down.ring[0] + 0.2))

        # input: both driver gates on met1 above the rings
        input_y = max(up.ring[3], down.ring[3]) + (2.5 if deep or boost else 0.5)
        for device in (up, down):
            centre = (device.gate[0] + device.gate[2]) / 2
            sheet.box("met1", centre - 0.2, device.gate[1], centre + 0.2, input_y + 0.4)
        wire = sheet.box("met1", (up.gate[0] + up.gate[2]) / 2 - 0.2, input_y,
                         (down.gate[0] + down.gate[2]) / 2 + 0.2, input_y + 0.4)
        sheet.label("met1", "G" + switch_name[1:] + switch_name[0], *wire)

        # output: driver drains to the switch gate over met2
        join_top = y + min(up.finger, down.finger) - 0.15
        channel = down.ring[2] + 0.6
        sheet.box("met2", up.drain[0], y + 0.1, channel + 0.5, join_top)
        sheet.box("met2", channel, y + 0.1, channel + 0.5, route_y + 0.5)
        gate_centre = (switch.gate[0] + switch.gate[2]) / 2
        sheet.box("met2", channel, route_y, gate_centre + 0.25, route_y + 0.5)
        sheet.box("met2", gate_centre - 0.25, switch.gate[1], gate_centre + 0.25, route_y + 0.5)
        sheet.via("met1", "met2", gate_centre - 0.25, switch.gate[1], gate_centre + 0.25, switch.gate[3])
        if boost:
            join_boost(sheet, parts, up, down, input_y, route_y)

        # source to its terminal, drain up to the plate
        terminals.setdefault(switch_name[1:], []).append(switch)
        drains[switch_name] = switch
        sheet.via("met2", "met3", switch.source[0], y + 0.3, switch.source[2], y + 2.1)
        sheet.via("met2", "met3", *switch.drain)

    # supply rails along the lower edge, each ring tied down to its own
    width = max(slot_x, 10.0 + MIM_SIDE + 3.0)
    rails = {}
    for index, rail in enumerate(rail_names):
        rails[rail] = sheet.box("met3", 0.0, index * 3.0, width, index * 3.0 + 2.0)
        sheet.label("met3", rail, 0.5, index * 3.0 + 0.5, 2.5, index * 3.0 + 1.5)
    for tie, rail, x in ties:
        tie_down(sheet, tie, rails[rail], x)

    for terminal, pair in terminals.items():
        wire = sheet.box("met3", pair[0].source[0], y + 0.3, pair[1].source[2], y + 2.1)
        sheet.label("met3", terminal, *wire)

    mim_left, mim_bottom = 10.0, route_y + 7.0
    plate3, plate4 = mim(sheet, mim_left, mim_bottom)
    for switch_name, switch in drains.items():
        drain = switch.drain
        metal, plate = ("met3", plate3) if switch_name[1] == "B" else ("met4", plate4)
        if metal == "met4":
            sheet.via("met3", "met4", *drain)
        if drain[0] < plate[2] - 0.5:
            sheet.box(metal, drain[0], drain[1], drain[2], plate[1] + 1.0)
            continue

        # drains right of the stack turn left below it
        strap = route_y + (2.0 if metal == "met4" else 4.0)
        sheet.box(metal, drain[0], drain[1], drain[2], strap + 2.0)
        sheet.box(metal, plate[2] - 6.0, strap, drain[2], strap + 2.0)
        sheet.box(metal, plate[2] - 6.0, strap, plate[2] - 1.0, plate[1] + 1.0)
    sheet.label("met4", "TOP", plate4[0] + 1, plate4[3] - 3, plate4[0] + 3, plate4[3] - 1)
    sheet.label("met3", "BOT", plate3[0] + 0.2, plate3[3] - 3, plate3[0] + 2.2, plate3[3] - 1)
    return layout


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in UNITS:
        draw_unit(name).write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
