from pathlib import Path

import numpy as np
import pytest

from measure.waves import FigureError, WaveError, figures, read_figures, read_values, read_wrdata

CASES = Path(__file__).parent / "cases" / "waves"


def test_reads_columns_by_name():
    data = read_wrdata(CASES / "good.txt")
    assert list(data) == ["v-sweep", "v(q)", "v(qb)"]
    np.testing.assert_allclose(data["v-sweep"], [0.0, 1e-3, 2e-3])
    np.testing.assert_allclose(data["v(q)"], [0.9, 0.8999, 0.8998])
    np.testing.assert_allclose(data["v(qb)"], [1e-3, 2e-3, 3e-3])


def test_selects_requested_columns():
    data = read_wrdata(CASES / "good.txt", ["v(qb)", "v-sweep"])
    assert list(data) == ["v(qb)", "v-sweep"]
    assert data["v(qb)"][2] == pytest.approx(3e-3)


def test_missing_column_raises():
    with pytest.raises(WaveError, match="missing column v\\(wbl\\)"):
        read_wrdata(CASES / "good.txt", ["v-sweep", "v(wbl)"])


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "header_only.txt", "ragged.txt",
                                  "not_numeric.txt", "nan.txt", "no_header.txt"])
def test_bad_table_raises(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


RESULTS = Path(__file__).parent / "cases" / "results"


def test_figures_by_name_in_the_order_asked():
    found = read_figures(RESULTS / "post.log", ["order_margin_ns", "access_ns", "bit_errors"])
    assert list(found) == ["order_margin_ns", "access_ns", "bit_errors"]
    assert found == {"order_margin_ns": -0.125, "access_ns": 2.345, "bit_errors": 0.0}


def test_a_missing_figure_is_named():
    with pytest.raises(FigureError, match="no precharge_clearance_ns") as error:
        read_figures(RESULTS / "post.log", ["access_ns", "precharge_clearance_ns"])
    assert error.value.missing == ["precharge_clearance_ns"]


def test_garbled_figures_count_as_missing():
    names = ["access_ns", "order_margin_ns", "precharge_clearance_ns", "bit_errors"]
    with pytest.raises(FigureError) as error:
        read_figures(RESULTS / "garbled.log", names)
    assert error.value.missing == names[:3]


def test_a_figure_printed_twice_with_two_values_fails():
    with pytest.raises(FigureError, match="no access_ns"):
        read_figures(RESULTS / "twice.log", ["access_ns"])


def test_figures_of_a_command_output():
    assert figures("model_access_ns = 2.2001\nmodel_supply_v = 1.080\n", ["model_supply_v"]) == {"model_supply_v": 1.08}
    with pytest.raises(FigureError, match="output: no model_access_ns"):
        figures("model_access_ns = 2.2x\n", ["model_access_ns"])


def test_figures_of_a_missing_log_fail():
    with pytest.raises(FigureError, match="no such file") as error:
        read_figures(RESULTS / "absent.log", ["access_ns", "bit_errors"])
    assert error.value.missing == ["access_ns", "bit_errors"]


def test_values_of_one_row_by_where():
    assert read_values(RESULTS / "values.csv", "access_1v08") == {
        "tt period_ns=20 vdd=1.08": 2.5, "ss_cold period_ns=20 vdd=1.08": 4.25}
    assert read_values(RESULTS / "values.csv", "hold_snm_mean") == {"tt vdd=0.9, mean of 30 samples": 374.09}


@pytest.mark.parametrize("name, row", [("values.csv", "write_margin_mean"), ("absent.csv", "access_1v08"),
                                       ("values_garbled.csv", "access_1v08"), ("values_repeated.csv", "access_1v08"),
                                       ("values_headless.csv", "access_1v08")])
def test_a_missing_or_garbled_value_fails(name, row):
    with pytest.raises(FigureError):
        read_values(RESULTS / name, row)
