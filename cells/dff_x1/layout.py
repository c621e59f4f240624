import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw
from scolt.draw import ACTIV_ENCLOSES_CONT, CONT, GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 18
GATE = 0.13
MP_M_WIDTH = 0.45
HALF_CONT = CONT / 2
HALF_GATE = GATE / 2
# Act.c, diffusion past a gate
GATE_OVERLAP = 0.23
# Via1 cut, and its Metal1 and Metal2 enclosures (narrow, endcap)
VIA = 0.19
VIA_METAL1 = (0.01, 0.05)
VIA_METAL2 = (0.005, 0.05)
# a lying Via1 pad on a PMOS drain is widened to M1.d
PAD_REACH = 0.075

# The NMOS row sits at the top of its zone and the PMOS row 0.02 um into its own, which leaves room for two Metal1
# levels in the gap. The PMOS row is mirrored about master and about slave, so that each transmission gate pair takes
# its clocks on two straight poly columns (TGM_N with MP_MF2 on ck_b, MN_MF2 with TGM_P on ck_d, and TGS and SF2
# alike). ck_b runs as a poly trunk under the NMOS row and ck_d as one over the PMOS row, so that neither clock has a
# Metal1 line beside the other or beside a storage node. The price is that D and master_b cross a drain riser, which
# they do on Metal2, and that MP_MF1 and MP_SF1 are contacted over the PMOS row.
N_ROW = (1.00, 1.30)
P_ROW = (2.08, 2.38)
LOW, HIGH = 1.52, 1.86
ABOVE = 2.62
CK_B_TRUNK = 0.49
CK_D_TRUNK = 3.145

# column centres, left to right; a contact is 0.255 from its gate (Cnt.f), series gates are 0.31 apart (Gat.b), and
# MP_MF1 and MP_SF1 sit 0.425 from their rail contact, which keeps their poly pad Gat.b from the next gate and their
# Metal1 M1.b from the rail strap
X = {
    # local clock inverters, both rows
    "ck_b": 0.365, "ckb_gate": 0.62, "clock_rail": 0.875, "ckd_gate": 1.13, "ck_d": 1.385,
    # master; d_n puts D on the Metal2 track at x = 2.40
    "vdd_master": 1.92, "mf1_p": 2.345, "d_n": 2.40, "ck_b_master": 2.655, "master": 2.91, "ck_d_master": 3.165,
    "d_p": 3.42, "mf1_n": 3.475, "vss_master": 3.93, "master_b_m": 3.93, "m_gate": 4.185, "vdd_m": 4.44,
    # slave
    "sf1_p": 4.865, "master_b_n": 4.92, "ck_d_slave": 5.175, "slave": 5.43, "ck_b_slave": 5.685, "master_b_p": 5.94,
    "sf1_n": 5.995, "vss_slave": 6.45, "slave_b_p": 6.55, "s_gate": 6.805, "slave_b_n": 7.06, "vdd_s": 7.06,
    # output stage, Q on the Metal2 track at x = 8.16
    "q_rail": 7.65, "q_gate": 7.905, "q": 8.16,
}
# diffusion strips, (first column, last column)
N_STRIPS = [("ck_b", "ck_d"), ("d_n", "slave_b_n")]
P_STRIPS = [("ck_b", "ck_d"), ("vdd_master", "d_p"), ("master_b_m", "master_b_p"), ("slave_b_p", "vdd_s")]
# gate contacts moved off their gate towards free room
PAD_SHIFT = {"ckb_gate": 0.10, "mf1_n": 0.085, "sf1_n": 0.085, "mf1_p": -0.085, "sf1_p": -0.085, "s_gate": -0.15}
# CK from its gate contact to the Metal2 track at x = 0.96
CK_PIN = (0.64, 1.41, 1.065, 1.97)
# S and Q share a poly bar across the gap
SLAVE_BAR = (1.80, 1.93)
# D's Via1, high enough to keep M2.b from a router's landing on track 3
D_VIA_Y = 1.80


