import pytest

from octant.datasheet import DatasheetError, bench_figures, read_values, row_table, worst

TABLE = """row,where,value,unit,netlist
trim,tt sample 1,0.40,%,schematic
trim,tt sample 2,0.62,%,schematic
trim,ss sample 1,0.71,%,schematic
trim,ss sample 2,0.15,%,schematic
bandwidth,tt,2.43,MHz,schematic
"""


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_grouped_by_row_and_corner(tmp_path):
    values = read_values(write(tmp_path, TABLE))
    assert values[("trim", "tt")] == [0.40, 0.62]
    assert values[("trim", "ss")] == [0.71, 0.15]
    assert values[("bandwidth", "tt")] == [2.43]


def test_worst_sample_against_an_upper_limit_in_either_order():
    assert worst([0.40, 0.62], None, 0.75) == (0.62,)
    assert worst([0.62, 0.40], None, 0.75) == (0.62,)


def test_worst_sample_against_a_lower_limit_in_either_order():
    assert worst([47.3, 43.6], 40, None) == (43.6,)
    assert worst([43.6, 47.3], 40, None) == (43.6,)


def test_both_extremes_where_both_bounds_stand():
    assert worst([2.2, 2.5, 1.9], 1.4, 2.6) == (1.9, 2.5)


def test_table_shows_the_worst_and_the_sample_count(tmp_path):
    values = read_values(write(tmp_path, TABLE))
    rows = [{"name": "trim", "figure": "ring.trim_err_pct", "max": 0.75, "unit": "%", "about": "trim"}]
    table = row_table(rows, values)
    assert "| 0.62 (2 samples) | 0.71 (2 samples) |  |" in table


def test_a_row_with_no_figure_says_not_run(tmp_path):
    values = read_values(write(tmp_path, TABLE))
    rows = [{"name": "spur", "figure": "spur.ref_spur_dbc", "max": -40, "unit": "dBc"}]
    assert "not run" in row_table(rows, values)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path, "row,where,value,unit,netlist\ntrim,tt,n/a,%,schematic\n"))


def test_table_without_its_columns_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path, "a,b\n1,2\n"))


def test_bench_figures_read_from_the_log(tmp_path):
    folder = tmp_path / "spec" / "release" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("kick 0: narrowest pulse 48.5 %\ndrift_per_c_pct = -0.0131\n"
                                        "outage_tolerance_c = 140.9689\n")
    figures = bench_figures(tmp_path, "release", "tt")
    assert figures == {"drift_per_c_pct": -0.0131, "outage_tolerance_c": 140.9689}


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(DatasheetError):
        bench_figures(tmp_path, "release", "ss")
