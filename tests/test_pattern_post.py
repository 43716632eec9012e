import numpy as np
import pytest

from measure import pattern_post, sequence
from measure.waves import WaveError


def write_table(path, names):
    rows = np.zeros((4, len(names)))
    rows[:, 0] = np.arange(4) * 1e-9
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def test_wordlines_are_the_row_driver_nets():
    assert "v(xdut.rwl15)" in pattern_post.WORDLINES and "v(xdut.wwl0)" in pattern_post.WORDLINES
    assert len(set(pattern_post.WORDLINES)) == 32
    assert not any("xarray" in name for name in pattern_post.MACRO)


@pytest.mark.parametrize("missing", ["v(xdut.wwl7)", "v(xdut.rwl0)", "v(q3)"])
def test_a_missing_probe_fails(tmp_path, missing):
    write_table(tmp_path / "pattern.txt", [name for name in pattern_post.MACRO if name != missing])
    with pytest.raises(WaveError, match=r"missing column"):
        pattern_post.main(tmp_path, sequence.pattern(), "pattern")
