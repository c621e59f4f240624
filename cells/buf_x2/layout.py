import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import ACTIV_ENCLOSES_CONT, CONT, CONT_GATE_SPACE, GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 5
GATE = 0.13
HALF_CONT = CONT / 2
HALF_GATE = GATE / 2
POLY_PAD = 0.30
POLY_BAR = 0.16
GATPOLY_ACTIV_SPACE = 0.07
CONT_ACTIV_SPACE = 0.14
METAL1_SPACE = 0.18
# the narrow half of a lying Via1 pad
VIA1_PAD_HALF = 0.105
# first stage (MN0, MP0) widths, sized against sg13g2_buf_2 (doc/cells.rst)
FIRST_NMOS = 0.50
FIRST_PMOS = 0.74

# Columns from the left: MN1/MP1's outer source, X on the Metal2 track at x = 0.96, the source that both stages
# share, and a_b. The first stage is narrower than the rows, its NMOS and its PMOS both against the gap, so its gate
# leaves the wide diffusion GATPOLY_ACTIV_SPACE apart and rises over its PMOS to A's pad, near track 7.
X_COLUMN = 0.96
COLUMN_PITCH = CONT + 2 * CONT_GATE_SPACE + GATE
GAP_TRACK = 4
A_TRACK = 7
A_X = 1.92
# a_b reaches the second stage's poly left of the shared source, clear of MN0's gate
A_B_PAD_SHIFT = -0.14


def build(template):
    cell = draw.CellDrawing("buf_x2", SITES, template)
    cell.frame()
    t = template
    n_low, n_high = t.span("lv.nmos_active")
    p_low, p_high = t.span("lv.pmos_active")
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    edge = ACTIV_ENCLOSES_CONT
    gap_y = t.track_y(GAP_TRACK)
    half_pad = POLY_PAD / 2

    outer = snap(X_COLUMN - COLUMN_PITCH)
    shared = snap(X_COLUMN + COLUMN_PITCH)
    wide_right = snap(shared + HALF_CONT + edge)
    first_gate = (snap(wide_right + GATPOLY_ACTIV_SPACE), snap(wide_right + GATPOLY_ACTIV_SPACE + GATE))
    a_b = snap(first_gate[1] + CONT_GATE_SPACE + HALF_CONT)
    second_gates = [(snap(x + HALF_CONT + CONT_GATE_SPACE), snap(x + HALF_CONT + CONT_GATE_SPACE + GATE))
                    for x in (outer, X_COLUMN)]
    first_n = (snap(n_high - FIRST_NMOS), n_high)
    first_p = (p_low, snap(p_low + FIRST_PMOS))

    # diffusion: the second stage at the rows' full widths, the first narrow beside it
    left = snap(outer - HALF_CONT - edge)
    right = snap(a_b + HALF_CONT + edge)
    cell.rect("Activ", left, n_low, wide_right, n_high)
    cell.rect("Activ", wide_right, first_n[0], right, first_n[1])
    cell.rect("Activ", left, p_low, wide_right, p_high)
    cell.rect("Activ", wide_right, first_p[0], right, first_p[1])

    # second stage gates, joined in the gap, with a_b's pad right of MN1's second finger
    for gate_left, gate_right in second_gates:
        cell.rect("GatPoly", gate_left, snap(n_low - GATE_ENDCAP), gate_right, snap(p_high + GATE_ENDCAP))
    cell.rect("GatPoly", second_gates[0][0], gap_y - POLY_BAR / 2, second_gates[1][1], gap_y + POLY_BAR / 2)
    a_b_pad = snap(shared + A_B_PAD_SHIFT)
    cell.poly_contact(a_b_pad, gap_y)
    cell.rect("GatPoly", second_gates[1][0], gap_y - half_pad, a_b_pad, gap_y + half_pad)

    # first stage gate, up to A's pad over its PMOS, Cnt.e from it
    a_y = t.track_y(A_TRACK)
    contact_y = max(a_y, snap(first_p[1] + CONT_ACTIV_SPACE + HALF_CONT))
    cell.rect("GatPoly", first_gate[0], snap(first_n[0] - GATE_ENDCAP), first_gate[1], contact_y + half_pad)
    cell.poly_contact(A_X, contact_y)
    cell.rect("GatPoly", first_gate[0], contact_y - half_pad, A_X, contact_y + half_pad)

    # sources to the rails
    for x in (outer, shared):
        n_strap = cell.diffusion_contacts(x, n_low + edge, n_high - edge)
        cell.rect("Metal1", x - HALF_CONT, vss_top - METAL1_ENDCAP, x + HALF_CONT, n_strap[1])
        p_strap = cell.diffusion_contacts(x, p_low + edge, p_high - edge)
        cell.rect("Metal1", x - HALF_CONT, p_strap[0], x + HALF_CONT, vdd_low + METAL1_ENDCAP)

    # X
    n_drain = cell.diffusion_contacts(X_COLUMN, n_low + edge, n_high - edge)
    p_drain = cell.diffusion_contacts(X_COLUMN, p_low + edge, p_high - edge)
    cell.pin("X", X_COLUMN - HALF_CONT, n_drain[0], X_COLUMN + HALF_CONT, p_drain[1])

    # a_b: the first stage's drains, across the gap to the second stage's pad; MP0's contacts stop low enough that A
    # keeps its landing on track 7
    n_drain = cell.diffusion_contacts(a_b, first_n[0] + edge, first_n[1] - edge)
    landing = snap(a_y - VIA1_PAD_HALF - METAL1_SPACE - METAL1_ENDCAP)
    p_drain = cell.diffusion_contacts(a_b, first_p[0] + edge, min(first_p[1] - edge, landing))
    cell.rect("Metal1", a_b - HALF_CONT, n_drain[0], a_b + HALF_CONT, p_drain[1])
    cell.rect("Metal1", a_b_pad - HALF_CONT, gap_y - HALF_CONT - METAL1_ENDCAP, a_b_pad + HALF_CONT, gap_y + HALF_CONT + METAL1_ENDCAP)
    cell.rect("Metal1", a_b_pad - HALF_CONT, gap_y - HALF_CONT, a_b + HALF_CONT, gap_y + HALF_CONT)

    # A runs from a_b's strap to the VDD rail, each M1.b away, for M1.d
    cell.pin("A", A_X - HALF_CONT, snap(p_drain[1] + METAL1_SPACE), A_X + HALF_CONT, snap(vdd_low - METAL1_SPACE))
    return cell


if __name__ == "__main__":
    draw.main(build)
