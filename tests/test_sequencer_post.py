import pytest

from measure import sequencer_post
from measure.timing import MeasureError
from measure.waves import WaveError

VDD = 1.08


def write_cells(path, words, columns=None):
    """A two-row table of every cell's Q and QB, in the stimulus's order, ending on the given words."""
    names, last = ["time"], [1e-7]
    for row, word in enumerate(words):
        for column in range(16):
            bit = word >> column & 1
            names += [f"v(xdut.xarray.xc{row}_{column}.q)", f"v(xdut.xarray.xc{row}_{column}.qb)"]
            last += [VDD * bit, VDD * (1 - bit)]
    names, last = names[:columns], last[:columns]
    first = [0.0] + [VDD / 2] * (len(names) - 1)
    rows = [" ".join(names), " ".join(f"{value:.6e}" for value in first), " ".join(f"{value:.6e}" for value in last)]
    path.write_text("\n".join(rows) + "\n")


def test_final_storage_reads_the_last_point(tmp_path):
    words = [(0x1111 * word) & 0xFFFF for word in range(16)]
    write_cells(tmp_path / "cells.txt", words)
    assert sequencer_post.final_storage(tmp_path / "cells.txt", VDD) == words


def test_final_storage_needs_every_cell(tmp_path):
    write_cells(tmp_path / "cells.txt", [0] * 16, columns=512)
    with pytest.raises(MeasureError):
        sequencer_post.final_storage(tmp_path / "cells.txt", VDD)
    with pytest.raises(WaveError):
        sequencer_post.final_storage(tmp_path / "missing.txt", VDD)


def test_benches_without_their_tables_fail(tmp_path):
    with pytest.raises(WaveError):
        sequencer_post.hold(tmp_path)
    with pytest.raises(WaveError):
        sequencer_post.reset_pulse(tmp_path)
    (tmp_path / "hold.txt").write_text("time v(clk)\n0 0\n1e-9 1\n")
    with pytest.raises(WaveError):
        sequencer_post.hold(tmp_path)
