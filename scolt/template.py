import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template.toml"

SPANS = {
    "lv": ["nmos_active", "nwell", "pmos_active", "psd", "vdd_tie_active", "substrate_tie_active", "substrate_tie_psd"],
    "hv": ["nwell", "vddh_tie_active", "thick_oxide", "pmos_active", "psd", "nmos_active", "substrate_tie_active",
           "substrate_tie_psd"],
}


class TemplateError(ValueError):
    pass


class Template:
    def __init__(self, data):
        self.data = data
        try:
            site = data["site"]
            self.site_name = site["name"]
            self.site_width = float(site["width"])
            self.height = float(site["height"])
            self.pitch = float(site["track_pitch"])
            self.tracks = int(site["tracks"])
            self.rails = {name: dict(rail) for name, rail in data["rails"].items()}
            self.pins = data["pins"]
            self.metal2_pitch = float(self.pins["metal2_pitch"])
            self.via1_cut = float(self.pins["via1_cut"])
            narrow, wide = (float(value) for value in self.pins["via1_enclosure"])
            self.via1_enclosure = (narrow, wide)
            self.rules = {name: float(value) for name, value in data["rules"].items()}
            self.tap = data["tap"]
            self.fill = data["fill"]["cells"]
            if not (isinstance(self.fill, list) and self.fill and all(isinstance(name, str) and name for name in self.fill)
                    and len(set(self.fill)) == len(self.fill)):
                raise TemplateError(f"fill.cells must name each fill cell once, not {self.fill!r}")
            self.grid = dict(data["grid"])
            self.spans = {}
            for half, names in SPANS.items():
                for name in names:
                    low, high = (float(value) for value in data[half][name])
                    if not low < high:
                        raise TemplateError(f"{half}.{name} is empty: {low} to {high}")
                    self.spans[f"{half}.{name}"] = (low, high)
        except KeyError as missing:
            raise TemplateError(f"template has no {missing}") from None
        except (TypeError, ValueError) as error:
            if isinstance(error, TemplateError):
                raise
            raise TemplateError(f"template value unreadable: {error}") from None
        if abs(self.pitch * self.tracks - self.height) > 1e-6:
            raise TemplateError(f"{self.tracks} tracks of {self.pitch} um do not make {self.height} um")
        if not 0 <= narrow <= wide or self.via1_cut <= 0:
            raise TemplateError(f"Via1 cut {self.via1_cut} um with enclosure {self.via1_enclosure} is not a pad")
        # flipped cells keep their Metal2 tracks only if a site is a whole number of Metal2 pitches
        pitches = self.site_width / self.metal2_pitch if self.metal2_pitch > 0 else 0
        if abs(pitches - round(pitches)) > 1e-6 or round(pitches) < 1:
            raise TemplateError(f"site width {self.site_width} um is not a whole number of Metal2 pitches {self.metal2_pitch} um")

    def span(self, key):
        return self.spans[key]

    def track_y(self, track):
        return round(track * self.pitch, 4)

    def rail(self, name):
        rail = self.rails[name]
        centre = self.track_y(rail["track"])
        return centre - rail["half_width"], centre + rail["half_width"]

    def rail_net(self, name):
        return self.rails[name].get("net", name)

    def via1_pads(self):
        """(half width, half height) of the Via1 landing's Metal1 pad, upright and lying."""
        narrow, wide = (self.via1_cut / 2 + enclosure for enclosure in self.via1_enclosure)
        return (round(narrow, 4), round(wide, 4)), (round(wide, 4), round(narrow, 4))

    def pin_tracks(self):
        tracks = set()
        for key in ("lv_tracks", "gap_tracks", "hv_tracks"):
            low, high = self.pins[key]
            tracks.update(range(low, high + 1))
        return sorted(tracks - set(self.pins["unusable_tracks"]))


def load(path=TEMPLATE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path} is not TOML: {error}") from None
    return Template(data)


def _enclosure(outer, inner):
    """How far outer reaches past inner on its nearer side (negative where inner sticks out)."""
    return min(inner[0] - outer[0], outer[1] - inner[1])


def _space(first, second):
    return max(second[0] - first[1], first[0] - second[1])


def _mirror(span, about):
    return 2 * about - span[1], 2 * about - span[0]


