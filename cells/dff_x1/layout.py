import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import ACTIV_ENCLOSES_CONT, CONT, GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 16
GATE = 0.13
NARROW = 0.30
MP_M_WIDTH = 0.45
HALF_CONT = CONT / 2
HALF_GATE = GATE / 2
PAD = 0.15
# contact to gate centre, the closest that Cnt.f allows
PITCH = 0.255
# gates that share an uncontacted diffusion node, at Gat.b
SERIES = 0.31
# Act.c, diffusion past a gate
GATE_OVERLAP = 0.23

# (column, distance from the previous one), left to right over three diffusion strips; a column is a contact column
# or a gate, and distances above PITCH keep a gate contact clear of its neighbours
COLUMNS = [
    ("ck_b", 0.0), ("ckb_gate", PITCH), ("clock_rail", PITCH), ("ckd_gate", PITCH), ("ck_d", PITCH),
    ("d", 2 * PITCH), ("tgm_gate", 0.34), ("master", 0.34), ("mf2_gate", PITCH), ("mf1_gate", SERIES),
    ("master_rail", PITCH), ("m_gate", PITCH), ("master_b", 0.40), ("tgs_gate", 0.48), ("slave", 0.34),
    ("sf2_gate", PITCH), ("sf1_gate", SERIES), ("slave_rail", PITCH), ("s_gate", PITCH), ("slave_b", PITCH),
    ("q_rail", 2 * PITCH), ("q_gate", PITCH), ("q", PITCH),
]
# puts D on the Metal2 track at x = 1.92
FIRST_COLUMN = 0.39
NARROW_STRIPS = [("ck_b", "ck_d"), ("d", "slave_b")]
OUTPUT_STRIP = ("q_rail", "q")

# Metal1 lines between the rows: master and slave on y1 and y5, ck_d on y2, ck_b on y4, master_b and slave_b on y3
Y1, Y2, Y3, Y4, Y5 = 1.02, 1.36, 1.70, 2.04, 2.38
# poly bars
MASTER_BAR = (1.695, 1.825)
CK_D_BAR_Y = 2.16
SLAVE_PAIR_BAR = (1.58, 1.71)
TGS_N_PAD_Y = 1.25
SLAVE_BAR = (1.615, 1.745)
# gate contacts moved off their gate towards a free column, so that they keep M1.b and Gat.b to both neighbours
PAD_SHIFT = {"ckb_gate": 0.10, "ckd_gate": -0.10, "mf2_n": -0.085, "mf2_p": -0.10, "mf1_gate": 0.09, "m_gate": -0.10,
             "sf2_p": -0.10, "sf1_gate": 0.115, "s_gate": -0.10, "ck_d_bar": 0.15}
# CK from its gate contact to the Metal2 track at x = 0.96
CK_PIN = (0.665, 1.34, 1.065, 2.20)


