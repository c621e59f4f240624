from pathlib import Path

import pytest

from scolt import spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def config():
    return spice.Config(ROOT / "signoff" / "central.toml", ROOT)


@pytest.fixture(scope="module")
def typical(config):
    return next(corner for corner in config.corners if corner.process == "tt")
