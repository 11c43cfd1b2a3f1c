#!/usr/bin/env python3
"""doc/tone.rst from the tone runs of the locked corners: the transistors' SFDR beside the model's."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import long_records  # noqa: E402
import runtimes  # noqa: E402
import tone  # noqa: E402


def corner_folders(items):
    folders = dict(item.split("=", 1) for item in items if "=" in item)
    if len(folders) != len(items) or not all(folders.values()):
        raise long_records.RecordError("runs are given as CORNER=FOLDER")
    return folders


def elapsed(folder, deck):
    path = Path(folder) / f"{deck}.log"
    try:
        times = runtimes.ELAPSED.findall(path.read_text(errors="replace"))
    except OSError as error:
        raise long_records.RecordError(f"cannot read {path}: {error.strerror}") from None
    if not times:
        raise long_records.RecordError(f"{path}: no elapsed time")
    return float(times[-1])


def rows(folders):
    """Rows of the main table and of the window table, a corner each."""
    spectra, checks = [], []
    for corner, folder in folders.items():
        figures, _, _ = tone.compare(folder)
        spectra.append([corner, f"{figures['sfdr_dbc']:.2f}", f"{figures['model_sfdr_dbc']:.2f}",
                        f"{figures['difference_db']:+.2f}", f"{figures['spur_mhz']:.3f}",
                        f"{figures['model_spur_mhz']:.3f}", f"{figures['model_noise_sfdr_dbc']:.2f}",
                        f"{figures['ideal_sfdr_dbc']:.2f}"])
        checks.append([corner, f"{figures['residual_dbc']:.1f}", f"{figures['residual_mhz']:.3f}",
                       f"{figures['ideal_residual_dbc']:.1f}", f"{figures['fundamental_db']:+.4f}",
                       f"{figures['fundamental_deg']:+.3f}", f"{figures['warmup_lsb']:.4f}",
                       f"{figures['kick_vbd_mv']:.1f}", f"{figures['kick_vcg_mv']:.1f}",
                       f"{elapsed(folder, 'tone'):.0f}",
                       f"{elapsed(folder, 'run') + elapsed(folder, 'noise'):.0f}"])
    return spectra, checks


def text(folders, record):
    _, frequency = tone.record_codes()
    spectra, checks = rows(folders)
    lines = [f".. written by benches/tone_record.py from the tone runs in {', '.join(folders.values())}",
             "",
             "Coherent tone through the transistors",
             "-------------------------------------",
             "",
             f"The whole macro plays a coherent full-scale sine of {tone.RECORD} codes at 250 MS/s in bin "
             f"{round(frequency * tone.RECORD * tone.PERIOD)}",
             f"({frequency / 1e6:.6f} MHz) at each locked corner, with the array extracted from its layout",
             "(capacitance only), the other blocks as schematics and no mismatch.",
             "The model plays the same codes with the parameters of an sfdr run of the same corner,",
             "made in the same bench folder. Every SFDR figure reads the largest spur from DC to",
             "125 MHz against the fundamental, and the difference is the transistors' figure less",
             "the model's.",
             ""]
    lines += long_records.list_table(["corner", "transistors (dBc)", "model (dBc)", "difference (dB)",
                                      "largest spur, transistors (MHz)", "largest spur, model (MHz)",
                                      "model with noise (dBc)", "ideal 6-bit (dBc)"], spectra)
    lines += ["The model's figure is taken without its noise sequence, because ngspice's devices are",
              "silent in transient. The figure with the noise sequence (seed "
              f"{tone.NOISE_SEED}) is given beside it, and",
              "the ideal 6-bit converter's for the same codes shows what the quantisation alone gives.",
              "",
              "Method",
              "~~~~~~",
              "",
              f"The deck (``benches/tone.sp``) plays the last {tone.WARMUP} codes of the record first, so the output",
              f"is periodic from the clock edge of the record's first code, and then the {tone.RECORD} codes of",
              "the record. The transient runs with gear integration, reltol 1e-4, trtol 40 and a",
              "200 ps step limit, the settings of the sfdr deck whose step responses build the model.",
              f"The differential output v(OUTP) - v(OUTN) over the record's {tone.RECORD} periods is",
              f"interpolated onto an even grid of {tone.POINTS_PER_PERIOD} points a period from that clock edge, and the",
              "model's waveform is made on the same grid from the same edge.",
              "",
              "The spectra are also compared bin by bin. Each is divided by its own fundamental, and",
              "the largest bin of the transistors' spectrum less the model's (DC and the fundamental",
              "left out) is what the model misses. The same against the ideal 6-bit converter gives",
              "all that the transistors add to the quantisation.",
              "",
              "The window is checked as follows. The fundamental of the transistors is divided by the",
              "model's, and its phase must stay near zero because both records start at the same",
              "clock edge (a window one period late turns it by -87 degrees, swapped outputs by 180).",
              f"The warm-up column gives the largest difference between the last {tone.SETTLED_PERIODS} warm-up periods and",
              "the same codes at the end of the record, in LSB of the model. The kick columns give the",
              "largest excursion of the drivers' bias lines VBD and VCG from their median over the",
              "record. The times are ngspice's elapsed time from each deck's log, with the three",
              "corners running at once.",
              ""]
    lines += long_records.list_table(["corner", "transistors less model, largest bin (dBc)", "at (MHz)",
                                      "transistors less ideal, largest bin (dBc)", "fundamental against model (dB)",
                                      "fundamental against model (degrees)", "warm-up against record (LSB)",
                                      "VBD kick (mV)", "VCG kick (mV)", "tone deck (s)", "sfdr and noise decks (s)"], checks)
    lines += ["Runs",
              "~~~~",
              "",
              f"The runs were made at commit {', '.join(record['commit'])} on {', '.join(record['date'])} by ``make tone``,",
              "with these commands:",
              ""]
    lines += [f"- ``{command}``" for command in record["command"]]
    if "changed" in record:
        lines += ["", "The tree differed from that commit in these files:", ""]
        lines += [f"- ``{change}``" for change in record["changed"]]
    return lines + [""]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="a tone bench folder of each corner")
    parser.add_argument("--record", required=True, help="KEY = VALUE lines of the runs' commands, commit and date")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    try:
        lines = text(corner_folders(args.runs), long_records.read_record(args.record))
    except (long_records.RecordError, tone.ToneError, ValueError) as error:
        print(f"tone_record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
