import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from glaprim import magic  # noqa: E402


@pytest.fixture
def built(tmp_path):
    """Write a cell's GDS and netlist into the test's own folder."""
    def build(cell):
        gds = magic.write_gds(cell, tmp_path / "gds" / f"{cell.name}.gds", tmp_path / "magic" / cell.name)
        return gds, cell.spice()
    return build


@pytest.fixture(scope="session")
def lvds_tx_build(tmp_path_factory):
    """The block's own build into a folder of the tests', laid out as under the project root."""
    import json
    from blocks.lvds_tx import build
    folder = tmp_path_factory.mktemp("lvds_tx")
    build.main(["--root", str(folder / "build")])
    return json.loads((folder / "build/sizing/lvds_tx.json").read_text()), folder
