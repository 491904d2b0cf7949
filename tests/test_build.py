# Build command tests

from surfbaseband import build
from surfbaseband.cells import CELLS


def test_unknown_cell_fails(tmp_path, capsys):
    code = build.main(["unknown_cell", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "unknown_cell" in error


def test_builds_every_cell(tmp_path, capsys):
    code = build.main(["--out", str(tmp_path)])
    output = capsys.readouterr().out
    assert code == 0
    # check both views per cell
    for name in CELLS:
        gds = tmp_path / "gds" / f"{name}.gds"
        spice = tmp_path / "spice" / f"{name}.spice"
        print(name, gds.stat().st_size if gds.exists() else None,
              spice.stat().st_size if spice.exists() else None)
        assert gds.is_file() and gds.stat().st_size > 0
        assert spice.is_file()
        assert f".subckt {name} " in spice.read_text()
        assert f"built {name}" in output
