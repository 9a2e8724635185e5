import shutil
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


ROOT = Path(__file__).resolve().parent.parent


def stale_build(root=ROOT):
    """Why the build that make left in build/ cannot serve the tests, or None."""
    stamp = root / "build/.built"
    if not stamp.is_file():
        return f"{stamp} is missing; run make first"
    sources = [p for folder in ("glaprim", "blocks") for p in (root / folder).rglob("*")
               if p.is_file() and "__pycache__" not in p.parts]
    newer = [p for p in sources if p.stat().st_mtime > stamp.stat().st_mtime]
    if newer:
        return f"{newer[0].relative_to(root)} is newer than the build; run make first"
    return None


@pytest.fixture(scope="session")
def lvds_tx_build(tmp_path_factory):
    """A copy of the block's build from make, laid out as under the project root.

    make test runs make first, so the tests read the cells that sign-off reads
    and do not build them a second time."""
    import json
    reason = stale_build()
    if reason:
        pytest.fail(reason)
    folder = tmp_path_factory.mktemp("lvds_tx")
    for part in ("gds", "spice", "sizing"):
        shutil.copytree(ROOT / "build" / part, folder / "build" / part)
    return json.loads((folder / "build/sizing/lvds_tx.json").read_text()), folder
