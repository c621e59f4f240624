import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw


def build(template):
    tap = template.tap
    cell = draw.CellDrawing(tap["cell"], round(tap["width"] / template.site_width), template)
    cell.frame()
    for half in ("lv", "hv"):
        cell.substrate_tie(template.span(f"{half}.substrate_tie_active"), template.span(f"{half}.substrate_tie_psd"), *tap["substrate_tie_x"])
    cell.well_tie(template.span("lv.vdd_tie_active"), *tap["well_tie_x"])
    cell.well_tie(template.span("hv.vddh_tie_active"), *tap["well_tie_x"])
    low, high = template.span("hv.thick_oxide")
    overhang = tap["thick_oxide_overhang"]
    cell.rect("ThickGateOx", -overhang, low, cell.width + overhang, high)
    return cell


if __name__ == "__main__":
    draw.main(build)
