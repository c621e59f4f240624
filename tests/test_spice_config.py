from pathlib import Path

import pytest

from scolt import spice

ROOT = Path(__file__).resolve().parent.parent

CORNER = """[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
"""


def configuration(tmp_path, top, *included):
    names = []
    for index, text in enumerate(included):
        (tmp_path / f"part{index}.toml").write_text(text)
        names.append(f"part{index}.toml")
    path = tmp_path / "top.toml"
    path.write_text(f"include = {names!r}\n" + top)
    return spice.Config(path, tmp_path)


def test_central_configuration_takes_the_vddh_bias_from_its_include():
    config = spice.Config(ROOT / "signoff" / "central.toml", ROOT)
    typical = next(corner for corner in config.corners if corner.process == "tt")
    assert config.supply("VDDH", typical) == 3.3


def test_bias_and_spice_of_several_files_add_up(tmp_path):
    config = configuration(tmp_path, '[spice]\noptions = "gmin=1e-15"\n', CORNER, '[library]\nbias = {VDDH = "vddh"}\n',
                           '[library]\nbias = {VDDH = "vddh"}\n')
    assert config.supply("VDDH", config.corner("typ")) == 3.3
    assert config.spice == {"options": "gmin=1e-15"}


@pytest.mark.parametrize("first, second, key", [('[library]\nbias = {VDDH = "vddh"}\n', '[library]\nbias = {VDDH = 3.0}\n',
                                                 "library.bias.VDDH"),
                                                ('[spice]\noptions = "a"\n', '[spice]\noptions = "b"\n', "spice.options")])
def test_a_key_that_two_files_give_differently_fails(tmp_path, first, second, key):
    with pytest.raises(spice.SpiceError, match=f"give {key} twice"):
        configuration(tmp_path, second, CORNER, first)
