import re
import shutil
import subprocess

import pytest

from octant import logic, pump, rules
from octant.plant import load_parameters
from tests.conftest import ROOT

BENCHES = ROOT / "benches"


# TABLE

def test_known_answers():
    assert [rules.icp_trim(band) for band in range(16)] == [1] * 4 + [0] * 7 + [2] + [0] * 4
    assert rules.icp_trim(3) == 1 and rules.icp_trim(4) == 0 and rules.icp_trim(7) == 0 and rules.icp_trim(11) == 2
    assert rules.icp_trim(12) == 0 and rules.icp_trim(15.0) == 0


def test_table_steps_on_the_slow_bands_and_band_11_only():
    trims = [rules.icp_trim(band) for band in range(16)]
    assert set(trims) == {0, 1, 2}
    assert [band for band, trim in enumerate(trims) if trim] == [0, 1, 2, 3, 11]


@pytest.mark.parametrize("band", [-1, 16, 7.5, True, "7", None, float("nan")])
def test_garbled_band_raises(band):
    with pytest.raises(ValueError):
        rules.icp_trim(band)


def test_pump_decks_get_the_trim_of_the_band():
    assert pump.trim_param(7) == ".param icp_trim=%d\n" % rules.icp_trim(7)
    with pytest.raises(ValueError):
        pump.trim_param(16)


# THE DECKS' DECODING, THROUGH NGSPICE

def trim_lines(deck):
    lines = [line for line in (BENCHES / deck).read_text().splitlines()
             if re.match(r"(\.param loop_trim|vtrim[01] )", line)]
    assert len(lines) in (2, 3), f"{deck}: trim lines {lines}"
    return lines


def decoded(tmp_path, params, lines):
    """(icp_trim1, icp_trim0) as logic levels from the deck's own lines, in an operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ["trim decode", ".param vdd_run=1.8 " + params] + lines
    deck += ["r1 icp_trim1 0 1k", "r0 icp_trim0 0 1k", ".control", "op",
             "print v(icp_trim1) v(icp_trim0)", ".endc", ".end"]
    path = tmp_path / "trim.sp"
    path.write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    values = dict(re.findall(r"v\((icp_trim[01])\) = (\S+)", output))
    assert set(values) == {"icp_trim1", "icp_trim0"}, output
    levels = [float(values[name]) / 1.8 for name in ("icp_trim1", "icp_trim0")]
    assert all(abs(level - round(level)) < 1e-9 for level in levels)
    return 2 * round(levels[0]) + round(levels[1])


def test_loop_deck_decodes_the_rules_table(tmp_path):
    lines = trim_lines("loop.sp")
    for band in range(16):
        assert decoded(tmp_path, "band_code=%d" % band, lines) == rules.icp_trim(band), f"band {band}"


@pytest.mark.parametrize("deck", ["pump.sp", "pfd.sp", "offset.sp"])
def test_pump_decks_decode_the_trim(tmp_path, deck):
    lines = trim_lines(deck)
    for trim in range(4):
        assert decoded(tmp_path, "icp_trim=%d" % trim, lines) == trim


# THE LOGIC'S TABLE

def test_logic_outputs_the_rules_table(tmp_path):
    """The cocotb case that reads icp_trim for every band against rules.icp_trim, on the RTL."""
    parameters = load_parameters(logic.TYPICAL)
    tests, failures, _ = logic.run(parameters, tmp_path, ["test_pump_trim_follows_band"])
    assert (tests, failures) == (1, 0)
