import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import CONT, GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 6
GATE = 0.13
HALF_CONT = CONT / 2
# source, gate, drain, gate, source, ... from the left; the first column sits on the Metal2 track at x = 0.48
FIRST_COLUMN = 0.48
FINGERS = 4
# A's poly pad and Y's bar share track 4 in the gap between the rows
GAP_TRACK = 4
POLY_PAD = 0.30
POLY_BAR = 0.16
# the first source column is contacted only on the rail side of each row, so that A can reach tracks 3 to 5
FIRST_SOURCE_REACH = (0.90, 2.49)
METAL1_SPACE = 0.18


def build(template):
    cell = draw.CellDrawing("inv_x4", SITES, template)
    cell.frame()
    t = template
    n_low, n_high = t.span("lv.nmos_active")
    p_low, p_high = t.span("lv.pmos_active")
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    edge = draw.ACTIV_ENCLOSES_CONT
    gap_y = t.track_y(GAP_TRACK)

    columns, gates = cell.strip(snap(FIRST_COLUMN - HALF_CONT - edge), [GATE] * FINGERS)
    activ_left = snap(columns[0] - HALF_CONT - edge)
    activ_right = cell.strip_end(columns)
    cell.rect("Activ", activ_left, n_low, activ_right, n_high)
    cell.rect("Activ", activ_left, p_low, activ_right, p_high)
    for left, right in gates:
        cell.rect("GatPoly", left, snap(n_low - GATE_ENDCAP), right, snap(p_high + GATE_ENDCAP))

    # gates joined in the gap, with A's pad left of the first gate
    half_pad = POLY_PAD / 2
    cell.rect("GatPoly", columns[0] - half_pad, gap_y - half_pad, gates[0][1], gap_y + half_pad)
    cell.rect("GatPoly", gates[0][0], gap_y - POLY_BAR / 2, gates[-1][1], gap_y + POLY_BAR / 2)
    cell.rect("Cont", columns[0] - HALF_CONT, gap_y - HALF_CONT, columns[0] + HALF_CONT, gap_y + HALF_CONT)

    # sources to the rails
    for index in range(0, len(columns), 2):
        x = columns[index]
        n_reach, p_reach = (FIRST_SOURCE_REACH if index == 0 else (n_high - edge, p_low + edge))
        n_strap = cell.diffusion_contacts(x, n_low + edge, n_reach)
        cell.rect("Metal1", x - HALF_CONT, vss_top - METAL1_ENDCAP, x + HALF_CONT, n_strap[1])
        p_strap = cell.diffusion_contacts(x, p_reach, p_high - edge)
        cell.rect("Metal1", x - HALF_CONT, p_strap[0], x + HALF_CONT, vdd_low + METAL1_ENDCAP)
        if index == 0:
            a_span = (snap(n_strap[1] + METAL1_SPACE), snap(p_strap[0] - METAL1_SPACE))

    cell.pin("A", columns[0] - HALF_CONT, a_span[0], columns[0] + HALF_CONT, a_span[1])

    # drains joined across the gap
    drains = columns[1::2]
    for x in drains:
        n_drain = cell.diffusion_contacts(x, n_low + edge, n_high - edge)
        p_drain = cell.diffusion_contacts(x, p_low + edge, p_high - edge)
        cell.pin("Y", x - HALF_CONT, n_drain[0], x + HALF_CONT, p_drain[1])
    cell.pin("Y", drains[0] - HALF_CONT, gap_y - HALF_CONT, drains[-1] + HALF_CONT, gap_y + HALF_CONT)
    return cell


if __name__ == "__main__":
    draw.main(build)
