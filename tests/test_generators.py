import pytest

from hardcells.build import CELLS, generator


@pytest.mark.parametrize("name", CELLS)
def test_two_builds_give_the_same_gds(name, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    generator(name).build().write(first)
    generator(name).build().write(second)
    assert first.read_bytes() == second.read_bytes()
