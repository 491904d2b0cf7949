# Shared test fixtures

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS


@pytest.fixture(scope="session")
def built_cells():
    """Every cell of the library, built once."""
    return {name: make() for name, make in CELLS.items()}


@pytest.fixture(scope="session")
def read_layout(built_cells, tmp_path_factory):
    """Write a cell to GDS and read it back."""
    folder = tmp_path_factory.mktemp("gds")
    layouts = {}

    def read(name):
        if name not in layouts:
            path = folder / f"{name}.gds"
            built_cells[name].to_gds(path)
            layout = kdb.Layout()
            layout.read(str(path))
            layouts[name] = layout
            print(f"wrote and read {path}")
        return layouts[name]

    return read
