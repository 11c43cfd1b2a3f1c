#!/usr/bin/env python3
"""Long model records: linearity yield over mismatch draws, and SFDR against output frequency."""
import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dac_model  # noqa: E402

UNITS = 63
UNIT_CURRENT = 1e-3 / UNITS
BITS = 6
BIT_UNITS = 2 ** np.arange(BITS)
BIT_FIGURES = [f"bit{bit}_err_pct" for bit in range(BITS)]
LIN_SAMPLES = 30
RECORD_KEYS = ("command", "date", "commit")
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


def read_bit_errors(folder, corner, samples=LIN_SAMPLES):
    """Relative bit errors of each lin sample at one corner of a signoff run, a row a sample."""
    logs = sorted(Path(folder).glob("spec/lin/*/post.log"))
    if not logs:
        raise RecordError(f"{folder}: no lin sample")
    rows = []
    for log in logs:
        if not log.parent.name.startswith(f"{corner}_sample_"):
            raise RecordError(f"{log}: not a sample of corner {corner}")
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                found[match.group(1)] = match.group(2)
        try:
            row = [float(found[name]) / 100 for name in BIT_FIGURES]
        except KeyError as error:
            raise RecordError(f"{log}: no figure {error.args[0]}") from None
        except ValueError:
            raise RecordError(f"{log}: a bit error that is not a number") from None
        if not np.all(np.isfinite(row)):
            raise RecordError(f"{log}: a bit error that is not finite")
        rows.append(row)
    if len(rows) != samples:
        raise RecordError(f"{folder}: {len(rows)} lin samples where {samples} are expected")
    return np.array(rows)


def pooled_sigma(errors):
    """Unit sigma(I)/I from the bits' relative errors, with its standard error and degrees of freedom.

    Each bit's error scaled by sqrt(2^k) has the unit's variance. The errors are taken
    against the bits' own sum, which leaves BITS - 1 independent ones a sample, and the
    bits' means over the samples are removed, so the systematic part does not count.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != BITS or len(errors) < 2:
        raise RecordError(f"bit errors of shape {errors.shape}, at least 2 samples of {BITS} bits are needed")
    scaled = np.sqrt(BIT_UNITS) * (errors - errors.mean(axis=0))
    freedom = (BITS - 1) * (len(errors) - 1)
    sigma = math.sqrt(np.sum(scaled ** 2) / freedom)
    return sigma, sigma / math.sqrt(2 * freedom), freedom


def read_record(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    record = {}
    for line in lines:
        key, separator, value = line.partition(" = ")
        if not separator or not value.strip():
            raise RecordError(f"{path}: line {line!r} is not KEY = VALUE")
        record.setdefault(key.strip(), []).append(value.strip())
    for key in RECORD_KEYS:
        if key not in record:
            raise RecordError(f"{path}: no {key}")
    return record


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


def yield_text(args):
    separate = unit_sigmas(args.inputs)
    header = ["corner", "sigma (%)", "draws", "DNL within 0.5 LSB (%)", "INL within 0.5 LSB (%)", "both (%)",
              "99th percentile DNL (LSB)", "99th percentile INL (LSB)", "largest DNL (LSB)", "largest INL (LSB)"]
    if not args.in_array:
        text = [f".. written by model/long_records.py yield from {', '.join(args.inputs)}, seed {args.seed}",
                "",
                "Linearity yield", "---------------", "",
                f"Each draw gives the 63 unit currents an independent Gaussian error with the unit's sigma",
                "measured by the mismatch bench at the corner (the mean of its two seeds), and the model",
                "reads the DNL and INL of the draw against the endpoint line. Only the units' mismatch is",
                "drawn, and the loads, drivers and switches are ideal here.", ""]
        return text + list_table(header, yield_rows(separate, args.draws, args.seed))

    folders = dict(item.split("=", 1) for item in args.in_array if "=" in item)
    if len(folders) != len(args.in_array):
        raise RecordError("--in-array takes CORNER=FOLDER")
    if args.run_record is None:
        raise RecordError("an in-array sigma needs the --record of its runs")
    record = read_record(args.run_record)
    missing = sorted(set(folders) - set(separate))
    if missing:
        raise RecordError(f"no separate units' sigma at {', '.join(missing)}")

    in_array, sigma_rows = {}, []
    for corner, folder in folders.items():
        errors = read_bit_errors(folder, corner)
        sigma, error, _ = pooled_sigma(errors)
        in_array[corner] = sigma
        sigma_rows.append([corner, str(len(errors)), f"{sigma * 100:.3f}", f"{error * 100:.3f}",
                           f"{separate[corner] * 100:.3f}"])

    text = [f".. written by model/long_records.py yield from the lin runs in {', '.join(folders.values())}",
            f"   and the mismatch runs in {', '.join(args.inputs)}, seed {args.seed}",
            "",
            "Linearity yield", "---------------", "",
            "Each draw gives the 63 unit currents an independent Gaussian error with the unit sigma",
            "measured in the array at the corner, and the model reads the DNL and INL of the draw",
            "against the endpoint line. Only the units' mismatch is drawn, and the loads, drivers and",
            "switches are ideal here.", "",
            "Unit sigma in the array", "~~~~~~~~~~~~~~~~~~~~~~~", "",
            "The sigma drawn is the in-array figure, from the lin bench's mismatch samples of the core",
            "with the extracted array. In each sample the six bit weights are fitted over the 64 codes,",
            "and each bit's error against its share of full scale is scaled by sqrt(2^k). The scaled",
            "errors of every bit and sample are pooled after each bit's mean over the samples is",
            "removed, with five degrees of freedom a sample because the errors are taken against their",
            "own sum, and the standard error follows from those degrees of freedom. The separate",
            "units' figure is the mismatch bench's (100 unit cells, the mean of its two seeds) and is",
            "given for comparison only.", ""]
    text += list_table(["corner", "samples", "sigma in the array (%)", "standard error (%)",
                        "separate units (%)"], sigma_rows)
    text += [f"The lin runs were made at commit {', '.join(record['commit'])} on {', '.join(record['date'])}"
             " with these commands:", ""]
    text += [f"- ``{command}``" for command in record["command"]]
    if "changed" in record:
        text += ["", "The tree differed from that commit in these files:", ""]
        text += [f"- ``{change}``" for change in record["changed"]]
    text += ["", "Yield over the draws", "~~~~~~~~~~~~~~~~~~~~", ""]
    text += list_table(header, yield_rows(in_array, args.draws, args.seed))
    return text + [""]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["yield", "spectrum"])
    parser.add_argument("inputs", nargs="+",
                        help="yield: values.csv of mismatch runs; spectrum: CORNER=FOLDER of an sfdr run")
    parser.add_argument("--in-array", action="append", default=[], metavar="CORNER=FOLDER",
                        help="yield: a lin run whose bit errors give the unit sigma drawn at that corner")
    parser.add_argument("--record", dest="run_record", help="yield: KEY = VALUE lines of the lin runs' command, commit and date")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261220)
    args = parser.parse_args(argv[1:])

    try:
        if args.record == "yield":
            if args.draws < 1000:
                raise RecordError("yield takes at least 1000 draws")
            text = yield_text(args)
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
