#!/usr/bin/env python3
"""agree: the error model built from one transistor run of the core, against that run's 64 codes."""
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import dac_model  # noqa: E402
import stimulus  # noqa: E402

CODES = 64
BITS = 6
UNITS = 2**BITS - 1
HOLDS = CODES + len(stimulus.TEST_PHASES)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class AgreeError(Exception):
    pass


# transistor readings

def read_holds(path):
    """Rows of agree.dat: (applied code, drop at OUTP, drop at OUTN, VDDA), drops in volts."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise AgreeError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["hold", "applied", "drop_p_mv", "drop_n_mv", "vdda"]:
        raise AgreeError(f"{path}: no header line")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 5 or not all(NUMBER.fullmatch(field) for field in fields):
            raise AgreeError(f"{path}:{number}: not five numbers in {line.strip()!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows).reshape(-1, 5)
    if len(table) != HOLDS or np.any(table[:, 0] != np.arange(HOLDS)):
        raise AgreeError(f"{path}: {len(table)} holds, expected 0 to {HOLDS - 1} in order")

    expected = list(range(CODES)) + [code for code, _ in stimulus.TEST_PHASES]
    wrong = np.flatnonzero(table[:, 1] != expected)
    if len(wrong):
        raise AgreeError(f"{path}: hold {wrong[0]} carries code {table[wrong[0], 1]:g}, "
                         f"expected {expected[wrong[0]]}")
    return table[:, 2] * 1e-3, table[:, 3] * 1e-3, table[:, 4]


# model parameters

def test_hold(code, side):
    return CODES + stimulus.TEST_PHASES.index((code, side))


def parameters_from(drop_p, drop_n, vdda):
    """Static model parameters from the load drops of the 64 codes and the test holds."""
    test = stimulus.TEST_CURRENT
    supply = float(np.mean(vdda))

    # a test current on the output that carries no bit sees the load alone, on the
    # one that carries all 63 units the load in parallel with their conductance
    r_p = (drop_p[test_hold(63, "p")] - drop_p[63]) / test
    r_n = (drop_n[test_hold(0, "n")] - drop_n[0]) / test
    r_p_loaded = (drop_p[test_hold(0, "p")] - drop_p[0]) / test
    r_n_loaded = (drop_n[test_hold(63, "n")] - drop_n[63]) / test
    if min(r_p, r_n, r_p_loaded, r_n_loaded) <= 0:
        raise AgreeError("a test current did not lower its output")
    conductance = ((r_p / r_p_loaded - 1) / r_p + (r_n / r_n_loaded - 1) / r_n) / 2

    # every unit is drawn alike, so totals are shared by unit count
    weight = 2.0 ** np.arange(BITS) / UNITS
    leakage = (drop_n[0] / r_n + drop_p[63] / r_p) / 2 * weight
    unit_conductance = conductance * weight
    v_ref = supply - (drop_n[63] + drop_n[0]) / 2

    # each bit alone on OUTN and alone on OUTP, moved to v_ref along its conductance
    alone_n = 2 ** np.arange(BITS)
    alone_p = UNITS - alone_n
    others = leakage.sum() - leakage
    on_n = drop_n[alone_n] / r_n - others + unit_conductance * (v_ref - (supply - drop_n[alone_n]))
    on_p = drop_p[alone_p] / r_p - others + unit_conductance * (v_ref - (supply - drop_p[alone_p]))

    return dataclasses.replace(dac_model.ideal_parameters(), vdda=supply, r_p=r_p, r_n=r_n, v_ref=v_ref,
                               current=(on_n + on_p) / 2, conductance=unit_conductance, leakage=leakage)


def figures(drop_p, drop_n, vdda):
    parameters = parameters_from(drop_p, drop_n, vdda)
    transistor = drop_n[:CODES] - drop_p[:CODES]
    model = dac_model.levels(parameters)
    lsb = dac_model.lsb(transistor)
    dnl_model, inl_model = dac_model.dnl_inl(model)
    dnl_transistor, inl_transistor = dac_model.dnl_inl(transistor)
    return {
        "err_max_lsb": np.max(np.abs(model - transistor)) / abs(lsb),
        "dnl_max_lsb": np.max(np.abs(dnl_model)),
        "inl_max_lsb": np.max(np.abs(inl_model)),
        "dnl_transistor_lsb": np.max(np.abs(dnl_transistor)),
        "inl_transistor_lsb": np.max(np.abs(inl_transistor)),
        "lsb_mv": lsb * 1e3,
        "r_p_ohm": parameters.r_p,
        "r_n_ohm": parameters.r_n,
        "g_out_us": parameters.conductance.sum() * 1e6,
        "leak_na": parameters.leakage.sum() * 1e9,
    }


# command line

def main(argv):
    return command_deck.bench_main("agree", argv, [("run", "agree.sp")],
                                   lambda folder: figures(*read_holds(folder / "agree.dat")), (AgreeError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
