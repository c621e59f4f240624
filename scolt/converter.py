from scolt import draw
from scolt.draw import CONT, GATE_ENDCAP, METAL1_ENDCAP, snap

# input inverter: inv_x1's drawing mirrored, with a_b's poly contact to its left
INVERTER_SOURCE_X = 1.66
INVERTER_GATE = (1.34, 1.47)
INVERTER_DRAIN_X = 1.07
INVERTER_ACTIV_X = (0.92, 1.81)
PIN_A_X = (1.36, 1.52)
A_B_X = 0.60

RISER_WIDTH = 0.20
JOG_Y = (4.40, 4.60)

HV_GATE = 0.45
POLY_ACTIV_SPACE = 0.07
NARROW_PMOS_WIDTH = 0.30
FINGER_WIDTH = 0.96
MN4_WIDTH = 0.50
BAR_Y = (10.50, 10.66)
HALF_CONT = CONT / 2


class Rows:
    """y spans of the converter's hv devices, all taken from the template's zones."""

    def __init__(self, template):
        t = template
        p_low, p_high = t.span("hv.pmos_active")
        n_low, _ = t.span("hv.nmos_active")
        self.pmos = (p_low, p_high)
        self.narrow_pmos = (snap(p_high - NARROW_PMOS_WIDTH), p_high)
        self.nmos = (n_low, snap(n_low + FINGER_WIDTH))
        self.mn4 = (n_low, snap(n_low + MN4_WIDTH))
        self.finger_bottom = snap(n_low - GATE_ENDCAP)
        self.vddh_top = t.rail("VDDH")[1]
        self.vss_low = t.rail("VSS_top")[0]
        self.track = t.track_y


def contacts(cell, x, span):
    """A contact column inside a diffusion span, with its Metal1 strap; returns the strap's span."""
    return cell.diffusion_contacts(x, span[0] + draw.ACTIV_ENCLOSES_CONT, span[1] - draw.ACTIV_ENCLOSES_CONT)


def wire(cell, x, y_from, y_to):
    """A vertical Metal1 wire of contact width."""
    cell.rect("Metal1", x - HALF_CONT, y_from, x + HALF_CONT, y_to)


def to_vddh(cell, rows, x, span):
    strap = contacts(cell, x, span)
    wire(cell, x, rows.vddh_top - METAL1_ENDCAP, strap[1])


def to_vss(cell, rows, x, span):
    strap = contacts(cell, x, span)
    wire(cell, x, strap[0], rows.vss_low + METAL1_ENDCAP)


def strap(cell, x_from, x_to, y):
    """A horizontal Metal1 strap on a track, its ends reaching past the contacts they join."""
    cell.rect("Metal1", x_from - HALF_CONT - METAL1_ENDCAP, y - HALF_CONT, x_to + HALF_CONT + METAL1_ENDCAP, y + HALF_CONT)


def fingers(cell, rows, gates):
    """NMOS gate fingers joined by a poly bar above the row, under the VSS rail."""
    for left, right in gates:
        cell.rect("GatPoly", left, rows.finger_bottom, right, BAR_Y[1])
    cell.rect("GatPoly", gates[0][0], BAR_Y[0], gates[-1][1], BAR_Y[1])


def input_stage(cell, template, rows, a_finger_x):
    """The lv inverter from A to a_b, with a_b's poly rising at A_B_X and A's poly jogging over to a_finger_x
    between the two halves; both end at the bottom of the hv NMOS fingers that they drive."""
    t = template
    n_low, n_high = t.span("lv.nmos_active")
    p_low, p_high = t.span("lv.pmos_active")
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    edge = draw.ACTIV_ENCLOSES_CONT
    gap = (n_high + p_low) / 2

    cell.rect("Activ", INVERTER_ACTIV_X[0], n_low, INVERTER_ACTIV_X[1], n_high)
    cell.rect("Activ", INVERTER_ACTIV_X[0], p_low, INVERTER_ACTIV_X[1], p_high)

    # A: lv gate, then up between the halves and across to its hv fingers
    cell.rect("GatPoly", INVERTER_GATE[0], n_low - GATE_ENDCAP, INVERTER_GATE[1], JOG_Y[1])
    half = RISER_WIDTH / 2
    cell.rect("GatPoly", INVERTER_GATE[0], JOG_Y[0], a_finger_x + half, JOG_Y[1])
    cell.rect("GatPoly", a_finger_x - half, JOG_Y[0], a_finger_x + half, rows.finger_bottom + GATE_ENDCAP)
    cell.poly_contact((PIN_A_X[0] + PIN_A_X[1]) / 2, gap)
    cell.pin("A", PIN_A_X[0], t.track_y(3), PIN_A_X[1], t.track_y(5))

    # sources are contacted only on the rail side, so that pin A can pass between them
    n_source = cell.diffusion_contacts(INVERTER_SOURCE_X, n_low + edge, t.track_y(3) - 0.29)
    wire(cell, INVERTER_SOURCE_X, vss_top - METAL1_ENDCAP, n_source[1])
    p_source = cell.diffusion_contacts(INVERTER_SOURCE_X, t.track_y(5) + 0.37, p_high - edge)
    wire(cell, INVERTER_SOURCE_X, p_source[0], vdd_low + METAL1_ENDCAP)

    # a_b: drains joined, then over to its own poly, which rises to the hv fingers
    n_drain = cell.diffusion_contacts(INVERTER_DRAIN_X, n_low + edge, n_high - edge)
    p_drain = cell.diffusion_contacts(INVERTER_DRAIN_X, p_low + edge, p_high - edge)
    wire(cell, INVERTER_DRAIN_X, n_drain[0], p_drain[1])
    cell.poly_contact(A_B_X, gap)
    cell.rect("Metal1", A_B_X - HALF_CONT - METAL1_ENDCAP, gap - HALF_CONT, INVERTER_DRAIN_X + HALF_CONT, gap + HALF_CONT)
    cell.rect("GatPoly", A_B_X - half, gap, A_B_X + half, rows.finger_bottom + GATE_ENDCAP)


def output_stage(cell, template, rows, x_start):
    """MP4 and MN4 on one gate column, each on its own diffusion; returns the x of the gate's nb contact."""
    (source, drain), ((left, right),) = cell.strip(x_start, [HV_GATE])
    end = cell.strip_end([source, drain])
    cell.rect("Activ", x_start, rows.pmos[0], end, rows.pmos[1])
    cell.rect("Activ", x_start, rows.mn4[0], end, rows.mn4[1])
    cell.rect("GatPoly", left, rows.pmos[0] - GATE_ENDCAP, right, rows.mn4[1] + GATE_ENDCAP)
    to_vddh(cell, rows, source, rows.pmos)
    to_vss(cell, rows, source, rows.mn4)

    # X: both drains on one bar, widened left to the nearest Metal2 track for a Via1 landing
    contacts(cell, drain, rows.pmos)
    contacts(cell, drain, rows.mn4)
    pitch = template.metal2_pitch
    track = snap(int((drain + HALF_CONT) / pitch) * pitch)
    bar_left = min(drain - HALF_CONT, snap(track - 0.05))
    cell.pin("X", bar_left, rows.track(17) - 0.14, drain + HALF_CONT, rows.track(24) + 0.08)

    gate_contact = snap(left + HALF_CONT + draw.POLY_ENCLOSES_CONT)
    cell.poly_contact(gate_contact, rows.track(21))
    return gate_contact