def build(template):
    cell = draw.CellDrawing("dff_x1", SITES, template)
    cell.frame()
    t = template
    x = X
    n_contact = snap(sum(N_ROW) / 2)
    p_contact = snap(sum(P_ROW) / 2)
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]
    gate_low = snap(N_ROW[0] - GATE_ENDCAP)
    gate_high = snap(P_ROW[1] + GATE_ENDCAP)
    p_gap_end = snap(P_ROW[0] - GATE_ENDCAP)

    def contact(cx, cy):
        cell.rect("Cont", cx - HALF_CONT, cy - HALF_CONT, cx + HALF_CONT, cy + HALF_CONT)

    def metal(x1, y1, x2, y2):
        cell.rect("Metal1", x1, y1, x2, y2)

    def line(y, x_from, x_to):
        metal(x_from, y - HALF_CONT, x_to, y + HALF_CONT)

    def riser(cx, y_from, y_to):
        metal(cx - HALF_CONT, y_from, cx + HALF_CONT, y_to)

    def poly(x1, y1, x2, y2):
        cell.rect("GatPoly", x1, y1, x2, y2)

    def column_poly(name, y_from, y_to):
        poly(x[name] - HALF_GATE, y_from, x[name] + HALF_GATE, y_to)

    def gate_contact(cx, cy, endcaps="across"):
        """A poly pad and its contact; endcaps "across" puts the Metal1 endcaps left and right, "along" above and
        below."""
        cell.poly_contact(cx, cy)
        if endcaps == "across":
            metal(cx - HALF_CONT - METAL1_ENDCAP, cy - HALF_CONT, cx + HALF_CONT + METAL1_ENDCAP, cy + HALF_CONT)
        else:
            metal(cx - HALF_CONT, cy - HALF_CONT - METAL1_ENDCAP, cx + HALF_CONT, cy + HALF_CONT + METAL1_ENDCAP)

    def pad(name):
        return snap(x[name] + PAD_SHIFT.get(name, 0.0))

    def via(cx, cy, lying, metal1_reach=0.0):
        """A Via1 cut with its Metal1 and Metal2 pads, long side across when lying; metal1_reach widens the
        Metal1 pad on both sides, for M1.d."""
        half = VIA / 2
        for layer, (narrow, wide) in (("Metal1", VIA_METAL1), ("Metal2", VIA_METAL2)):
            dx, dy = (half + wide, half + narrow) if lying else (half + narrow, half + wide)
            if layer == "Metal1":
                dx += metal1_reach
            cell.rect(layer, cx - dx, cy - dy, cx + dx, cy + dy)
        cell.rect("Via1", cx - half, cy - half, cx + half, cy + half)

    def jumper(x_from, y_from, x_to, y_to, lying):
        """Metal2 up from (x_from, y_from) and across to (x_to, y_to), both Via1 centres; the riser is as wide as
        the lower pad, which leaves no notch under the bar."""
        half = VIA / 2 + VIA_METAL2[0]
        riser_half = VIA / 2 + VIA_METAL2[1] if lying else half
        cell.rect("Metal2", x_from - riser_half, y_from, x_from + riser_half, y_to + half)
        cell.rect("Metal2", x_from - riser_half, y_to - half, x_to + half, y_to + half)

    # rail straps take their contact's endcaps across, to keep M1.b to the lines in the gap
    def n_to_rail(name):
        contact(x[name], n_contact)
        line(n_contact, x[name] - HALF_CONT - METAL1_ENDCAP, x[name] + HALF_CONT + METAL1_ENDCAP)
        riser(x[name], vss_top - METAL1_ENDCAP, n_contact)

    def p_to_rail(name):
        contact(x[name], p_contact)
        line(p_contact, x[name] - HALF_CONT - METAL1_ENDCAP, x[name] + HALF_CONT + METAL1_ENDCAP)
        riser(x[name], p_contact, vdd_low + METAL1_ENDCAP)

    n_pad = (snap(n_contact - HALF_CONT - METAL1_ENDCAP), snap(n_contact + HALF_CONT + METAL1_ENDCAP))
    p_pad = (snap(p_contact - HALF_CONT - METAL1_ENDCAP), snap(p_contact + HALF_CONT + METAL1_ENDCAP))

    # diffusion
    def strip(first, last, row):
        cell.rect("Activ", snap(x[first] - HALF_CONT - ACTIV_ENCLOSES_CONT), row[0],
                  snap(x[last] + HALF_CONT + ACTIV_ENCLOSES_CONT), row[1])

    for first, last in N_STRIPS:
        strip(first, last, N_ROW)
    for first, last in P_STRIPS:
        strip(first, last, P_ROW)
    m_left = snap(x["m_gate"] - HALF_GATE - GATE_OVERLAP)
    m_right = snap(x["m_gate"] + HALF_GATE + GATE_OVERLAP)
    cell.rect("Activ", m_left, P_ROW[1], m_right, snap(P_ROW[0] + MP_M_WIDTH))

    # clock inverters
    for name in ("ck_b", "ck_d"):
        contact(x[name], n_contact)
        contact(x[name], p_contact)
        riser(x[name], n_pad[0], p_pad[1])
    n_to_rail("clock_rail")
    p_to_rail("clock_rail")
    column_poly("ckb_gate", gate_low, gate_high)
    ck = pad("ckb_gate")
    cell.poly_contact(ck, t.track_y(4))
    cell.pin("CK", *CK_PIN)

    # ck_b: a poly trunk under the NMOS row, fed from the inverter's drain, into every ck_b column
    trunk = (snap(CK_B_TRUNK - HALF_GATE), snap(CK_B_TRUNK + HALF_GATE))
    poly(x["ck_b"], trunk[0], x["ck_b_slave"] + HALF_GATE, trunk[1])
    gate_contact(x["ck_b"], CK_B_TRUNK)
    riser(x["ck_b"], CK_B_TRUNK, n_contact)
    for name in ("ckd_gate", "ck_b_master", "ck_b_slave"):
        column_poly(name, trunk[0], gate_high)

    # ck_d: the same over the PMOS row
    trunk = (snap(CK_D_TRUNK - HALF_GATE), snap(CK_D_TRUNK + HALF_GATE))
    poly(x["ck_d"], trunk[0], x["ck_d_slave"] + HALF_GATE, trunk[1])
    gate_contact(x["ck_d"], CK_D_TRUNK)
    riser(x["ck_d"], p_contact, CK_D_TRUNK)
    for name in ("ck_d_master", "ck_d_slave"):
        column_poly(name, gate_low, trunk[1])

    # D: Metal2 over master's riser from the NMOS drain to the PMOS one
    contact(x["d_n"], n_contact)
    cell.pin("D", x["d_n"] - HALF_CONT, n_pad[0], x["d_n"] + HALF_CONT, D_VIA_Y)
    via(x["d_n"], D_VIA_Y, lying=False)
    contact(x["d_p"], p_contact)
    via(x["d_p"], p_contact, lying=True, metal1_reach=PAD_REACH)
    jumper(x["d_n"], D_VIA_Y, x["d_p"], p_contact, lying=False)

    # master: its drains meet on a riser, and a line on the low level takes it to M's gate
    contact(x["master"], n_contact)
    contact(x["master"], p_contact)
    riser(x["master"], n_pad[0], p_pad[1])
    cell.label("Metal1", "master", x["master"], (LOW + HIGH) / 2)
    column_poly("m_gate", gate_low, snap(P_ROW[0] + MP_M_WIDTH + GATE_ENDCAP))
    gate_contact(x["m_gate"], LOW)
    line(LOW, x["master"] - HALF_CONT, x["m_gate"])

    # master_b: MN_MF1's gate, MN_TGS's source and MP_M's drain meet on the high level, MP_MF1's gate is reached
    # over the PMOS row, and MP_TGS's source over slave's riser on Metal2
    n_to_rail("vss_master")
    p_to_rail("vdd_master")
    p_to_rail("vdd_m")
    column_poly("mf1_n", gate_low, HIGH)
    mf1_n = pad("mf1_n")
    gate_contact(mf1_n, HIGH)
    contact(x["master_b_n"], n_contact)
    riser(x["master_b_n"], n_pad[0], HIGH)
    line(HIGH, mf1_n - HALF_CONT - METAL1_ENDCAP, x["master_b_n"])
    contact(x["master_b_m"], p_contact)
    riser(x["master_b_m"], HIGH, ABOVE + HALF_CONT)
    column_poly("mf1_p", p_gap_end, ABOVE)
    mf1_p = pad("mf1_p")
    gate_contact(mf1_p, ABOVE, "along")
    line(ABOVE, mf1_p - HALF_CONT, x["master_b_m"] + HALF_CONT)
    via(x["master_b_n"], HIGH, lying=True)
    contact(x["master_b_p"], p_contact)
    via(x["master_b_p"], p_contact, lying=True, metal1_reach=PAD_REACH)
    jumper(x["master_b_n"], HIGH, x["master_b_p"], p_contact, lying=True)

    # slave: as master, through S's gate, whose poly goes on to the output stage
    contact(x["slave"], n_contact)
    contact(x["slave"], p_contact)
    riser(x["slave"], n_pad[0], p_pad[1])
    cell.label("Metal1", "slave", x["slave"], (LOW + HIGH) / 2)
    column_poly("s_gate", gate_low, gate_high)
    s_pad = pad("s_gate")
    gate_contact(s_pad, LOW)
    line(LOW, x["slave"] - HALF_CONT, s_pad)
    poly(x["s_gate"] - HALF_GATE, SLAVE_BAR[0], x["q_gate"] + HALF_GATE, SLAVE_BAR[1])

    # slave_b: MN_SF1's gate and both drains meet on the high level, and MP_SF1's gate is reached over the PMOS row
    n_to_rail("vss_slave")
    p_to_rail("vdd_s")
    column_poly("sf1_n", gate_low, HIGH)
    sf1_n = pad("sf1_n")
    gate_contact(sf1_n, HIGH)
    contact(x["slave_b_n"], n_contact)
    riser(x["slave_b_n"], n_pad[0], HIGH + HALF_CONT)
    line(HIGH, sf1_n - HALF_CONT - METAL1_ENDCAP, x["slave_b_n"] + HALF_CONT)
    contact(x["slave_b_p"], p_contact)
    riser(x["slave_b_p"], HIGH, ABOVE + HALF_CONT)
    column_poly("sf1_p", p_gap_end, ABOVE)
    sf1_p = pad("sf1_p")
    gate_contact(sf1_p, ABOVE, "along")
    line(ABOVE, sf1_p - HALF_CONT, x["slave_b_p"] + HALF_CONT)

    # output stage
    n_low, n_wide_high = t.span("lv.nmos_active")
    p_wide_low, p_high = t.span("lv.pmos_active")
    rail_x, q_x = x["q_rail"], x["q"]
    edge = ACTIV_ENCLOSES_CONT
    cell.rect("Activ", snap(rail_x - HALF_CONT - edge), n_low, snap(q_x + HALF_CONT + edge), n_wide_high)
    cell.rect("Activ", snap(rail_x - HALF_CONT - edge), p_wide_low, snap(q_x + HALF_CONT + edge), p_high)
    column_poly("q_gate", snap(n_low - GATE_ENDCAP), snap(p_high + GATE_ENDCAP))
    n_source = cell.diffusion_contacts(rail_x, n_low + edge, n_wide_high - edge)
    riser(rail_x, vss_top - METAL1_ENDCAP, n_source[1])
    p_source = cell.diffusion_contacts(rail_x, p_wide_low + edge, p_high - edge)
    riser(rail_x, p_source[0], vdd_low + METAL1_ENDCAP)
    n_drain = cell.diffusion_contacts(q_x, n_low + edge, n_wide_high - edge)
    p_drain = cell.diffusion_contacts(q_x, p_wide_low + edge, p_high - edge)
    cell.pin("Q", q_x - HALF_CONT, n_drain[0], q_x + HALF_CONT, p_drain[1])
    return cell


if __name__ == "__main__":
    draw.main(build)
