import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("command_deck", ROOT / "benches" / "command_deck.py")
command_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(command_deck)


def test_agree_deck_takes_the_run_cells_and_keeps_its_stimulus():
    lines = command_deck.compose("agree.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[0].startswith("agree:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[2:] == [f".include {ROOT / 'build' / 'stim' / 'agree.inc'}"]
    assert sum(line.lower().startswith(".subckt dac_core ") for line in lines) == 1
    assert not any(line.lower().startswith((".subckt dac_array", ".subckt dac_bias")) for line in lines)


def test_sfdr_deck_writes_out_the_frame_and_the_top_once():
    lines = command_deck.compose("sfdr.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    for cell in ("dac_core", "dac6"):
        assert sum(line.lower().startswith(f".subckt {cell} ") for line in lines) == 1
    assert any(line.startswith("xdut clk d5") for line in lines)
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[2:] == [f".include {ROOT / 'build' / 'stim' / 'sfdr.inc'}"]
