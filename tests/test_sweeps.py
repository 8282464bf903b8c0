import pytest

from octant.datasheet import DatasheetError
from octant.sweeps import point_of, read_points, table

ROWS = [{"name": "trim", "figure": "ring.trim_err_pct", "max": 0.75, "unit": "%", "corners": ["tt", "ss", "ff"]},
        {"name": "release_pulse", "figure": "release.min_pulse_pct", "min": 40, "unit": "%"},
        {"name": "spacing_stretch", "figure": "ring.spacing_err_deg", "max": 2, "unit": "deg", "stretch": True},
        {"name": "power", "figure": "loop.power_mw", "max": 45, "unit": "mW", "corners": ["tt"]}]


def test_point_with_sample():
    assert point_of("tt temp=-40.0 vdd=1.71 sample 3") == ("tt", "temp=-40.0 vdd=1.71")


def test_point_without_sample_or_setting():
    assert point_of("ss") == ("ss", "")
    assert point_of("ff temp=125.0") == ("ff", "temp=125.0")


def test_garbled_point_fails():
    with pytest.raises(DatasheetError):
        point_of("tt at -40 C")


def test_points_and_misses(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "trim,tt temp=-40.0 sample 1,0.5,%,schematic\n"
                    "trim,tt temp=-40.0 sample 2,0.9,%,schematic\n"
                    "trim,tt temp=125.0 sample 1,0.3,%,schematic\n"
                    "release_pulse,tt temp=125.0,38.0,%,schematic\n"
                    "spacing_stretch,tt temp=125.0,2.5,deg,schematic\n")
    points = read_points(path)
    assert points[("tt", "temp=-40.0")]["trim"] == [0.5, 0.9]
    lines, misses = table(points, ROWS)
    assert misses == ["trim at tt temp=-40.0: 0.9 against <= 0.75 %",
                      "release_pulse at tt temp=125.0: 38 against >= 40 %"]
    assert any("spacing_stretch" in line and line.endswith("| stretch, not met |") for line in lines)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_points(tmp_path / "values.csv")


def test_unknown_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnowhere,tt,1,%,schematic\n")
    with pytest.raises(DatasheetError):
        table(read_points(path), ROWS)


def test_a_row_of_typical_only_is_not_judged_away_from_it(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "power,tt temp=125.0,54.0,mW,schematic\n"
                    "power,tt,46.0,mW,schematic\n")
    lines, misses = table(read_points(path), ROWS)
    assert misses == ["power at tt: 46 against <= 45 mW"]
    assert any(line.startswith("| tt temp=125.0 | power |") and line.endswith("| not judged here |") for line in lines)
