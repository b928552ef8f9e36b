from pathlib import Path

import gdstk
import pytest

from elmsize import kit, sizes
from elmsize.layout import array

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def committed_array(tmp_path_factory):
    """the array of the committed sizes, drawn once into a temporary folder: (folder, plan, library, top cell)"""
    folder = tmp_path_factory.mktemp("array")
    array_plan = array.write(sizes.load(ROOT / "sizes" / "cim4t2t.toml"), kit.load("ihp-sg13g2"), "cim4t2t",
                             folder / "gds", folder / "cells")
    library = gdstk.read_gds(str(folder / "gds" / "cim4t2t_array8x8.gds"))
    top = next(cell for cell in library.cells if cell.name == "cim4t2t_array8x8")
    return folder, array_plan, library, top
