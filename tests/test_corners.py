import pytest

from measure import Corner, CornerError, corners

CASES = "tests/cases/corners"


def test_locked_corners_in_their_order():
    found = corners()
    assert list(found) == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert found["ff_hot"] == Corner("ff_hot", "ff", 1.32, 85.0, "bcs", "bcs")
    assert found["ss_cold"].vdd == 1.08 and found["ss_cold"].temp == -40.0
    assert found["tt"].res is None


def test_included_corners_come_first():
    found = corners(f"{CASES}/extra.toml")
    assert list(found) == ["typical", "slow", "fast"]
    assert found["slow"] == Corner("slow", "ss", 1.08, -40.0, "wcs", "wcs")
    assert (found["fast"].res, found["fast"].cap) == ("bcs", "wcs")


def test_crossings_add_to_the_locked_corners():
    found = corners("crossings/isalow_crossings.toml")
    assert list(found)[:5] == list(corners())
    assert found["ss_hot"] == Corner("ss_hot", "ss", 1.08, 85.0, "wcs", "wcs")


@pytest.mark.parametrize("name", ["absent.toml", "broken.toml", "no_corners.toml", "text_vdd.toml", "no_temp.toml",
                                  "no_name.toml", "twice.toml"])
def test_a_missing_or_garbled_configuration_fails(name):
    with pytest.raises(CornerError):
        corners(f"{CASES}/{name}")


def test_a_missing_include_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('include = "tests/cases/corners/absent.toml"\n')
    with pytest.raises(CornerError, match="absent.toml"):
        corners(path)
