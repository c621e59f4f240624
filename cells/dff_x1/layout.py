import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw, flop


def build(template):
    cell = draw.CellDrawing("dff_x1", flop.SITES, template)
    cell.frame()
    reaches = [flop.clock_pair(cell), flop.bit_slice(cell)]
    flop.trunks(cell, reaches)
    return cell


if __name__ == "__main__":
    draw.main(build)
