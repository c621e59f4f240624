from .draw import ACTIV_ENCLOSES_CONT, CONT, GATE_ENDCAP, METAL1_ENDCAP, snap

# dff_x1's width, in whose x coordinates every part below is given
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
CLOCK_STRIP = ("ck_b", "ck_d")
N_STRIPS = [("d_n", "slave_b_n")]
P_STRIPS = [("vdd_master", "d_p"), ("master_b_m", "master_b_p"), ("slave_b_p", "vdd_s")]
# gate contacts moved off their gate towards free room
PAD_SHIFT = {"ckb_gate": 0.10, "mf1_n": 0.085, "sf1_n": 0.085, "mf1_p": -0.085, "sf1_p": -0.085, "s_gate": -0.15}
# CK from its gate contact to the Metal2 track at x = 0.96
CK_PIN = (0.64, 1.41, 1.065, 1.97)
# S and Q share a poly bar across the gap
SLAVE_BAR = (1.80, 1.93)
# D's Via1, high enough to keep M2.b from a router's landing on track 3
D_VIA_Y = 1.80

N_CONTACT = snap(sum(N_ROW) / 2)
P_CONTACT = snap(sum(P_ROW) / 2)
N_PAD = (snap(N_CONTACT - HALF_CONT - METAL1_ENDCAP), snap(N_CONTACT + HALF_CONT + METAL1_ENDCAP))
P_PAD = (snap(P_CONTACT - HALF_CONT - METAL1_ENDCAP), snap(P_CONTACT + HALF_CONT + METAL1_ENDCAP))
GATE_LOW = snap(N_ROW[0] - GATE_ENDCAP)
GATE_HIGH = snap(P_ROW[1] + GATE_ENDCAP)
P_GAP_END = snap(P_ROW[0] - GATE_ENDCAP)