def rule_values(t):
    """[(rule, what, value, limit)]: the template's vertical distances against the kit's rules."""
    s, r = t.span, t.rules
    top = t.height
    rows = [
        ("TGO.c", "ThickGateOx beyond the hv PMOS gate across its width", _enclosure(s("hv.thick_oxide"), s("hv.pmos_active")), r["tgo_gate_enclosure"]),
        ("TGO.c", "ThickGateOx beyond the hv NMOS gate across its width", _enclosure(s("hv.thick_oxide"), s("hv.nmos_active")), r["tgo_gate_enclosure"]),
        ("TGO.a", "ThickGateOx beyond the upper substrate tie", _enclosure(s("hv.thick_oxide"), s("hv.substrate_tie_active")), r["tgo_active_enclosure"]),
        ("TGO.b", "ThickGateOx to the VDDH tie", _space(s("hv.thick_oxide"), s("hv.vddh_tie_active")), r["tgo_active_space"]),
        ("NW.b1", "PWell between the two NWells", _space(s("lv.nwell"), s("hv.nwell")), r["nwell_space_different_net"]),
        ("NW.c", "lv NWell around the lv PMOS", _enclosure(s("lv.nwell"), s("lv.pmos_active")), r["nwell_pactive_enclosure"]),
        ("NW.c1", "hv NWell around the hv PMOS", _enclosure(s("hv.nwell"), s("hv.pmos_active")), r["nwell_pactive_enclosure_thick"]),
        ("NW.d", "lv NWell to the lv NMOS", _space(s("lv.nwell"), s("lv.nmos_active")), r["nwell_nactive_space"]),
        ("NW.d1", "hv NWell to the hv NMOS", _space(s("hv.nwell"), s("hv.nmos_active")), r["nwell_nactive_space_thick"]),
        ("NW.e", "lv NWell around the VDD tie", _enclosure(s("lv.nwell"), s("lv.vdd_tie_active")), r["nwell_tie_enclosure"]),
        ("NW.e", "hv NWell around the VDDH tie", _enclosure(s("hv.nwell"), s("hv.vddh_tie_active")), r["nwell_tie_enclosure"]),
        ("pSD.i", "pSD around the lv PMOS gate", _enclosure(s("lv.psd"), s("lv.pmos_active")), r["psd_gate_enclosure"]),
        ("pSD.i1", "pSD around the hv PMOS gate", _enclosure(s("hv.psd"), s("hv.pmos_active")), r["psd_gate_enclosure_thick"]),
        ("pSD.d1", "lv pSD to the VDD tie", _space(s("lv.psd"), s("lv.vdd_tie_active")), r["psd_nactive_space_in_nwell"]),
        ("pSD.d1", "hv pSD to the VDDH tie", _space(s("hv.psd"), s("hv.vddh_tie_active")), r["psd_nactive_space_in_nwell"]),
        ("pSD.j", "lower tie pSD to the lv NMOS gate", _space(s("lv.substrate_tie_psd"), s("lv.nmos_active")), r["psd_nfet_gate_space"]),
        ("pSD.j", "lower tie pSD to the flipped row's lv NMOS gate", _space(s("lv.substrate_tie_psd"), _mirror(s("lv.nmos_active"), 0)), r["psd_nfet_gate_space"]),
        ("pSD.j", "lv PMOS pSD to the lv NMOS gate", _space(s("lv.psd"), s("lv.nmos_active")), r["psd_nfet_gate_space"]),
        ("pSD.j1", "upper tie pSD to the hv NMOS gate", _space(s("hv.substrate_tie_psd"), s("hv.nmos_active")), r["psd_nfet_gate_space_thick"]),
        ("pSD.j1", "upper tie pSD to the flipped row's hv NMOS gate", _space(s("hv.substrate_tie_psd"), _mirror(s("hv.nmos_active"), top)), r["psd_nfet_gate_space_thick"]),
        ("pSD.j1", "hv PMOS pSD to the hv NMOS gate", _space(s("hv.psd"), s("hv.nmos_active")), r["psd_nfet_gate_space_thick"]),
        ("Act.b", "lower substrate tie to the lv NMOS", _space(s("lv.substrate_tie_active"), s("lv.nmos_active")), r["active_space"]),
        ("Act.b", "upper substrate tie to the hv NMOS", _space(s("hv.substrate_tie_active"), s("hv.nmos_active")), r["active_space"]),
    ]
    rails = [t.rail(name) for name in t.rails]
    landing_half = max(half_height for _, half_height in t.via1_pads())
    for track in t.pin_tracks():
        y = t.track_y(track)
        nearest = min(abs(y - low) if y < low else abs(y - high) if y > high else 0.0 for low, high in rails)
        rows.append(("M1.b", f"Via1 landing on pin track {track} to the nearest rail", nearest - landing_half, r["metal1_space"]))
    return [(rule, what, round(value, 4), limit) for rule, what, value, limit in rows]


def violations(t):
    return [(rule, what, value, limit) for rule, what, value, limit in rule_values(t) if value < limit]
