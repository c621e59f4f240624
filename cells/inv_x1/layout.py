import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw

SOURCE_X = 0.26
GATE = (0.45, 0.58)
DRAIN_X = 0.85
ACTIV_X = (0.11, 1.00)
PIN_A_X = (0.40, 0.56)
PIN_Y_X = (0.77, 1.05)


def build(template):
    cell = draw.CellDrawing("inv_x1", 3, template)
    cell.frame()
    t = template
    n_low, n_high = t.span("lv.nmos_active")
    p_low, p_high = t.span("lv.pmos_active")
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    edge = draw.ACTIV_ENCLOSES_CONT

    # devices at the full zone widths
    cell.rect("Activ", ACTIV_X[0], n_low, ACTIV_X[1], n_high)
    cell.rect("Activ", ACTIV_X[0], p_low, ACTIV_X[1], p_high)
    cell.rect("GatPoly", GATE[0], n_low - 0.18, GATE[1], p_high + 0.18)

    # input on track 4, between the two devices
    gap = (n_high + p_low) / 2
    cell.poly_contact((PIN_A_X[0] + PIN_A_X[1]) / 2, gap)
    cell.pin("A", PIN_A_X[0], t.track_y(3), PIN_A_X[1], t.track_y(5))

    # sources are contacted only on the rail side, so that pin A can pass between them
    n_source = cell.diffusion_contacts(SOURCE_X, n_low + edge, t.track_y(3) - 0.29)
    cell.rect("Metal1", SOURCE_X - draw.CONT / 2, vss_top - 0.05, SOURCE_X + draw.CONT / 2, n_source[1])
    p_source = cell.diffusion_contacts(SOURCE_X, t.track_y(5) + 0.37, p_high - edge)
    cell.rect("Metal1", SOURCE_X - draw.CONT / 2, p_source[0], SOURCE_X + draw.CONT / 2, vdd_low + 0.05)

    # drains joined by the output bar
    n_drain = cell.diffusion_contacts(DRAIN_X, n_low + edge, n_high - edge)
    p_drain = cell.diffusion_contacts(DRAIN_X, p_low + edge, p_high - edge)
    cell.pin("Y", PIN_Y_X[0], n_drain[0], PIN_Y_X[1], p_drain[1])
    return cell


if __name__ == "__main__":
    draw.main(build)
