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


def test_bench_main_reads_a_folder_again_and_prints_figures(tmp_path, capsys):
    code = command_deck.bench_main("demo", ["demo", str(tmp_path)], [("run", "missing.sp")],
                                   lambda folder: {"width_ps": 12.5, "folder_seen": float(folder == tmp_path)})
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["width_ps = 12.5", "folder_seen = 1"]


def test_bench_main_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert command_deck.bench_main("demo", ["demo"], [], lambda folder: {}) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_main_measure_error_fails(tmp_path, capsys):
    class DemoError(Exception):
        pass

    def measure(folder):
        raise DemoError("no record")

    assert command_deck.bench_main("demo", ["demo", str(tmp_path)], [], measure, (DemoError,)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "demo: no record" in captured.err
