from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from hardcells.views import picture
from hardcells.views.picture import PictureError


def write_gds(path, boxes=((0, 0, 480, 7560),)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    metal = layout.layer(8, 0)
    for box in boxes:
        child.shapes(metal).insert(db.Box(*box))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def write_config(path, cells='["hc_one", "hc_two"]', layout='"gds/{cell}.gds"'):
    path.write_text(f"[library]\ncells = {cells}\nlayout = {layout}\n")
    return path


def drawn_pixels(png):
    pixels = lay.PixelBuffer.read_png(str(png))
    background = pixels.pixel(0, 0)
    return sum(pixels.pixel(x, y) != background for x in range(0, pixels.width(), 2) for y in range(0, pixels.height(), 2))


def test_picture_has_the_fixed_size_and_shows_the_cell(tmp_path):
    png = picture.render(write_gds(tmp_path / "cell.gds"), tmp_path / "doc" / "cell.png")
    pixels = lay.PixelBuffer.read_png(str(png))
    assert (pixels.width(), pixels.height()) == picture.SIZE
    assert drawn_pixels(png) > 100


def test_picture_without_layer_properties_still_draws(tmp_path, capsys):
    png = picture.render(write_gds(tmp_path / "cell.gds"), tmp_path / "cell.png", tmp_path / "none.lyp")
    assert drawn_pixels(png) > 100
    assert "default layer colours" in capsys.readouterr().err


def test_cells_come_from_the_library_list(tmp_path):
    config = write_config(tmp_path / "lib.toml")
    assert picture.library_cells(config) == [("hc_one", Path("gds/hc_one.gds")), ("hc_two", Path("gds/hc_two.gds"))]


def test_every_listed_cell_is_drawn(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "gds").mkdir()
    for cell in ("hc_one", "hc_two"):
        write_gds(tmp_path / "gds" / f"{cell}.gds")
    config = write_config(tmp_path / "lib.toml")
    assert picture.main(["--config", str(config), "--to", "pictures"]) == 0
    assert sorted(path.name for path in (tmp_path / "pictures").iterdir()) == ["hc_one.png", "hc_two.png"]


# WHAT MUST NOT PASS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="does not exist"):
        picture.render(tmp_path / "cell.gds", tmp_path / "cell.png")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(PictureError):
        picture.render(path, tmp_path / "cell.png")


def test_empty_cell_fails(tmp_path):
    with pytest.raises(PictureError, match="no shapes"):
        picture.render(write_gds(tmp_path / "cell.gds", boxes=()), tmp_path / "cell.png")


def test_one_missing_gds_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "gds").mkdir()
    write_gds(tmp_path / "gds" / "hc_one.gds")
    assert picture.main(["--config", str(write_config(tmp_path / "lib.toml")), "--to", "pictures"]) == 1
    assert "hc_two.gds does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("cells, layout", [('"hc_one"', '"gds/{cell}.gds"'), ("[]", '"gds/{cell}.gds"'),
                                           ('["hc_one"]', '"gds/cell.gds"'), ('["hc_one"', '"gds/{cell}.gds"')])
def test_garbled_library_list_fails(tmp_path, cells, layout):
    with pytest.raises(PictureError):
        picture.library_cells(write_config(tmp_path / "lib.toml", cells, layout))


def test_missing_config_fails(tmp_path):
    with pytest.raises(PictureError, match="does not exist"):
        picture.library_cells(tmp_path / "lib.toml")


def test_unknown_cell_fails(tmp_path, capsys):
    assert picture.main(["--config", str(write_config(tmp_path / "lib.toml")), "hc_three"]) == 1
    assert "hc_three" in capsys.readouterr().err
