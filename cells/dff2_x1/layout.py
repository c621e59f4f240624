import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scolt import draw, flop

SITES = 33
# Slice 0 is dff_x1's slice mirrored with its output at the left side, and the clock pair and slice 1 are dff_x1's
# moved 15 sites right, so that both trunks run out both ways from the pair. Both origins are whole sites, which
# keeps every pin on its Metal2 track.
LEFT_ORIGIN = 8.64
RIGHT_ORIGIN = 7.20


def build(template):
    cell = draw.CellDrawing("dff2_x1", SITES, template)
    cell.frame()
    reaches = [flop.bit_slice(cell, LEFT_ORIGIN, mirror=True, suffix="0"), flop.clock_pair(cell, RIGHT_ORIGIN),
               flop.bit_slice(cell, RIGHT_ORIGIN, suffix="1")]
    flop.trunks(cell, reaches)
    return cell


if __name__ == "__main__":
    draw.main(build)
