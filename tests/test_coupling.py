import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

SCRIPT = ROOT / "layout" / "coupling.py"

NETLIST = """* extracted
.subckt dac_array OUTP OUTN VCAS VBN VSS
X0 xb5_0_e VCAS s5 VSS sg13_hv_nmos w=3u l=0.45u
C0 OUTP xb5_0_e 2.0f
C1 xb5_0_e OUTN 2.0f
C2 OUTP xb4_3_e 1.0f
C3 OUTN xb4_3_e 1.0f
C4 OUTP VCAS 0.5f
C5 VCAS OUTN 0.5f
C6 OUTP VSS 30f
C7 OUTN BP5 3f
.ends
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    if text is not None:
        source.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(source)], capture_output=True, text=True, timeout=60)


def test_equal_sides_meet_the_target(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0
    assert "0.00 % against a target of 1 %: met" in result.stdout


def test_sums_only_emitter_nodes_and_bias_lines():
    sums = coupling.couplings(NETLIST)
    assert sums["OUTP"]["emitter nodes"] == pytest.approx(3.0)
    assert sums["OUTN"]["emitter nodes"] == pytest.approx(3.0)
    assert sums["OUTP"]["VCAS"] == pytest.approx(0.5)
    assert "VSS" not in sums["OUTP"] and "BP5" not in str(sums)


@pytest.mark.parametrize("more, sign", [("OUTN", "+"), ("OUTP", "-")])
def test_difference_has_the_sign_of_the_larger_side(more, sign):
    # 0.07 fF more on one side of 3.5 fF is 2 % of the mean, a miss either way round
    text = NETLIST + f"C9 {more} xb0_0_e 70a\n"
    lines, total = coupling.report(coupling.couplings(text))
    assert total == pytest.approx((1 if sign == "+" else -1) * 100 * 0.07 / 3.535, rel=1e-6)
    assert lines[-1].endswith("missed")


def test_units_are_read():
    assert coupling.farads("2.5f") == pytest.approx(2.5e-15)
    assert coupling.farads("70a") == pytest.approx(70e-18)
    assert coupling.farads("1e-15") == pytest.approx(1e-15)


@pytest.mark.parametrize("text", [
    NETLIST.replace("C4 OUTP VCAS 0.5f", "C4 OUTP VCAS"),
    NETLIST.replace("2.0f", "two"),
    NETLIST.replace("OUTN", "OUT2"),
    "* nothing\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert "coupling.py" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
