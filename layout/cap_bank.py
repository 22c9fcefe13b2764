# cap_bank: C1 50 fF (sum to out) and C2 80 fF (sum to x) side by side
# Top plates (TopMetal1) on SUM, bottom plates (Metal5) on the driven nodes, so the
# plates' substrate capacitance lands on OUT and X, never on SUM.

C1_SIDE = 5.74
C2_SIDE = 7.25
GAP = 1.8


def draw(block):
    block.pcell("cmim", {"w": "5.74u", "l": "5.74u"}, 0, 0)
    x2 = C1_SIDE + GAP
    block.pcell("cmim", {"w": "7.25u", "l": "7.25u"}, x2, 0)

    # top plates joined on TopMetal1
    block.rect("TopMetal1", 0.35, 0.35, x2 + C2_SIDE - 0.35, 2.35)

    block.label("TopMetal1", "sum", 1.5, 1.35)
    block.label("Metal5", "out", 0.0, C1_SIDE + 0.3)
    block.label("Metal5", "x", x2 + C2_SIDE / 2, C2_SIDE + 0.3)

    block.substrate_ring(-2.0, -2.0, x2 + C2_SIDE + 2.0, C2_SIDE + 2.0)
