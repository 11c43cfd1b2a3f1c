#!/usr/bin/env python3
"""Long model records: linearity yield over mismatch draws, and SFDR against output frequency."""
import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dac_model  # noqa: E402

UNITS = 63
UNIT_CURRENT = 1e-3 / UNITS
LIMIT_LSB = 0.5
SPECTRUM_RECORD = 4096
SPECTRUM_POINTS = 64
SPECTRUM_MHZ = [1, 2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 90, 100, 110, 120, 124]


class RecordError(Exception):
    pass


# linearity yield

def unit_sigmas(values_files):
    """Mean measured sigma(I)/I of the unit at each corner, from sign-offs' values.csv."""
    found = {}
    for values_csv in values_files:
        try:
            with open(values_csv, newline="") as handle:
                records = [record for record in csv.DictReader(handle) if record.get("row") == "unit_sigma"]
            for record in records:
                found.setdefault(record["where"].split()[0], []).append(float(record["value"]) / 100)
        except OSError as error:
            raise RecordError(f"cannot read {values_csv}: {error.strerror}") from None
        except (KeyError, ValueError, IndexError, TypeError):
            raise RecordError(f"{values_csv}: a unit_sigma line that is not a figure") from None
        if not records:
            raise RecordError(f"{values_csv}: no unit_sigma figure")
    return {corner: float(np.mean(sigmas)) for corner, sigmas in found.items()}


def draw_linearity(sigma, draws, seed):
    """Largest |DNL| and |INL| of each draw of 63 units with independent sigma(I)/I."""
    rng = np.random.default_rng(seed)
    owner = np.repeat(np.arange(6), 2 ** np.arange(6))
    base = dac_model.ideal_parameters()
    dnl_max, inl_max = np.empty(draws), np.empty(draws)
    for draw in range(draws):
        units = UNIT_CURRENT * (1 + sigma * rng.standard_normal(UNITS))
        current = np.bincount(owner, weights=units, minlength=6)
        dnl, inl = dac_model.dnl_inl(dac_model.levels(dataclasses.replace(base, current=current)))
        dnl_max[draw], inl_max[draw] = np.max(np.abs(dnl)), np.max(np.abs(inl))
    return dnl_max, inl_max


def yield_rows(sigmas, draws, seed):
    rows = []
    for corner, sigma in sigmas.items():
        dnl, inl = draw_linearity(sigma, draws, seed)
        both = np.mean((dnl <= LIMIT_LSB) & (inl <= LIMIT_LSB))
        rows.append([corner, f"{sigma * 100:.3g}", str(draws), f"{np.mean(dnl <= LIMIT_LSB) * 100:.2f}",
                     f"{np.mean(inl <= LIMIT_LSB) * 100:.2f}", f"{both * 100:.2f}",
                     f"{np.percentile(dnl, 99):.3f}", f"{np.percentile(inl, 99):.3f}",
                     f"{np.max(dnl):.3f}", f"{np.max(inl):.3f}"])
    return rows


# sfdr against frequency

def spectrum_rows(folders):
    import sfdr
    rows = []
    for corner, folder in folders.items():
        try:
            parameters = sfdr.parameters_from(*sfdr.read_run(Path(folder)))
        except sfdr.SfdrError as error:
            raise RecordError(str(error)) from None
        for mhz in SPECTRUM_MHZ:
            found, exact = dac_model.worst_sfdr(parameters, [mhz * 1e6], SPECTRUM_RECORD, seed=1,
                                                points_per_period=SPECTRUM_POINTS)
            rows.append([corner, f"{exact / 1e6:.3f}", f"{found:.1f}"])
    return rows


# document

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["yield", "spectrum"])
    parser.add_argument("inputs", nargs="+", help="yield: values.csv; spectrum: CORNER=FOLDER of an sfdr run")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261220)
    args = parser.parse_args(argv[1:])

    try:
        if args.record == "yield":
            if args.draws < 1000:
                raise RecordError("yield takes at least 1000 draws")
            rows = yield_rows(unit_sigmas(args.inputs), args.draws, args.seed)
            text = [f".. written by model/long_records.py yield from {', '.join(args.inputs)}, seed {args.seed}",
                    "",
                    "Linearity yield", "---------------", "",
                    f"Each draw gives the 63 unit currents an independent Gaussian error with the unit's sigma",
                    "measured by the mismatch bench at the corner (the mean of its two seeds), and the model",
                    "reads the DNL and INL of the draw against the endpoint line. Only the units' mismatch is",
                    "drawn, and the loads, drivers and switches are ideal here.", ""]
            text += list_table(["corner", "sigma (%)", "draws", "DNL within 0.5 LSB (%)",
                                "INL within 0.5 LSB (%)", "both (%)", "99th percentile DNL (LSB)",
                                "99th percentile INL (LSB)", "largest DNL (LSB)", "largest INL (LSB)"], rows)
        else:
            folders = dict(item.split("=", 1) for item in args.inputs if "=" in item)
            if len(folders) != len(args.inputs):
                raise RecordError("spectrum takes CORNER=FOLDER arguments")
            rows = spectrum_rows(folders)
            text = [f".. written by model/long_records.py spectrum from the sfdr runs in "
                    f"{', '.join(folders.values())}", "",
                    "SFDR against output frequency", "-----------------------------", "",
                    f"The model with the parameters of one sfdr run at each corner, without mismatch, plays a",
                    f"coherent full-scale sine of {SPECTRUM_RECORD} samples at 250 MS/s near each frequency and reads",
                    "the largest spur from DC to 125 MHz.", ""]
            text += list_table(["corner", "output frequency (MHz)", "SFDR (dBc)"], rows)
    except (RecordError, ValueError) as error:
        print(f"long_records: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
