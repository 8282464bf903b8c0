"""Known answers for layout/lump_caps.py: small couplings re-referenced to vss, each net keeping its
capacitance."""
import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "lump_caps", pathlib.Path(__file__).resolve().parents[1] / "layout" / "lump_caps.py")
lump_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lump_caps)

NETLIST = """* test
.subckt cell a b c vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2
C0 a b 0.2f
C1 a c 1.5f
C2 a vss 1.0f
C3 b vdd 0.3f
C4 vss c 0.25f
C5 b c 0.0004p
.ends cell
"""


def test_units():
    assert lump_caps.femtofarads("0.19715p") == pytest.approx(197.15)
    assert lump_caps.femtofarads("12.3f") == pytest.approx(12.3)
    assert lump_caps.femtofarads("1e-15") == pytest.approx(1.0)
    assert lump_caps.femtofarads("400a") == pytest.approx(0.4)
    with pytest.raises(ValueError):
        lump_caps.femtofarads("12.3x")


def test_small_couplings_go_to_vss_and_each_net_keeps_its_capacitance():
    out, kept, lumped, before, _ = lump_caps.lump(NETLIST.splitlines(keepends=True))
    text = "".join(out)
    assert kept == 2 and lumped == 2       # a-c (1.5 fF) and b-vdd stay; a-b and b-c (0.4 fF) go
    assert before == pytest.approx(3.65)
    assert "C1 a c 1.5f" in text and "C3 b vdd 0.3f" in text
    to_vss = {line.split()[1]: lump_caps.femtofarads(line.split()[3])
              for line in out if line.startswith("Clump")}
    assert to_vss == {"a": pytest.approx(1.2), "b": pytest.approx(0.6), "c": pytest.approx(0.65)}
    assert "X0 a b vss vss" in text and out[-1].startswith(".ends")


def test_garbled_netlists_raise():
    with pytest.raises(ValueError, match="no .ends"):
        lump_caps.lump(["C0 a b 0.2f\n"])
    with pytest.raises(ValueError, match="without a value"):
        lump_caps.lump(["C0 a b\n", ".ends\n"])
