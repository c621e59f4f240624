import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import converter, draw
from scolt.converter import HALF_CONT, HV_GATE, contacts, fingers, strap, to_vddh, to_vss, wire

SITES = 18
NMOS_START = 0.11
PMOS_START = 1.99
PULL_UP_LENGTH = 1.00
# MP2's gate takes nb on track 21, right of MN2's drains; MP3's takes na on track 20, left of MP3's drain
MP2_CONTACT_X = 3.15
MP3_CONTACT_X = 4.00


def build(template):
    cell = draw.CellDrawing("lsdcvs_x1", SITES, template)
    cell.frame()
    rows = converter.Rows(template)
    track20, track21 = rows.track(20), rows.track(21)

    # MN2 (a_b) and MN3 (A), four fingers each, sharing the middle source
    columns, gates = cell.strip(NMOS_START, [HV_GATE] * 8)
    cell.rect("Activ", NMOS_START, rows.nmos[0], cell.strip_end(columns), rows.nmos[1])
    fingers(cell, rows, gates[:4])
    fingers(cell, rows, gates[4:])
    for x in columns[0::2]:
        to_vss(cell, rows, x, rows.nmos)
    na_drains, nb_drains = columns[1:5:2], columns[5::2]
    for x in na_drains:
        low, _ = contacts(cell, x, rows.nmos)
        wire(cell, x, track20 - HALF_CONT, low)
    for x in nb_drains:
        low, _ = contacts(cell, x, rows.nmos)
        wire(cell, x, track21 - HALF_CONT, low)

    # MP2 and MP3 on one narrow diffusion: na, VDDH, nb
    (na, vddh, nb), (mp2, mp3) = cell.strip(PMOS_START, [PULL_UP_LENGTH] * 2)
    cell.rect("Activ", PMOS_START, rows.narrow_pmos[0], cell.strip_end([nb]), rows.narrow_pmos[1])
    cell.rect("GatPoly", mp2[0], rows.narrow_pmos[0] - draw.GATE_ENDCAP, mp2[1], track21 + 0.15)
    cell.rect("GatPoly", mp3[0], rows.narrow_pmos[0] - draw.GATE_ENDCAP, mp3[1], track20 + 0.15)
    to_vddh(cell, rows, vddh, rows.narrow_pmos)
    _, top = contacts(cell, na, rows.narrow_pmos)
    wire(cell, na, top, track20 + HALF_CONT)
    _, top = contacts(cell, nb, rows.narrow_pmos)
    wire(cell, nb, top, track21 + HALF_CONT)

    # the cross-coupling
    cell.poly_contact(MP3_CONTACT_X, track20)
    strap(cell, na_drains[0], MP3_CONTACT_X, track20)
    cell.poly_contact(MP2_CONTACT_X, track21)

    output_x = draw.snap(cell.strip_end(columns) + template.rules["active_space"])
    gate_contact = converter.output_stage(cell, template, rows, output_x)
    strap(cell, MP2_CONTACT_X, gate_contact, track21)

    converter.input_stage(cell, template, rows, (gates[7][0] + gates[7][1]) / 2)
    return cell


if __name__ == "__main__":
    draw.main(build)
