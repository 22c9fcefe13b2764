# jujrad analog layout: writes build/gds/CELL.gds for the drawn blocks
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py [-rd cells=ota,sink]
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}

# Source and drain columns of the kit's MOS PCells repeat every l + 0.38 um, the first
# one 0.07 um in from the Activ edge.
CONTACT_PITCH_EXTRA = 0.38
COLUMN_OFFSET = 0.07
COLUMN_WIDTH = 0.16
HALF_PAD = 0.18


def um(value):
    return f"{value:.3f}u"


class Mos:
    """One placed MOS PCell with the coordinates of its columns and gates."""

    def __init__(self, x, y, w, l, ng):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        self.finger = w / ng
        self.pitch = l + CONTACT_PITCH_EXTRA
        self.top = y + self.finger
        self.right = x + 0.3 + ng * self.pitch

    def column(self, k):
        """x range of source/drain column k, 0 to ng."""
        left = self.x + COLUMN_OFFSET + k * self.pitch
        return left, left + COLUMN_WIDTH

    def gate(self, k):
        left = self.x + COLUMN_OFFSET + COLUMN_WIDTH + 0.11 + k * self.pitch
        return left, left + self.l

    def column_centre(self, k):
        return sum(self.column(k)) / 2

    def gate_centre(self, k):
        return sum(self.gate(k)) / 2


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)

    def wire(self, layer, points, width=None):
        width = width or METAL_WIDTH[layer]
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path)

    def route(self, layer, *points, width=0.3):
        self.wire(layer, points, width)

    def ptap_strip(self, x1, y1, x2, y2):
        """p+ substrate tie on Metal1."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.contacts(x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer, PIN_DATATYPE)).insert(pya.DText(text, x, y))

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    # devices
    def mos(self, kind, w, l, ng, x, y):
        name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        self.pcell(name, {"w": um(w), "l": um(l), "ng": ng}, x, y)
        return Mos(x, y, w, l, ng)

    def serpentine(self, kind, w, length, bends, x, y):
        """One resistor PCell of bends + 1 upright segments, flipped so that both heads face up
        with their bottom at y + length; returns the Metal1 boxes of its left and right heads.

        An odd number of bends puts both heads on one side. One device rather than a chain of
        segments keeps the operating point solvable: with thirty rhigh instances in the
        channel, gmin and source stepping failed at ss_cold in range B."""
        params = {"w": um(w), "l": um(length), "b": str(bends)}
        cell = self.pcell(kind, params, x, y + length, mirror=True)
        flip = pya.DCplxTrans(1.0, 0, True, x, y + length)
        heads = sorted((flip * shape.dbbox() for shape in cell.shapes(self.layer("Metal1")).each()),
                       key=lambda box: box.left)
        if len(heads) != 2:
            raise RuntimeError(f"{kind} with {bends} bends has {len(heads)} Metal1 heads, not 2")
        return heads[0], heads[1]

    def gate_contact(self, mos, k, side):
        """Poly pad with one contact beyond the gate end; side +1 above, -1 below."""
        left, right = mos.gate(k)
        middle = (left + right) / 2
        edge = mos.top + 0.18 if side > 0 else mos.y - 0.18
        pad = 0.31
        far = edge + side * (0.14 + pad)
        self.rect("GatPoly", left, edge, right, edge + side * 0.14)
        self.rect("GatPoly", middle - pad / 2, edge + side * 0.14, middle + pad / 2, far)
        centre = (edge + side * 0.14 + far) / 2
        self.rect("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        self.rect("Metal1", middle - 0.13, centre - 0.13, middle + 0.13, centre + 0.13)
        return middle, centre

    def strap(self, mos, fingers, side, pads, clear=0.0, bar=False):
        """Poly strap beyond one end of the listed fingers, contacted at each x in pads."""
        edge = mos.top + 0.18 if side > 0 else mos.y - 0.18
        near = edge + side * clear
        far = near + side * 0.36
        low, high = min(near, far), max(near, far)
        centre = (low + high) / 2
        if clear:
            for j in fingers:
                left, right = mos.gate(j)
                self.rect("GatPoly", left, min(edge, near), right, max(edge, near))
        gates = [mos.gate_centre(j) for j in fingers]
        xs = list(pads) + (gates if bar else [])
        left = min([mos.gate(fingers[0])[0]] + [x - HALF_PAD for x in xs])
        right = max([mos.gate(fingers[-1])[1]] + [x + HALF_PAD for x in xs])
        self.rect("GatPoly", left, low, right, high)
        for x in xs:
            self.rect("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
            self.rect("Metal1", x - HALF_PAD, centre - 0.15, x + HALF_PAD, centre + 0.15)
        if bar:
            self.rect("Metal1", min(xs) - HALF_PAD, centre - 0.15, max(xs) + HALF_PAD, centre + 0.15)
        return centre

    def tie_off(self, dummy, y):
        """A one-finger dummy's gate strapped to its source and drain, both carried out to y."""
        centre = dummy.gate_centre(0)
        strap_y = self.strap(dummy, [0], +1, [centre])
        self.extend(dummy, 0, y)
        self.extend(dummy, 1, y)
        self.rect("Metal1", dummy.column_centre(0) - 0.08, strap_y - 0.15, centre, strap_y + 0.15)

    def extend(self, mos, k, y):
        """Column k's Metal1 carried from the Activ edge out to y."""
        left, right = mos.column(k)
        self.rect("Metal1", left, min(y, mos.y), right, max(y, mos.top))

    def via(self, x, y, bottom, top, pad=0.38):
        """Via stack centred at (x, y) from metal bottom up to metal top."""
        start, stop = METALS.index(bottom), METALS.index(top)
        # 0.38 um pads: a lone Metal2 to Metal4 pad needs 0.144 um2 (M2.d to M4.d)
        half = pad / 2
        for level in range(start, stop):
            self.rect(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal in (METALS[level], METALS[level + 1]):
                self.rect(metal, x - half, y - half, x + half, y + half)

    def substrate_ring(self, x1, y1, x2, y2, width=0.8, net="vssa"):
        """p+ tap ring on Metal1 around a box, tied to the substrate net."""
        for bx1, by1, bx2, by2 in ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                                   (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
            self.rect("Activ", bx1, by1, bx2, by2)
            self.rect("pSD", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
            self.rect("Metal1", bx1 + 0.1, by1 + 0.1, bx2 - 0.1, by2 - 0.1)
            self.contacts(bx1 + 0.1, by1 + 0.1, bx2 - 0.1, by2 - 0.1)
        self.label("Metal1", net, x1 - width / 2, y1 - width / 2)

    def contacts(self, x1, y1, x2, y2, pitch=0.5):
        """Row or column of contacts inside a Metal1 box."""
        self.cuts("Cont", 0.16, x1, y1, x2, y2, pitch)

    def vias(self, x1, y1, x2, y2, bottom="Metal1", pitch=0.5):
        """Array of cuts from metal bottom to the next one up, filling a box; the metals are the caller's."""
        self.cuts(CUTS[METALS.index(bottom)], 0.19, x1, y1, x2, y2, pitch)

    def cuts(self, layer, size, x1, y1, x2, y2, pitch):
        """Square cuts of one size, centred in a box at a fixed pitch."""
        nx = max(1, int((x2 - x1 - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# Each block is drawn by draw() in layout/CELL.py.
def main():
    wanted = [name for name in globals().get("cells", "").split(",") if name]
    if not wanted:
        raise SystemExit("no cells given: klayout -zz -rd cells=ota,sink -r layout/draw.py")
    os.makedirs("build/gds", exist_ok=True)
    for name in wanted:
        draw = __import__(name).draw
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        block = Block(layout, name)
        draw(block)
        layout.write(f"build/gds/{name}.gds")
        print(f"wrote build/gds/{name}.gds")


main()
