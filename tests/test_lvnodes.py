import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "lvnodes.py"

spec = importlib.util.spec_from_file_location("lvnodes", SCRIPT)
lvnodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvnodes)

# two levels: a frame with one instance of top, top with one cell and one lv pmos, the
# cell with an lv nmos and an hv nmos
FRAME = """\
.include top.spice
vdd vdd 0 1.2
xdut a vdd 0 top
xbench a vdd 0 vdd sg13_hv_pmos w=1u l=1u
"""

TOP = """\
.include cell.spice
.subckt top IN VDD VSS
xc1 IN MID VSS cell
xp1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 m=1
.ends
"""

CELL = """\
.subckt cell A Y VSS
xn1 Y A
+ S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xh1 S A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
"""


def write(folder, files):
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / "frame.inc"


@pytest.fixture
def frame(tmp_path):
    return write(tmp_path, {"frame.inc": FRAME, "top.spice": TOP, "cell.spice": CELL})


def devices_of(frame, *cells):
    subcircuits, top = lvnodes.read([frame, *cells])
    return lvnodes.lv_devices(subcircuits, top, "xdut")


def test_two_levels_give_the_lv_devices_with_hierarchical_names(frame):
    devices, others = devices_of(frame)
    assert [(path, model) for path, model, _ in devices] == [
        ("xdut.xc1.xn1", "sg13_lv_nmos"), ("xdut.xp1", "sg13_lv_pmos")]
    assert others == {"sg13_hv_nmos": 1}
    node_pairs, merged = lvnodes.pairs(devices)
    assert merged == []
    assert {frozenset(pair) for pair in node_pairs} == {frozenset(pair) for pair in [
        ("xdut.mid", "a"), ("xdut.mid", "xdut.xc1.s"), ("xdut.mid", "0"),
        ("a", "xdut.xc1.s"), ("a", "0"), ("xdut.xc1.s", "0"),
        ("a", "vdd"), ("vdd", "xdut.mid")]}


def test_terminals_follow_the_kit_port_order(frame):
    devices, _ = devices_of(frame)
    terminals = dict((path, nodes) for path, _, nodes in devices)
    assert terminals["xdut.xc1.xn1"] == {"d": "xdut.mid", "g": "a", "s": "xdut.xc1.s", "b": "0"}
    assert terminals["xdut.xp1"] == {"d": "xdut.mid", "g": "a", "s": "vdd", "b": "vdd"}


def test_a_later_netlist_replaces_a_cell(frame, tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt cell A Y VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    "X1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    devices, others = devices_of(frame, flat)
    assert "xdut.xc1.x0" in [path for path, _, _ in devices]
    assert "sg13_hv_nmos" not in others
    node_pairs, merged = lvnodes.pairs(devices)
    assert merged == ["xdut.xc1.x1"]
    assert ("xdut.mid", "0") in node_pairs


def test_pairs_are_read_once_and_ground_is_read_alone(frame):
    node_pairs, _ = lvnodes.pairs(devices_of(frame)[0])
    assert len(node_pairs) == len({frozenset(pair) for pair in node_pairs})
    lines = lvnodes.pair_lines(node_pairs)
    assert "let across = abs(v(xdut.xc1.s))" in lines
    assert not any("v(0)" in line for line in lines)
    assert f"if lv_pairs_read < {len(node_pairs)}" in lines
    assert lines.count("let across = -1") == len(node_pairs)


def test_node_named_as_a_constant_fails(tmp_path):
    frame = write(tmp_path, {"frame.inc": FRAME.replace("xdut a vdd", "xdut e vdd"),
                             "top.spice": TOP, "cell.spice": CELL})
    with pytest.raises(lvnodes.NetlistError, match="constant"):
        devices_of(frame)


def test_missing_include_fails(frame, tmp_path):
    (tmp_path / "cell.spice").unlink()
    with pytest.raises(lvnodes.NetlistError, match="cannot read"):
        devices_of(frame)


def test_unreadable_device_line_fails(tmp_path):
    frame = write(tmp_path, {"frame.inc": FRAME, "top.spice": TOP,
                             "cell.spice": CELL.replace("+ S VSS sg13_lv_nmos", "+ S sg13_lv_nmos")})
    with pytest.raises(lvnodes.NetlistError, match="3 nodes"):
        devices_of(frame)


def test_unknown_cell_fails(tmp_path):
    frame = write(tmp_path, {"frame.inc": FRAME, "top.spice": TOP.replace("VSS cell", "VSS cel"),
                             "cell.spice": CELL})
    with pytest.raises(lvnodes.NetlistError, match="no netlist defines"):
        devices_of(frame)


def test_command_exits_non_zero_and_writes_nothing(tmp_path):
    saves, pairs = tmp_path / "save.inc", tmp_path / "pairs.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.inc"), "xdut",
                             str(saves), str(pairs)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not saves.exists() and not pairs.exists()


def test_command_writes_saves_and_pairs(frame, tmp_path):
    saves, pairs = tmp_path / "save.inc", tmp_path / "pairs.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), str(frame), "xdut", str(saves), str(pairs)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    saved = {word for line in saves.read_text().splitlines() if line.startswith("save ")
             for word in line.split()[1:]}
    assert saved == {"a", "vdd", "xdut.mid", "xdut.xc1.s"}
    assert "2 lv devices" in result.stdout
