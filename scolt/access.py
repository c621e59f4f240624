import klayout.db as db


def nm(value):
    return int(round(value * 1000))


def pad_box(x, y, half):
    half_width, half_height = (nm(value) for value in half)
    return db.Box(x - half_width, y - half_height, x + half_width, y + half_height)


def landings(metal1, pin, width, template, metal2=None):
    """[(x, y, pad)] in nm: the Via1 landings that a router can use on one pin.

    metal1 is the cell's whole Metal1 and pin the pin's Metal1 shapes, both in nm. A landing is a cut centred on a
    Metal2 track and a usable pin track, inside the pin, whose Metal1 pad in one of its two orientations stays
    metal1_space from every other Metal1 shape and half of it from the cell's sides. The same pad on Metal2 must
    keep metal2_space from the cell's own Metal2 (metal2, in nm), which the LEF declares as obstruction."""
    space = nm(template.rules["metal1_space"])
    metal1 = metal1.merged()
    own = metal1.interacting(pin)
    others = metal1.not_interacting(pin)
    pitch = nm(template.metal2_pitch)
    metal2 = (metal2 if metal2 is not None else db.Region()).merged()
    space2 = nm(template.rules["metal2_space"])
    found = []
    for x in range(pitch, width, pitch):
        for track in template.pin_tracks():
            y = nm(template.track_y(track))
            if not any(polygon.inside(db.Point(x, y)) for polygon in pin.each()):
                continue
            for half in template.via1_pads():
                pad = pad_box(x, y, half)
                if fits(pad, own, others, width, space) and clear(pad, metal2, space2):
                    found.append((x, y, pad))
                    break
    return found


def fits(pad, own, others, width, space):
    if pad.left < space // 2 or pad.right > width - space // 2:
        return False
    region = db.Region(pad)
    if not region.interacting(others).is_empty() or not others.separation_check(region, space).is_empty():
        return False
    # a pad that leaves a notch in its own pin's metal breaks M1.b as well
    notches = (own + region).merged().notch_check(space)
    return notches.polygons().interacting(db.Region(pad.enlarged(db.Vector(space, space)))).is_empty()


def clear(pad, metal2, space):
    region = db.Region(pad)
    return region.interacting(metal2).is_empty() and metal2.separation_check(region, space).is_empty()
