import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import CONT, CONT_GATE_SPACE, GATE_ENDCAP, METAL1_ENDCAP, POLY_ENCLOSES_CONT, snap

SITES = 3
GATE = 0.13
WIDTH = 0.30
HALF_CONT = CONT / 2
HALF_GATE = GATE / 2
# HI on the Metal2 track at x = 0.48; LO, one column to the right, lands on the track at x = 0.96
HI_X = 0.48
# MN0's gate takes HI on track 3 and MP0's gate takes LO on track 6, so their poly never meets
HI_TRACK = 3
LO_TRACK = 6


def build(template):
    cell = draw.CellDrawing("tiehilo_x1", SITES, template)
    cell.frame()
    t = template
    n_low, _ = t.span("lv.nmos_active")
    _, p_high = t.span("lv.pmos_active")
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    edge = draw.ACTIV_ENCLOSES_CONT

    # MN0 against the VSS rail and MP0 against the VDD rail, each as narrow as its contacts allow
    nmos = (n_low, snap(n_low + WIDTH))
    pmos = (snap(p_high - WIDTH), p_high)
    (hi, lo), ((gate_left, gate_right),) = cell.strip(snap(HI_X - HALF_CONT - edge), [GATE])
    right = cell.strip_end([hi, lo])
    left = snap(hi - HALF_CONT - edge)
    cell.rect("Activ", left, nmos[0], right, nmos[1])
    cell.rect("Activ", left, pmos[0], right, pmos[1])

    # MN0: source to VSS under HI's column, drain LO
    source = cell.diffusion_contacts(hi, nmos[0] + edge, nmos[1] - edge)
    cell.rect("Metal1", hi - HALF_CONT, vss_top - METAL1_ENDCAP, hi + HALF_CONT, source[1])
    lo_drain = cell.diffusion_contacts(lo, nmos[0] + edge, nmos[1] - edge)

    # MP0: drain HI, source to VDD over LO's column
    hi_drain = cell.diffusion_contacts(hi, pmos[0] + edge, pmos[1] - edge)
    source = cell.diffusion_contacts(lo, pmos[0] + edge, pmos[1] - edge)
    cell.rect("Metal1", lo - HALF_CONT, source[0], lo + HALF_CONT, vdd_low + METAL1_ENDCAP)

    # each gate turns towards its own driver's column and is contacted there, the pad as tall as the turn so that
    # it leaves no notch beside the gate
    half_pad = HALF_CONT + POLY_ENCLOSES_CONT
    for column, track, low, high in ((hi, HI_TRACK, snap(nmos[0] - GATE_ENDCAP), None),
                                     (lo, LO_TRACK, None, snap(pmos[1] + GATE_ENDCAP))):
        y = t.track_y(track)
        cell.poly_contact(column, y)
        cell.rect("GatPoly", gate_left, low if high is None else y, gate_right, y if high is None else high)
        cell.rect("GatPoly", min(column, gate_left), y - half_pad, max(column, gate_right), y + half_pad)

    cell.pin("HI", hi - HALF_CONT, t.track_y(HI_TRACK) - HALF_CONT - METAL1_ENDCAP, hi + HALF_CONT, hi_drain[1])
    cell.pin("LO", lo - HALF_CONT, lo_drain[0], lo + HALF_CONT, t.track_y(LO_TRACK) + HALF_CONT + METAL1_ENDCAP)
    return cell


if __name__ == "__main__":
    draw.main(build)