def build(template):
    cell = draw.CellDrawing("dff_x1", SITES, template)
    cell.frame()
    t = template
    x = columns()
    n_low, n_wide_high = t.span("lv.nmos_active")
    p_wide_low, p_high = t.span("lv.pmos_active")
    n_row = (n_low, snap(n_low + NARROW))
    # the PMOS row sits as low as M1.b between y5 and the rail straps allows, which keeps gates and risers short
    p_low = snap(Y5 + HALF_CONT + METAL1_ENDCAP + t.rules["metal1_space"] - ACTIV_ENCLOSES_CONT)
    p_row = (p_low, snap(p_low + NARROW))
    n_contact = snap(n_low + NARROW / 2)
    p_contact = snap(p_low + NARROW / 2)
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    gate_low = snap(n_low - GATE_ENDCAP)
    gate_high = snap(p_row[1] + GATE_ENDCAP)

    def contact(cx, cy):
        cell.rect("Cont", cx - HALF_CONT, cy - HALF_CONT, cx + HALF_CONT, cy + HALF_CONT)

    def metal(x1, y1, x2, y2):
        cell.rect("Metal1", x1, y1, x2, y2)

    def line(y, x_from, x_to):
        metal(x_from, y - HALF_CONT, x_to, y + HALF_CONT)

    def riser(cx, y_from, y_to):
        metal(cx - HALF_CONT, y_from, cx + HALF_CONT, y_to)

    def gate_contact(cx, cy, endcaps="across"):
        """A poly pad and its contact; endcaps "across" puts the Metal1 endcaps left and right, "along" above and
        below, and "none" leaves them to the wires that meet the contact."""
        cell.poly_contact(cx, cy)
        if endcaps == "across":
            metal(cx - HALF_CONT - METAL1_ENDCAP, cy - HALF_CONT, cx + HALF_CONT + METAL1_ENDCAP, cy + HALF_CONT)
        elif endcaps == "along":
            metal(cx - HALF_CONT, cy - HALF_CONT - METAL1_ENDCAP, cx + HALF_CONT, cy + HALF_CONT + METAL1_ENDCAP)

    def poly(x1, y1, x2, y2):
        cell.rect("GatPoly", x1, y1, x2, y2)

    def column_poly(name, y_from, y_to):
        poly(x[name] - HALF_GATE, y_from, x[name] + HALF_GATE, y_to)

    def to_rails(name):
        """The column's sources, each contacted once and strapped to its rail."""
        cx = x[name]
        for cy in (n_contact, p_contact):
            contact(cx, cy)
            metal(cx - HALF_CONT - METAL1_ENDCAP, cy - HALF_CONT, cx + HALF_CONT + METAL1_ENDCAP, cy + HALF_CONT)
        riser(cx, vss_top - METAL1_ENDCAP, n_contact + HALF_CONT)
        riser(cx, p_contact - HALF_CONT, vdd_low + METAL1_ENDCAP)

    def drains(name):
        contact(x[name], n_contact)
        contact(x[name], p_contact)

    n_strap_low = n_contact - HALF_CONT - METAL1_ENDCAP
    p_strap_high = p_contact + HALF_CONT + METAL1_ENDCAP

    # diffusion
    def strip(first, last, n_span, p_span):
        left = snap(x[first] - HALF_CONT - ACTIV_ENCLOSES_CONT)
        right = snap(x[last] + HALF_CONT + ACTIV_ENCLOSES_CONT)
        cell.rect("Activ", left, n_span[0], right, n_span[1])
        cell.rect("Activ", left, p_span[0], right, p_span[1])

    for first, last in NARROW_STRIPS:
        strip(first, last, n_row, p_row)
    cell.rect("Activ", snap(x["m_gate"] - HALF_GATE - GATE_OVERLAP), p_row[1], x["master_b"], snap(p_low + MP_M_WIDTH))
    strip(*OUTPUT_STRIP, (n_low, n_wide_high), (p_wide_low, p_high))

    # gates shared by both rows
    for name in ("ckb_gate", "ckd_gate", "mf1_gate", "sf1_gate", "s_gate"):
        column_poly(name, gate_low, gate_high)
    column_poly("m_gate", gate_low, snap(p_low + MP_M_WIDTH + GATE_ENDCAP))
    column_poly("q_gate", gate_low, snap(p_high + GATE_ENDCAP))

    # clock inverters
    for name in ("ck_b", "ck_d"):
        drains(name)
        riser(x[name], n_strap_low, p_strap_high)
    to_rails("clock_rail")
    ck = x["ckb_gate"] + PAD_SHIFT["ckb_gate"]
    gate_contact(ck, Y3, "none")
    cell.pin("CK", *CK_PIN)
    ck_b_pad = x["ckd_gate"] + PAD_SHIFT["ckd_gate"]
    gate_contact(ck_b_pad, Y1, "along")
    line(Y1, x["ck_b"] - HALF_CONT, ck_b_pad + HALF_CONT)

    # D, up to a second landing on the top pin track
    drains("d")
    d_top = snap(t.track_y(t.pins["lv_tracks"][1]) + t.via1_pads()[0][1])
    cell.pin("D", x["d"] - HALF_CONT, n_strap_low, x["d"] + HALF_CONT, d_top)

    # master pair, whose clocks cross: ck_b runs on poly from CKD's gate under ck_d and D, up MN_TGM and over to
    # MP_MF2, and ck_d reaches MP_TGM on poly under D and drops from there on Metal1 to MN_MF2 and y2
    poly(x["ckd_gate"] - HALF_GATE, MASTER_BAR[0], x["mf2_gate"] + HALF_GATE, MASTER_BAR[1])
    column_poly("tgm_gate", gate_low, MASTER_BAR[1])
    riser_x = x["ck_d"] + PAD_SHIFT["ck_d_bar"]
    cell.poly_contact(riser_x, CK_D_BAR_Y)
    metal(x["ck_d"] - HALF_CONT, CK_D_BAR_Y - HALF_CONT - METAL1_ENDCAP, riser_x + HALF_CONT,
          CK_D_BAR_Y + HALF_CONT + METAL1_ENDCAP)
    poly(riser_x, CK_D_BAR_Y - HALF_GATE, x["tgm_gate"], CK_D_BAR_Y + HALF_GATE)
    column_poly("tgm_gate", CK_D_BAR_Y - PAD, gate_high)
    gate_contact(x["tgm_gate"], CK_D_BAR_Y, "along")
    riser(x["tgm_gate"], Y2 - HALF_CONT, CK_D_BAR_Y)
    mf2_n = x["mf2_gate"] + PAD_SHIFT["mf2_n"]
    column_poly("mf2_gate", gate_low, Y2)
    gate_contact(mf2_n, Y2, "none")
    mf2_p = x["mf2_gate"] + PAD_SHIFT["mf2_p"]
    column_poly("mf2_gate", MASTER_BAR[0], gate_high)
    gate_contact(mf2_p, Y4, "none")
    # the pad reaches down to the bar, which would otherwise leave a poly notch under it
    poly(mf2_p - PAD, MASTER_BAR[0], mf2_p + PAD, Y4)

    # master: its two drains meet only through M's gate, so that the clock wires pass between them
    drains("master")
    riser(x["master"], n_strap_low, Y1)
    riser(x["master"], Y5, p_strap_high)
    m_pad = x["m_gate"] + PAD_SHIFT["m_gate"]
    for y in (Y1, Y5):
        gate_contact(m_pad, y, "none")
        line(y, x["master"] - HALF_CONT, m_pad + HALF_CONT + METAL1_ENDCAP)
    cell.label("Metal1", "master", x["mf1_gate"], Y1)

    # master_b: its two drains meet on a poly riser under the clock wires
    to_rails("master_rail")
    drains("master_b")
    riser(x["master_b"], n_strap_low, Y1)
    riser(x["master_b"], Y5, p_strap_high)
    for y in (Y1, Y3, Y5):
        gate_contact(x["master_b"], y, "across")
    column_poly("master_b", Y1, Y5)
    mf1 = x["mf1_gate"] + PAD_SHIFT["mf1_gate"]
    gate_contact(mf1, Y3, "none")
    line(Y3, mf1 - HALF_CONT - METAL1_ENDCAP, x["master_b"])

    # clock wires to the slave pair
    line(Y2, x["tgm_gate"] - HALF_CONT, x["sf2_gate"] + PAD_SHIFT["sf2_p"] + HALF_CONT)
    line(Y4, mf2_p - HALF_CONT - METAL1_ENDCAP, x["tgs_gate"] + HALF_CONT + METAL1_ENDCAP)

    # slave pair: ck_b runs on poly down MP_TGS and over to MN_SF2, and ck_d rises on Metal1 from MN_TGS to MP_SF2
    column_poly("tgs_gate", gate_low, TGS_N_PAD_Y)
    gate_contact(x["tgs_gate"], TGS_N_PAD_Y, "along")
    column_poly("tgs_gate", SLAVE_PAIR_BAR[0], gate_high)
    gate_contact(x["tgs_gate"], Y4, "none")
    poly(x["tgs_gate"] - HALF_GATE, SLAVE_PAIR_BAR[0], x["sf2_gate"] + HALF_GATE, SLAVE_PAIR_BAR[1])
    poly(x["tgs_gate"], SLAVE_PAIR_BAR[0], x["tgs_gate"] + PAD, Y4)  # no notch between pad and bar
    column_poly("sf2_gate", gate_low, SLAVE_PAIR_BAR[1])
    sf2_p = x["sf2_gate"] + PAD_SHIFT["sf2_p"]
    column_poly("sf2_gate", Y4 - PAD, gate_high)
    gate_contact(sf2_p, Y4, "across")
    riser(sf2_p, Y2 - HALF_CONT, Y4)

    # slave: as master, through S's gate, whose poly goes on to the output stage
    drains("slave")
    riser(x["slave"], n_strap_low, Y1)
    riser(x["slave"], Y5, p_strap_high)
    s_pad = x["s_gate"] + PAD_SHIFT["s_gate"]
    for y in (Y1, Y5):
        gate_contact(s_pad, y, "along")
        line(y, x["slave"] - HALF_CONT, s_pad)
    cell.label("Metal1", "slave", x["sf1_gate"], Y1)
    poly(x["s_gate"] - HALF_GATE, SLAVE_BAR[0], x["q_gate"] + HALF_GATE, SLAVE_BAR[1])

    # slave_b
    to_rails("slave_rail")
    drains("slave_b")
    riser(x["slave_b"], n_strap_low, p_strap_high)
    sf1 = x["sf1_gate"] + PAD_SHIFT["sf1_gate"]
    gate_contact(sf1, Y3, "none")
    line(Y3, sf1 - HALF_CONT - METAL1_ENDCAP, x["slave_b"])

    # output stage
    rail_x, q_x = x["q_rail"], x["q"]
    edge = ACTIV_ENCLOSES_CONT
    n_source = cell.diffusion_contacts(rail_x, n_low + edge, n_wide_high - edge)
    riser(rail_x, vss_top - METAL1_ENDCAP, n_source[1])
    p_source = cell.diffusion_contacts(rail_x, p_wide_low + edge, p_high - edge)
    riser(rail_x, p_source[0], vdd_low + METAL1_ENDCAP)
    n_drain = cell.diffusion_contacts(q_x, n_low + edge, n_wide_high - edge)
    p_drain = cell.diffusion_contacts(q_x, p_wide_low + edge, p_high - edge)
    cell.pin("Q", q_x - HALF_CONT, n_drain[0], q_x + HALF_CONT, p_drain[1])
    return cell


def columns():
    """{column: x}, every distance snapped."""
    found, position = {}, FIRST_COLUMN
    for name, step in COLUMNS:
        position = snap(position + step)
        found[name] = position
    return found


if __name__ == "__main__":
    draw.main(build)
