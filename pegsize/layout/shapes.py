# ------------------------------------------------------------------------------
# shapes.py  vias, stubs, straps and taps shared by the generators
# ------------------------------------------------------------------------------
from pegsize.layout.magic import LayoutError

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------
VIA          = 0.4
STUB_WIDTH   = 0.4
VIA_CUT      = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
VIA_METALS   = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
                "via3": ("metal3", "metal4")}
VIA_ENCLOSE  = 0.07
TAP_HALF     = 0.3
TAP_CONTACT  = 0.17
TAP_INSET    = 0.12
CONTACT_GAP  = 0.2
LI_HALF      = 0.17
LI_INSET     = 0.04
TIE_CONTACT  = 0.17
TIE_WIDTH    = 0.4
RING_TIE     = 0.6
TAP_LAYERS   = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


# ------------------------------------------------------------------------------
# Vias and stubs
# ------------------------------------------------------------------------------
def stub(cell, layer, x, y0, y1, width=STUB_WIDTH, net=None):
    cell.paint(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)


def via(cell, layer, x, y, size=VIA, net=None):
    """Cut of `layer` centred in a square of metal `size` wide whose lower edge is at y."""
    below, above = VIA_METALS[layer]
    centre = y + size / 2
    for metal in (below, above):
        cell.paint(metal, x - size / 2, y, x + size / 2, y + size, net)
    cut = VIA_CUT[layer] / 2
    cell.paint(layer, x - cut, centre - cut, x + cut, centre + cut, net)


def via_area(cell, layer, x0, y0, x1, y1, net=None, enclose_x=VIA_ENCLOSE, enclose_y=VIA_ENCLOSE):
    """Both metals over the area and the cut inside it, which Magic fills with an array.
    Magic's drawn via already holds the metals' least enclosure of the cut."""
    below, above = VIA_METALS[layer]
    if min(x1 - x0 - 2 * enclose_x, y1 - y0 - 2 * enclose_y) < VIA_CUT[layer] - 1e-9:
        raise LayoutError(f"{layer} area {x1 - x0:.3f} x {y1 - y0:.3f} um is too small for a cut")
    for metal in (below, above):
        cell.paint(metal, x0, y0, x1, y1, net)
    cell.paint(layer, x0 + enclose_x, y0 + enclose_y, x1 - enclose_x, y1 - enclose_y, net)


def via_stack(cell, layers, x0, y0, x1, y1, net=None):
    for layer in layers:
        via_area(cell, layer, x0, y0, x1, y1, net)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def tap_strip(cell, kind, x0, x1, y, net=None):
    """Substrate (kind p) or well (kind n) tap along x0..x1 centred on y, with local
    interconnect over its contacts."""
    diffusion, contact = TAP_LAYERS[kind]
    cell.paint(diffusion, x0, y - TAP_HALF, x1, y + TAP_HALF, net)
    cell.paint(contact, x0 + TAP_INSET, y - TAP_CONTACT / 2, x1 - TAP_INSET, y + TAP_CONTACT / 2, net)
    cell.paint("locali", x0 + LI_INSET, y - LI_HALF, x1 - LI_INSET, y + LI_HALF, net)


def tap_ring(cell, kind, x0, y0, x1, y1, net=None):
    """Closed tap ring whose strips are centred on the rectangle x0, y0, x1, y1."""
    half = TAP_HALF
    tap_strip(cell, kind, x0 - half, x1 + half, y0, net)
    tap_strip(cell, kind, x0 - half, x1 + half, y1, net)
    diffusion, contact = TAP_LAYERS[kind]
    for x in (x0, x1):
        cell.paint(diffusion, x - half, y0, x + half, y1, net)
        # the side's contacts stop short of the strips', which would come closer than licon.2 allows
        gap = TAP_CONTACT / 2 + CONTACT_GAP
        cell.paint(contact, x - TAP_CONTACT / 2, y0 + gap, x + TAP_CONTACT / 2, y1 - gap, net)
        cell.paint("locali", x - LI_HALF, y0, x + LI_HALF, y1, net)


def ring_tie(cell, x, y, net=None):
    """A tap ring's local interconnect up to metal3 at (x, y)."""
    half = TIE_CONTACT / 2
    cell.paint("viali", x - half, y - half, x + half, y + half, net)
    half = RING_TIE / 2
    via_stack(cell, ("via1", "via2"), x - half, y - half, x + half, y + half, net)


def tap_tie(cell, x, y, top, net=None):
    """Local interconnect at (x, y) up to metal1 and on metal1 to height `top`."""
    half = TIE_CONTACT / 2
    cell.paint("viali", x - half, y - half, x + half, y + half, net)
    cell.paint("metal1", x - TIE_WIDTH / 2, y - LI_HALF, x + TIE_WIDTH / 2, top, net)
