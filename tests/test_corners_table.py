import importlib.util
import itertools
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "corners_table.py"

spec = importlib.util.spec_from_file_location("corners_table", SCRIPT)
corners_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners_table)

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.71
temp = -40
params = {vddd = 1.08}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.89
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32, iref_scale = 1.03}

[[spec]]
name = "settle"
figure = "settle.t_settle_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "emitter_min"
figure = "hdrm.ve_min_v"
min = 0.5
unit = "V"

[[spec]]
name = "pd_current"
figure = "pdcur.i_pd_ua"
max = 2.0
unit = "uA"
corners = ["hot"]
reason = "leakage is largest hot"
"""

VALUES = """row,where,value,unit,netlist
settle,cold,0.71,ns,schematic
settle,hot,2.4,ns,schematic
emitter_min,cold,0.64,V,schematic
emitter_min,hot,0.66,V,schematic
pd_current,hot,0.17,uA,schematic
"""

RECORD = """command = signoff sim crossed.toml settle -j 3 --out build/crossed/settle
date = Sun Dec 20 07:48:08 UTC 2026
commit = 5131084
changed =  M benches/hdrm.sp
start = 1000
end = 4600
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    run = tmp_path / "settle"
    (run / "spec" / "settle" / "cold").mkdir(parents=True)
    (run / "spec" / "settle" / "cold" / "run.log").write_text("Total elapsed time (seconds) = 120.5 \n")
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "record.txt").write_text(RECORD)
    return tmp_path


def run_script(project, *values):
    return subprocess.run([sys.executable, str(SCRIPT), str(project / "crossed.toml"),
                           *[str(path) for path in values], "-o", str(project / "corners.rst")],
                          capture_output=True, text=True)


def test_known_values_are_tabulated_and_judged(project):
    result = run_script(project, project / "settle" / "spec" / "values.csv")
    assert result.returncode == 0, result.stderr
    text = (project / "corners.rst").read_text()
    prose = " ".join(text.split())
    assert "     - 32.70 uA (+3 %)" in text
    assert "     - wcs" in text
    assert "     - **2.4**" in text
    assert "* ``settle`` reads 2.4 ns at ``hot``, where the limit is at most 2 ns." in text
    assert "uncommitted changes in ``benches/hdrm.sp``" in prose
    assert "     - 1\n     - 120\n     - 60\n" in text
    assert "The 1 runs took 120 s of ngspice time and 60 minutes of wall time in all." in prose
    assert "no result" not in text


def test_missing_values_file_fails(project):
    result = run_script(project, project / "settle" / "spec" / "values.csv", project / "wake" / "spec" / "values.csv")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (project / "corners.rst").exists()


def test_missing_record_fails(project):
    (project / "settle" / "record.txt").unlink()
    result = run_script(project, project / "settle" / "spec" / "values.csv")
    assert result.returncode != 0
    assert "record.txt" in result.stderr


def test_garbled_line_names_its_place(project):
    path = project / "settle" / "spec" / "values.csv"
    path.write_text(VALUES + "settle,cold,0.7x,ns,schematic\n")
    result = run_script(project, path)
    assert result.returncode != 0
    assert f"{path}:7:" in result.stderr
    assert not (project / "corners.rst").exists()


def test_short_line_fails(project):
    path = project / "settle" / "spec" / "values.csv"
    path.write_text(VALUES + "settle,cold\n")
    with pytest.raises(corners_table.TableError, match=":7: 2 fields"):
        corners_table.read_values(path, *corners_table.read_config(project / "crossed.toml"))


def test_run_without_a_figure_is_reported(project):
    path = project / "settle" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("pd_current")) + "\n")
    assert run_script(project, path).returncode == 0
    assert "* ``pd_current`` at any of its corners" in (project / "corners.rst").read_text()


@pytest.mark.parametrize("row, values, expected", [
    ({"max": 2.0}, [0.7, 2.4, 1.1, 0.3], 2.4),
    ({"min": 0.5}, [0.66, 0.61, 0.72, 0.64], 0.61),
    ({"min": 0.97, "max": 1.03}, [1.0, 0.98, 1.025, 1.01], 1.025),
    ({"min": 0.97, "max": 1.03}, [0.96, 1.04, 1.0], 0.96),
])
def test_worst_value_does_not_depend_on_order(row, values, expected):
    for order in itertools.permutations(values):
        assert corners_table.worst(row, list(order)) == expected


def test_row_voided_by_a_failed_run_is_read_from_the_runs(project):
    path = project / "settle" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("settle")) + "\n")
    (path.parent / "settle" / "cold" / "post.log").write_text("t_settle_ns = 0.71\nskew_ps = 25.5\n")
    (path.parent / "settle" / "hot").mkdir()
    (path.parent / "settle" / "hot" / "run.log").write_text(
        "doAnalyses: DC:  Timestep too small;  vcode = 24: trouble with q1\n"
        "run simulation(s) aborted\n"
        "t_settle_ns = 10\n")
    assert run_script(project, path).returncode == 0
    text = (project / "corners.rst").read_text()
    assert "     - *0.71*" in text
    assert "     - failed" in text
    assert "``doAnalyses: DC:  Timestep too small;  vcode = 24: trouble with q1``" in text
    assert "met at 1 of 2 corners" in text


@pytest.mark.parametrize("extracted, start", [
    ({"func": ["dac_array"], "lin": ["dac_array"]}, "Every testbench ran on the extracted array"),
    ({"func": ["dac_array"], "lin": []}, "Some testbenches ran on the extracted array"),
    ({"func": [], "lin": []}, "Every figure comes from schematic simulation"),
    ({}, "Every figure comes from schematic simulation"),
])
def test_netlists_named_as_run(extracted, start):
    assert corners_table.netlist_words(extracted)[0].startswith(start)


def test_notes_follow_the_first_paragraph(project):
    (project / "notes.rst").write_text("Found by hand at the cold corner.\n")
    result = run_script(project, project / "settle" / "spec" / "values.csv", "--notes", project / "notes.rst")
    assert result.returncode == 0, result.stderr
    text = (project / "corners.rst").read_text()
    assert text.startswith(".. written by benches/corners_table.py")
    assert text.index("does not run them.") < text.index("Found by hand") < text.index("Testbenches")


def test_missing_notes_fail(project):
    result = run_script(project, project / "settle" / "spec" / "values.csv", "--notes", project / "notes.rst")
    assert result.returncode != 0
    assert "cannot read the notes" in result.stderr
    assert not (project / "corners.rst").exists()
