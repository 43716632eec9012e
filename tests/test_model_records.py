import sys
from pathlib import Path

import pytest

from measure import model_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_records  # noqa: E402


def runs(tmp_path, skip=None, garble=None):
    """One model bench run a corner, each with its fitted include, seq_k set to the corner's index."""
    folders = []
    for index, corner in enumerate(model_records.CORNERS):
        if corner == skip:
            continue
        run = tmp_path / f"model_{corner}" / "spec/model" / corner
        run.mkdir(parents=True)
        values = {name: 1.0 for name in model_fit.PARAMETERS}
        values["seq_k"] = float(index)
        model_fit.write(run / "isalow_params.svh", values, [f"fitted at {corner}"])
        if corner == garble:
            path = run / "isalow_params.svh"
            path.write_text(path.read_text().replace("seq_a = 1;", "seq_a = 1.0.0;"))
        folders.append(tmp_path / f"model_{corner}")
    return folders


def test_each_corner_include_is_copied_with_its_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "PARAMS", tmp_path / "params")
    model_records.copy_params(runs(tmp_path))
    for index, corner in enumerate(model_records.CORNERS):
        path = tmp_path / "params" / f"{corner}.svh"
        lines = path.read_text().splitlines()
        assert lines[0] == f"// {model_records.GENERATED}"
        assert lines[1] == f"// fitted at {corner}"
        assert model_fit.read(path)["seq_k"] == index


@pytest.mark.parametrize("options", [dict(skip="fs_hot"), dict(garble="ss_cold")])
def test_a_missing_or_garbled_include_writes_nothing(tmp_path, monkeypatch, options):
    monkeypatch.setattr(model_records, "PARAMS", tmp_path / "params")
    with pytest.raises((SystemExit, model_fit.FitError)):
        model_records.copy_params(runs(tmp_path, **options))
    assert not (tmp_path / "params").exists()


def test_a_corner_found_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "PARAMS", tmp_path / "params")
    folders = runs(tmp_path)
    with pytest.raises(SystemExit):
        model_records.copy_params(folders + folders[:1])
