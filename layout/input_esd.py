# input_esd: IN's diode and series resistor in the vref guard well, clamps beside it

DIODE = 20.0
TAP_GAP = 1.5
PITCH = 1.0 + TAP_GAP + DIODE + TAP_GAP
WELL_MARGIN = 0.62

# The wells stay 3 um apart: NW.b1 asks 1.8 um, but the taps' nBuLay needs 2.2 um to
# the other well (NBL.d) and 3.2 um to its nBuLay (NBL.c).
WELL_GAP = 3.0

# guard well, left to right: tap, XD1, tap, XD4, tap; then the vdda well: tap, XD3, tap
GUARD_TAPS = (0.0, PITCH, 2 * PITCH)
XD1_X = GUARD_TAPS[0] + 1.0 + TAP_GAP
XD4_X = GUARD_TAPS[1] + 1.0 + TAP_GAP
GUARD_RIGHT = GUARD_TAPS[-1] + 1.0 + WELL_MARGIN
SUPPLY_LEFT = GUARD_RIGHT + WELL_GAP
SUPPLY_TAPS = (SUPPLY_LEFT + WELL_MARGIN, SUPPLY_LEFT + WELL_MARGIN + PITCH)
XD3_X = SUPPLY_TAPS[0] + 1.0 + TAP_GAP

# Metal2 buses above the diodes
VREF_BUS = (21.5, 23.5)
VDDA_BUS = (24.3, 25.5)

# rppd turned to run along x under XD1, heads at RES_X - 0.43 and RES_X + 3.93
RES_X = 19.0
RES_Y = -1.5
RES_L = 3.5
OUT_END = 79.5

RING = (-3.0, -5.0, 80.5, 27.0)


def diode(block, x):
    block.pcell("dpantenna", {"w": "20u", "l": "20u"}, x, 0.0)
    # The PCell's Metal1 ends on its contacts (M1.c1), so we cover the whole p+.
    block.rect("Metal1", x, 0.0, x + DIODE, DIODE)


def tap(block, x, top):
    """Well tap beside the diodes, its Metal1 carried up and widened above them."""
    block.pcell("ntap1", {"w": "1u", "l": "20u"}, x, 0.0)
    block.rect("Metal1", x + 0.08, 19.5, x + 0.92, 21.0)
    block.rect("Metal1", x - 0.4, 21.0, x + 1.4, top)


def draw(block):
    # guard well at vref
    for x in GUARD_TAPS:
        tap(block, x, VREF_BUS[1])
    diode(block, XD1_X)
    diode(block, XD4_X)
    block.rect("NWell", GUARD_TAPS[0] - WELL_MARGIN, RES_Y - 1.9, GUARD_RIGHT, DIODE + WELL_MARGIN)

    # vdda well
    for x in SUPPLY_TAPS:
        tap(block, x, VDDA_BUS[1])
    diode(block, XD3_X)
    block.rect("NWell", SUPPLY_LEFT, -WELL_MARGIN, SUPPLY_TAPS[-1] + 1.0 + WELL_MARGIN, DIODE + WELL_MARGIN)

    # series resistor, poly over the guard well
    block.pcell("rppd", {"w": "1u", "l": "3.5u"}, RES_X, RES_Y, rotation=270)
    block.rect("Metal1", RES_X - 0.43, RES_Y - 0.98, RES_X - 0.13, 0.5)
    block.rect("Metal1", RES_X + RES_L + 0.13, RES_Y - 0.98, OUT_END, RES_Y - 0.02)

    # vref: guard taps and XD3's anode on one bus
    block.rect("Metal1", XD3_X, DIODE, XD3_X + DIODE, VREF_BUS[1])
    block.rect("Metal2", GUARD_TAPS[0] - 0.4, VREF_BUS[0], XD3_X + DIODE, VREF_BUS[1])
    for x in GUARD_TAPS:
        block.vias(x - 0.3, VREF_BUS[0] + 0.1, x + 1.3, VREF_BUS[1] - 0.1)
    block.vias(XD3_X + 0.1, VREF_BUS[0] + 0.1, XD3_X + DIODE - 0.1, VREF_BUS[1] - 0.1)

    # vdda taps joined above
    block.rect("Metal2", SUPPLY_TAPS[0] - 0.4, VDDA_BUS[0], SUPPLY_TAPS[-1] + 1.4, VDDA_BUS[1])
    for x in SUPPLY_TAPS:
        block.vias(x - 0.3, VDDA_BUS[0] + 0.1, x + 1.3, VDDA_BUS[1] - 0.1)

    # XD4's anode straight up into the ring
    block.rect("Metal1", XD4_X, DIODE, XD4_X + DIODE, RING[3] + 0.2)

    block.substrate_ring(*RING)

    # ports: in toward the pad, in_switch toward the switches
    block.label("Metal1", "in", XD1_X + 1.0, DIODE / 2)
    block.label("Metal1", "in_switch", OUT_END - 0.5, RES_Y - 0.5)
    block.label("Metal2", "vref", GUARD_TAPS[0] + 0.5, sum(VREF_BUS) / 2)
    block.label("Metal2", "vdda", XD3_X + DIODE / 2, sum(VDDA_BUS) / 2)
