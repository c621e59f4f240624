import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import ACTIV_ENCLOSES_CONT, CONT, CONT_GATE_SPACE, GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 7
GATE = 0.45
HALF_CONT = CONT / 2
POLY_BAR = 0.16
GATPOLY_ACTIV_SPACE = 0.07
# W of MP0, MN0 and of each finger of MN1; MP1's fingers take the full hv PMOS band
FIRST_PMOS = 0.60
FIRST_NMOS = 0.30
SECOND_NMOS = 0.50

# buf_x2's arrangement in the 3.3 V half: MN1/MP1's outer source, X, the shared source and a_b, left to right. Both
# first-stage devices lie against the gap, and the gap is wide enough for a_b on track 20 and A on track 21.
OUTER = 0.26
COLUMN_PITCH = CONT + 2 * CONT_GATE_SPACE + GATE
A_B_TRACK = 20
A_TRACK = 21
# a_b reaches the second stage's poly left of the shared source, clear of MN0's gate
A_B_PAD_SHIFT = -0.14
# A spans the Metal2 tracks at x = 1.92 and 2.40, M1.b from a_b's column
A_SPAN = (1.84, 2.52)
METAL2_TRACK_X = 0.96


def build(template):
    cell = draw.CellDrawing("bufhv_x2", SITES, template)
    cell.frame()
    t = template
    p_low, p_high = t.span("hv.pmos_active")
    n_low, _ = t.span("hv.nmos_active")
    vddh_top = t.rail("VDDH")[1]
    vss_low = t.rail("VSS_top")[0]
    edge = ACTIV_ENCLOSES_CONT
    half_pad = HALF_CONT + draw.POLY_ENCLOSES_CONT

    x_column = snap(OUTER + COLUMN_PITCH)
    shared = snap(x_column + COLUMN_PITCH)
    wide_right = snap(shared + HALF_CONT + edge)
    first_gate = (snap(wide_right + GATPOLY_ACTIV_SPACE), snap(wide_right + GATPOLY_ACTIV_SPACE + GATE))
    a_b = snap(first_gate[1] + CONT_GATE_SPACE + HALF_CONT)
    second_gates = [(snap(x + HALF_CONT + CONT_GATE_SPACE), snap(x + HALF_CONT + CONT_GATE_SPACE + GATE))
                    for x in (OUTER, x_column)]
    second_p = (p_low, p_high)
    second_n = (n_low, snap(n_low + SECOND_NMOS))
    first_p = (snap(p_high - FIRST_PMOS), p_high)
    first_n = (n_low, snap(n_low + FIRST_NMOS))

    # diffusion: the second stage on the left, the narrower first stage beside it
    left = snap(OUTER - HALF_CONT - edge)
    right = snap(a_b + HALF_CONT + edge)
    for wide, narrow in ((second_p, first_p), (second_n, first_n)):
        cell.rect("Activ", left, wide[0], wide_right, wide[1])
        cell.rect("Activ", wide_right, narrow[0], right, narrow[1])

    # second stage gates, joined across the gap, with a_b's pad right of the second finger
    gap_y = t.track_y(A_B_TRACK)
    for gate_left, gate_right in second_gates:
        cell.rect("GatPoly", gate_left, snap(second_p[0] - GATE_ENDCAP), gate_right, snap(second_n[1] + GATE_ENDCAP))
    cell.rect("GatPoly", second_gates[0][0], gap_y - POLY_BAR / 2, second_gates[1][1], gap_y + POLY_BAR / 2)
    a_b_pad = snap(shared + A_B_PAD_SHIFT)
    cell.poly_contact(a_b_pad, gap_y)
    cell.rect("GatPoly", second_gates[1][0], gap_y - half_pad, a_b_pad, gap_y + half_pad)

    # first stage gate, contacted on track 21 at its middle, which keeps M1.c1's endcap inside A
    a_y = t.track_y(A_TRACK)
    cell.rect("GatPoly", first_gate[0], snap(first_p[0] - GATE_ENDCAP), first_gate[1], snap(first_n[1] + GATE_ENDCAP))
    cell.poly_contact(snap((first_gate[0] + first_gate[1]) / 2), a_y)
    cell.pin("A", A_SPAN[0], a_y - HALF_CONT, A_SPAN[1], a_y + HALF_CONT)

    # sources to the rails
    for x in (OUTER, shared):
        p_strap = cell.diffusion_contacts(x, second_p[0] + edge, second_p[1] - edge)
        cell.rect("Metal1", x - HALF_CONT, vddh_top - METAL1_ENDCAP, x + HALF_CONT, p_strap[1])
        n_strap = cell.diffusion_contacts(x, second_n[0] + edge, second_n[1] - edge)
        cell.rect("Metal1", x - HALF_CONT, n_strap[0], x + HALF_CONT, vss_low + METAL1_ENDCAP)

    # X, widened left to the Metal2 track at x = 0.96
    p_drain = cell.diffusion_contacts(x_column, second_p[0] + edge, second_p[1] - edge)
    n_drain = cell.diffusion_contacts(x_column, second_n[0] + edge, second_n[1] - edge)
    x_left = min(x_column - HALF_CONT, snap(METAL2_TRACK_X - METAL1_ENDCAP))
    cell.pin("X", x_left, p_drain[0], x_column + HALF_CONT, n_drain[1])

    # a_b: the first stage's drains, across the gap to the second stage's pad
    p_drain = cell.diffusion_contacts(a_b, first_p[0] + edge, first_p[1] - edge)
    n_drain = cell.diffusion_contacts(a_b, first_n[0] + edge, first_n[1] - edge)
    cell.rect("Metal1", a_b - HALF_CONT, p_drain[0], a_b + HALF_CONT, n_drain[1])
    cell.rect("Metal1", a_b_pad - HALF_CONT, gap_y - HALF_CONT - METAL1_ENDCAP, a_b_pad + HALF_CONT, gap_y + HALF_CONT + METAL1_ENDCAP)
    cell.rect("Metal1", a_b_pad - HALF_CONT, gap_y - HALF_CONT, a_b + HALF_CONT, gap_y + HALF_CONT)
    return cell


if __name__ == "__main__":
    draw.main(build)