class Part:
    """Draws on a cell in dff_x1's x coordinates, moved so that dff_x1's origin lands on origin, and mirrored left to
    right when mirror is set."""

    def __init__(self, cell, origin=0.0, mirror=False):
        self.cell = cell
        self.template = cell.template
        self.origin = origin
        self.mirror = mirror

    def x(self, value):
        return self.origin - value if self.mirror else self.origin + value

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def pin(self, net, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        self.cell.pin(net, left, y1, right, y2)

    def label(self, text, x, y):
        self.cell.label("Metal1", text, self.x(x), y)

    def contact(self, cx, cy):
        self.rect("Cont", cx - HALF_CONT, cy - HALF_CONT, cx + HALF_CONT, cy + HALF_CONT)

    def metal(self, x1, y1, x2, y2):
        self.rect("Metal1", x1, y1, x2, y2)

    def line(self, y, x_from, x_to):
        self.metal(x_from, y - HALF_CONT, x_to, y + HALF_CONT)

    def riser(self, cx, y_from, y_to):
        self.metal(cx - HALF_CONT, y_from, cx + HALF_CONT, y_to)

    def poly(self, x1, y1, x2, y2):
        self.rect("GatPoly", x1, y1, x2, y2)

    def column_poly(self, name, y_from, y_to):
        self.poly(X[name] - HALF_GATE, y_from, X[name] + HALF_GATE, y_to)

    def poly_contact(self, cx, cy):
        self.cell.poly_contact(self.x(cx), cy)

    def gate_contact(self, cx, cy, endcaps="across"):
        """A poly pad and its contact; endcaps "across" puts the Metal1 endcaps left and right, "along" above and
        below."""
        self.poly_contact(cx, cy)
        if endcaps == "across":
            self.metal(cx - HALF_CONT - METAL1_ENDCAP, cy - HALF_CONT, cx + HALF_CONT + METAL1_ENDCAP, cy + HALF_CONT)
        else:
            self.metal(cx - HALF_CONT, cy - HALF_CONT - METAL1_ENDCAP, cx + HALF_CONT, cy + HALF_CONT + METAL1_ENDCAP)

    def pad(self, name):
        return snap(X[name] + PAD_SHIFT.get(name, 0.0))

    def via(self, cx, cy, lying, metal1_reach=0.0):
        """A Via1 cut with its Metal1 and Metal2 pads, long side across when lying; metal1_reach widens the
        Metal1 pad on both sides, for M1.d."""
        half = VIA / 2
        for layer, (narrow, wide) in (("Metal1", VIA_METAL1), ("Metal2", VIA_METAL2)):
            dx, dy = (half + wide, half + narrow) if lying else (half + narrow, half + wide)
            if layer == "Metal1":
                dx += metal1_reach
            self.rect(layer, cx - dx, cy - dy, cx + dx, cy + dy)
        self.rect("Via1", cx - half, cy - half, cx + half, cy + half)

    def jumper(self, x_from, y_from, x_to, y_to, lying):
        """Metal2 up from (x_from, y_from) and across to (x_to, y_to), both Via1 centres; the riser is as wide as
        the lower pad, which leaves no notch under the bar."""
        half = VIA / 2 + VIA_METAL2[0]
        riser_half = VIA / 2 + VIA_METAL2[1] if lying else half
        self.rect("Metal2", x_from - riser_half, y_from, x_from + riser_half, y_to + half)
        self.rect("Metal2", x_from - riser_half, y_to - half, x_to + half, y_to + half)

    # rail straps take their contact's endcaps across, to keep M1.b to the lines in the gap
    def n_to_rail(self, name):
        self.contact(X[name], N_CONTACT)
        self.line(N_CONTACT, X[name] - HALF_CONT - METAL1_ENDCAP, X[name] + HALF_CONT + METAL1_ENDCAP)
        self.riser(X[name], self.template.rail("VSS")[1] - METAL1_ENDCAP, N_CONTACT)

    def p_to_rail(self, name):
        self.contact(X[name], P_CONTACT)
        self.line(P_CONTACT, X[name] - HALF_CONT - METAL1_ENDCAP, X[name] + HALF_CONT + METAL1_ENDCAP)
        self.riser(X[name], P_CONTACT, self.template.rail("VDD")[0] + METAL1_ENDCAP)

    def strip(self, first, last, row):
        self.rect("Activ", snap(X[first] - HALF_CONT - ACTIV_ENCLOSES_CONT), row[0],
                  snap(X[last] + HALF_CONT + ACTIV_ENCLOSES_CONT), row[1])


def clock_pair(cell, origin=0.0, mirror=False):
    """The local clock inverters, CK's pin and the feeds of both trunks; returns each trunk's reach."""
    part = Part(cell, origin, mirror)
    part.strip(*CLOCK_STRIP, N_ROW)
    part.strip(*CLOCK_STRIP, P_ROW)
    for name in ("ck_b", "ck_d"):
        part.contact(X[name], N_CONTACT)
        part.contact(X[name], P_CONTACT)
        part.riser(X[name], N_PAD[0], P_PAD[1])
    part.n_to_rail("clock_rail")
    part.p_to_rail("clock_rail")
    part.column_poly("ckb_gate", GATE_LOW, GATE_HIGH)
    part.poly_contact(part.pad("ckb_gate"), part.template.track_y(4))
    part.pin("CK", *CK_PIN)

    # ck_b from the inverter's drain down to its trunk, which feeds MP_CKD's column
    part.gate_contact(X["ck_b"], CK_B_TRUNK)
    part.riser(X["ck_b"], CK_B_TRUNK, N_CONTACT)
    part.column_poly("ckd_gate", trunk_span(CK_B_TRUNK)[0], GATE_HIGH)

    # ck_d up to its trunk over the PMOS row
    part.gate_contact(X["ck_d"], CK_D_TRUNK)
    part.riser(X["ck_d"], P_CONTACT, CK_D_TRUNK)
    return {"ck_b": part.x(X["ck_b"]), "ck_d": part.x(X["ck_d"])}


def bit_slice(cell, origin=0.0, mirror=False, suffix=""):
    """Master, slave and output stage of one bit, with D, Q, master and slave named with suffix; returns the far
    end of each clock trunk."""
    part = Part(cell, origin, mirror)
    t = part.template
    x = X
    vss_top = t.rail("VSS")[1]
    vdd_low = t.rail("VDD")[0]

    # diffusion
    for first, last in N_STRIPS:
        part.strip(first, last, N_ROW)
    for first, last in P_STRIPS:
        part.strip(first, last, P_ROW)
    m_left = snap(x["m_gate"] - HALF_GATE - GATE_OVERLAP)
    m_right = snap(x["m_gate"] + HALF_GATE + GATE_OVERLAP)
    part.rect("Activ", m_left, P_ROW[1], m_right, snap(P_ROW[0] + MP_M_WIDTH))

    # clock columns down from ck_d's trunk and up from ck_b's
    for name in ("ck_b_master", "ck_b_slave"):
        part.column_poly(name, trunk_span(CK_B_TRUNK)[0], GATE_HIGH)
    for name in ("ck_d_master", "ck_d_slave"):
        part.column_poly(name, GATE_LOW, trunk_span(CK_D_TRUNK)[1])

    # D: Metal2 over master's riser from the NMOS drain to the PMOS one
    part.contact(x["d_n"], N_CONTACT)
    part.pin("D" + suffix, x["d_n"] - HALF_CONT, N_PAD[0], x["d_n"] + HALF_CONT, D_VIA_Y)
    part.via(x["d_n"], D_VIA_Y, lying=False)
    part.contact(x["d_p"], P_CONTACT)
    part.via(x["d_p"], P_CONTACT, lying=True, metal1_reach=PAD_REACH)
    part.jumper(x["d_n"], D_VIA_Y, x["d_p"], P_CONTACT, lying=False)

    # master: its drains meet on a riser, and a line on the low level takes it to M's gate
    part.contact(x["master"], N_CONTACT)
    part.contact(x["master"], P_CONTACT)
    part.riser(x["master"], N_PAD[0], P_PAD[1])
    part.label("master" + suffix, x["master"], (LOW + HIGH) / 2)
    part.column_poly("m_gate", GATE_LOW, snap(P_ROW[0] + MP_M_WIDTH + GATE_ENDCAP))
    part.gate_contact(x["m_gate"], LOW)
    part.line(LOW, x["master"] - HALF_CONT, x["m_gate"])

    # master_b: MN_MF1's gate, MN_TGS's source and MP_M's drain meet on the high level, MP_MF1's gate is reached
    # over the PMOS row, and MP_TGS's source over slave's riser on Metal2
    part.n_to_rail("vss_master")
    part.p_to_rail("vdd_master")
    part.p_to_rail("vdd_m")
    part.column_poly("mf1_n", GATE_LOW, HIGH)
    mf1_n = part.pad("mf1_n")
    part.gate_contact(mf1_n, HIGH)
    part.contact(x["master_b_n"], N_CONTACT)
    part.riser(x["master_b_n"], N_PAD[0], HIGH)
    part.line(HIGH, mf1_n - HALF_CONT - METAL1_ENDCAP, x["master_b_n"])
    part.contact(x["master_b_m"], P_CONTACT)
    part.riser(x["master_b_m"], HIGH, ABOVE + HALF_CONT)
    part.column_poly("mf1_p", P_GAP_END, ABOVE)
    mf1_p = part.pad("mf1_p")
    part.gate_contact(mf1_p, ABOVE, "along")
    part.line(ABOVE, mf1_p - HALF_CONT, x["master_b_m"] + HALF_CONT)
    part.via(x["master_b_n"], HIGH, lying=True)
    part.contact(x["master_b_p"], P_CONTACT)
    part.via(x["master_b_p"], P_CONTACT, lying=True, metal1_reach=PAD_REACH)
    part.jumper(x["master_b_n"], HIGH, x["master_b_p"], P_CONTACT, lying=True)

    # slave: as master, through S's gate, whose poly goes on to the output stage
    part.contact(x["slave"], N_CONTACT)
    part.contact(x["slave"], P_CONTACT)
    part.riser(x["slave"], N_PAD[0], P_PAD[1])
    part.label("slave" + suffix, x["slave"], (LOW + HIGH) / 2)
    part.column_poly("s_gate", GATE_LOW, GATE_HIGH)
    s_pad = part.pad("s_gate")
    part.gate_contact(s_pad, LOW)
    part.line(LOW, x["slave"] - HALF_CONT, s_pad)
    part.poly(x["s_gate"] - HALF_GATE, SLAVE_BAR[0], x["q_gate"] + HALF_GATE, SLAVE_BAR[1])

    # slave_b: MN_SF1's gate and both drains meet on the high level, and MP_SF1's gate is reached over the PMOS row
    part.n_to_rail("vss_slave")
    part.p_to_rail("vdd_s")
    part.column_poly("sf1_n", GATE_LOW, HIGH)
    sf1_n = part.pad("sf1_n")
    part.gate_contact(sf1_n, HIGH)
    part.contact(x["slave_b_n"], N_CONTACT)
    part.riser(x["slave_b_n"], N_PAD[0], HIGH + HALF_CONT)
    part.line(HIGH, sf1_n - HALF_CONT - METAL1_ENDCAP, x["slave_b_n"] + HALF_CONT)
    part.contact(x["slave_b_p"], P_CONTACT)
    part.riser(x["slave_b_p"], HIGH, ABOVE + HALF_CONT)
    part.column_poly("sf1_p", P_GAP_END, ABOVE)
    sf1_p = part.pad("sf1_p")
    part.gate_contact(sf1_p, ABOVE, "along")
    part.line(ABOVE, sf1_p - HALF_CONT, x["slave_b_p"] + HALF_CONT)

    # output stage
    n_low, n_wide_high = t.span("lv.nmos_active")
    p_wide_low, p_high = t.span("lv.pmos_active")
    rail_x, q_x = x["q_rail"], x["q"]
    edge = ACTIV_ENCLOSES_CONT
    part.rect("Activ", snap(rail_x - HALF_CONT - edge), n_low, snap(q_x + HALF_CONT + edge), n_wide_high)
    part.rect("Activ", snap(rail_x - HALF_CONT - edge), p_wide_low, snap(q_x + HALF_CONT + edge), p_high)
    part.column_poly("q_gate", snap(n_low - GATE_ENDCAP), snap(p_high + GATE_ENDCAP))
    n_source = cell.diffusion_contacts(part.x(rail_x), n_low + edge, n_wide_high - edge)
    part.riser(rail_x, vss_top - METAL1_ENDCAP, n_source[1])
    p_source = cell.diffusion_contacts(part.x(rail_x), p_wide_low + edge, p_high - edge)
    part.riser(rail_x, p_source[0], vdd_low + METAL1_ENDCAP)
    n_drain = cell.diffusion_contacts(part.x(q_x), n_low + edge, n_wide_high - edge)
    p_drain = cell.diffusion_contacts(part.x(q_x), p_wide_low + edge, p_high - edge)
    part.pin("Q" + suffix, q_x - HALF_CONT, n_drain[0], q_x + HALF_CONT, p_drain[1])
    return {"ck_b": part.x(x["ck_b_slave"] + HALF_GATE), "ck_d": part.x(x["ck_d_slave"] + HALF_GATE)}


def trunk_span(centre):
    return snap(centre - HALF_GATE), snap(centre + HALF_GATE)


def trunks(cell, reaches):
    """The ck_b and ck_d poly trunks, each across every reach that the parts returned."""
    for name, centre in (("ck_b", CK_B_TRUNK), ("ck_d", CK_D_TRUNK)):
        ends = [reach[name] for reach in reaches]
        low, high = trunk_span(centre)
        cell.rect("GatPoly", min(ends), low, max(ends), high)
