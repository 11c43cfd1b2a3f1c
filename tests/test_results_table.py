import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "benches" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = """
[[spec]]
name = "settle"
figure = "settle.t_settle_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "carry"
figure = "lin.dnl_carry_lsb"
min = -0.5
max = 0.5
unit = "LSB"

[[spec]]
name = "model_agree"
figure = "agree.err_max_lsb"
max = 0.1
unit = "LSB"

[[spec]]
name = "emitter_min"
figure = "hdrm.ve_min_v"
min = 0.5
unit = "V"
"""


def write(tmp_path, records, netlist="schematic", extracted=()):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "dac.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,{netlist}" for row, where, value in records]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    return results_table.table(tmp_path / "dac.toml", tmp_path / "values.csv", extracted).splitlines()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_direction(tmp_path, order):
    records = [("settle", "tt", 0.7), ("settle", "tt", 1.9), ("emitter_min", "slow_cold temp=-40 vdd=1.71", 0.61),
               ("emitter_min", "slow_cold temp=85 vdd=1.89", 0.93)][::order]
    lines = write(tmp_path, records)
    assert lines[2] == "| settle | at most 2 | ns | 1.9 |  |  | met | schematic |"
    assert lines[5] == "| emitter_min | at least 0.5 | V |  | 0.61 |  | met | schematic |"


def test_a_value_over_the_limit_is_missed(tmp_path):
    lines = write(tmp_path, [("settle", "fast_hot", 2.4), ("settle", "tt", 0.5)])
    assert lines[2] == "| settle | at most 2 | ns | 0.5 |  | 2.4 | missed | schematic |"
    assert lines[5] == "| emitter_min | at least 0.5 | V |  |  |  | not measured | none |"


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "dac.toml").write_text(LIMITS)
    with pytest.raises(FileNotFoundError):
        results_table.table(tmp_path / "dac.toml", tmp_path / "values.csv")


def test_source_names_the_extracted_array_only_for_its_benches(tmp_path):
    lines = write(tmp_path, [("settle", "tt", 0.8), ("emitter_min", "tt temp=85 vdd=1.89", 0.9)], extracted=["settle"])
    assert lines[2].endswith("| met | extracted array |")
    assert lines[5].endswith("| met | schematic |")


def test_a_drawn_block_reads_extracted(tmp_path):
    lines = write(tmp_path, [("settle", "tt", 0.8)], netlist="layout")
    assert lines[2] == "| settle | at most 2 | ns | 0.8 |  |  | met | extracted |"


def test_a_statistic_row_keys_on_its_corner(tmp_path):
    lines = write(tmp_path, [("settle", '"slow_cold, 3sigma of 30 samples"', 0.4),
                             ("settle", '"slow_cold, 3sigma of 30 samples"', 1.2)])
    assert lines[2] == "| settle | at most 2 | ns |  | 1.2 |  | met | schematic |"


@pytest.mark.parametrize("order", [1, -1])
def test_a_two_sided_row_shows_the_value_nearest_a_bound(tmp_path, order):
    lines = write(tmp_path, [("carry", "tt", -0.41), ("carry", "tt", 0.3)][::order])
    assert lines[3] == "| carry | at least -0.5 and at most 0.5 | LSB | -0.41 |  |  | met | schematic |"


def test_model_rows_name_the_model_and_its_netlist(tmp_path):
    lines = write(tmp_path, [("model_agree", "tt sample 1", 0.004), ("settle", "tt", 0.8)], extracted=("agree",))
    assert lines[4] == "| model_agree | at most 0.1 | LSB | 0.004 |  |  | met | model, from extracted array |"
    assert lines[2] == "| settle | at most 2 | ns | 0.8 |  |  | met | schematic |"
