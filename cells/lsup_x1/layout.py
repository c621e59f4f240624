import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import converter, draw
from scolt.converter import HALF_CONT, HV_GATE, contacts, fingers, strap, to_vddh, to_vss, wire
from scolt.draw import GATE_ENDCAP, METAL1_ENDCAP, snap

SITES = 19
LEFT_START = 0.11
PULL_UP_LENGTH = 1.00
SERIES_WIDTH = 0.66
# na and nb cross below the narrow PMOS: nb on a poly bar from MP2's gate, na on Metal1 above the VDDH rail
NB_BAR_Y = (7.09, 7.39)
NA_STRAP_Y = 6.83
MP3_TAP_WIDTH = 0.30


def build(template):
    cell = draw.CellDrawing("lsup_x1", SITES, template)
    cell.frame()
    rows = converter.Rows(template)
    track20, track21 = rows.track(20), rows.track(21)
    series = (rows.nmos[0], snap(rows.nmos[0] + SERIES_WIDTH))
    active_space = template.rules["active_space"]

    # left NMOS: MN5's three fingers (na), then MN2 (na2), all on a_b
    columns, gates = cell.strip(LEFT_START, [HV_GATE] * 4)
    step = snap(gates[3][0] - converter.POLY_ACTIV_SPACE)
    end = cell.strip_end(columns)
    cell.rect("Activ", LEFT_START, series[0], end, series[1])
    cell.rect("Activ", LEFT_START, series[1], step, rows.nmos[1])
    na_left, vss_left, na_right, vss_mid, na2 = columns

    # right NMOS: MN3 (nb2), then MN6's three fingers (nb), all on A
    right_start = snap(end + active_space)
    right, right_gates = cell.strip(right_start, [HV_GATE] * 4)
    right_end = cell.strip_end(right)
    right_step = snap(right_gates[0][1] + converter.POLY_ACTIV_SPACE)
    cell.rect("Activ", right_start, series[0], right_end, series[1])
    cell.rect("Activ", right_step, series[1], right_end, rows.nmos[1])
    nb2, vss_series, nb_left, vss_right, nb_right = right

    # the sources and drains that share a column with a narrower device take contacts only where both are wide
    for x in (vss_left, vss_right):
        to_vss(cell, rows, x, rows.nmos)
    for x in (vss_mid, vss_series):
        to_vss(cell, rows, x, series)
    for x in (na_left, na_right):
        low, _ = contacts(cell, x, rows.nmos)
        wire(cell, x, track20 - HALF_CONT, low)
    for x in (nb_left, nb_right):
        low, _ = contacts(cell, x, rows.nmos)
        wire(cell, x, track21 - HALF_CONT, low)
    na2_low, _ = contacts(cell, na2, series)
    nb2_low, _ = contacts(cell, nb2, series)

    # left PMOS: VDDH, MP2, na, MP5, na2; MP5 sits on MN2's gate column
    _, (_, at_origin) = cell.strip(0, [PULL_UP_LENGTH, HV_GATE])
    pmos_start = snap(gates[3][0] - at_origin[0])
    (vddh_left, na_join, na2_top), (mp2, mp5) = cell.strip(pmos_start, [PULL_UP_LENGTH, HV_GATE])
    if mp5 != gates[3]:
        raise ValueError(f"lsup_x1: MP5 at {mp5} is off MN2's gate {gates[3]}")
    cell.rect("Activ", pmos_start, rows.narrow_pmos[0], cell.strip_end([na2_top]), rows.narrow_pmos[1])

    # right PMOS: nb2, MP6, nb, MP3, VDDH; MP6 sits on MN3's gate column
    (nb2_top, nb_join, vddh_right), (mp6, mp3) = cell.strip(right_start, [HV_GATE, PULL_UP_LENGTH])
    if mp6 != right_gates[0]:
        raise ValueError(f"lsup_x1: MP6 at {mp6} is off MN3's gate {right_gates[0]}")
    cell.rect("Activ", right_start, rows.narrow_pmos[0], cell.strip_end([vddh_right]), rows.narrow_pmos[1])
    to_vddh(cell, rows, vddh_left, rows.narrow_pmos)
    to_vddh(cell, rows, vddh_right, rows.narrow_pmos)

    # a_b and A fingers; MP5/MN2 and MP6/MN3 are single poly columns
    fingers(cell, rows, gates)
    fingers(cell, rows, right_gates)
    pmos_bottom = snap(rows.narrow_pmos[0] - GATE_ENDCAP)
    cell.rect("GatPoly", mp5[0], pmos_bottom, mp5[1], rows.finger_bottom)
    cell.rect("GatPoly", mp6[0], pmos_bottom, mp6[1], rows.finger_bottom)

    # na2 and nb2 run straight up between the rows
    _, top = contacts(cell, na2_top, rows.narrow_pmos)
    wire(cell, na2, top - METAL1_ENDCAP, na2_low)
    _, top = contacts(cell, nb2_top, rows.narrow_pmos)
    wire(cell, nb2, top - METAL1_ENDCAP, nb2_low)

    # na: MN5's drains and MP2/MP5 on track 20, then down to MP3's gate on a strap above the VDDH rail
    strap(cell, na_left, na_join, track20)
    join_low, join_high = contacts(cell, na_join, rows.narrow_pmos)
    wire(cell, na_join, join_high, track20 + HALF_CONT)
    mp3_tap = snap((mp3[0] + mp3[1]) / 2 + 0.14)
    wire(cell, na_join, NA_STRAP_Y - HALF_CONT, join_low)
    strap(cell, na_join, mp3_tap, NA_STRAP_Y)
    cell.rect("GatPoly", mp3[0], pmos_bottom, mp3[1], snap(rows.narrow_pmos[1] + GATE_ENDCAP))
    cell.rect("GatPoly", mp3_tap - MP3_TAP_WIDTH / 2, NA_STRAP_Y - 0.15, mp3_tap + MP3_TAP_WIDTH / 2, pmos_bottom)
    cell.poly_contact(mp3_tap, NA_STRAP_Y)

    # nb: MP2's gate on a poly bar under the PMOS, up through MP3/MP6 to track 21, MN6's drains and MN4's gate
    cell.rect("GatPoly", mp2[0], NB_BAR_Y[0], mp2[1], snap(rows.narrow_pmos[1] + GATE_ENDCAP))
    bar_contact = (NB_BAR_Y[0] + NB_BAR_Y[1]) / 2
    cell.rect("GatPoly", mp2[0], NB_BAR_Y[0], nb_join + HALF_CONT + draw.POLY_ENCLOSES_CONT, NB_BAR_Y[1])
    cell.poly_contact(nb_join, bar_contact)
    _, top = contacts(cell, nb_join, rows.narrow_pmos)
    wire(cell, nb_join, bar_contact - HALF_CONT - METAL1_ENDCAP, track21 + HALF_CONT)

    output_x = snap(right_end + active_space)
    gate_contact = converter.output_stage(cell, template, rows, output_x)
    strap(cell, nb_join, gate_contact, track21)

    converter.input_stage(cell, template, rows, (right_gates[3][0] + right_gates[3][1]) / 2)
    return cell


if __name__ == "__main__":
    draw.main(build)
