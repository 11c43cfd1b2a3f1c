#!/usr/bin/env python3
"""doc/tone_spectrum.png: the transistor and model spectra of the tone runs."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import long_records  # noqa: E402
import tone  # noqa: E402
import tone_record  # noqa: E402

FLOOR_DBC = -90
MAIN = "tt"


def draw(axes, folder, labels):
    figures, transistor, model = tone.compare(folder)
    width = 0.35 * (transistor.frequency[1] - transistor.frequency[0]) / 1e6

    # DC is left out, as in the SFDR
    axes.vlines(transistor.frequency[1:] / 1e6 - width, FLOOR_DBC, transistor.level_dbc[1:], color="tab:blue",
                lw=1.6, label=f"transistors, SFDR {figures['sfdr_dbc']:.2f} dBc" if labels else None)
    axes.vlines(model.frequency[1:] / 1e6 + width, FLOOR_DBC, model.level_dbc[1:], color="tab:orange",
                lw=1.6, label=f"model, SFDR {figures['model_sfdr_dbc']:.2f} dBc" if labels else None)
    axes.set_xlim(0, 125)
    axes.set_ylim(FLOOR_DBC, 5)
    axes.grid(alpha=0.3)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    parser.add_argument("--record", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    try:
        folders = tone_record.corner_folders(args.runs)
        record = long_records.read_record(args.record)
        if MAIN not in folders:
            raise long_records.RecordError(f"no {MAIN} run")

        figure = plt.figure(figsize=(8, 5), dpi=100)
        grid = figure.add_gridspec(2, 3, left=0.08, right=0.98, top=0.93, bottom=0.2, wspace=0.3, hspace=0.6)
        main_axes = figure.add_subplot(grid[:, :2])
        found = draw(main_axes, folders[MAIN], True)
        main_axes.set_title(f"{MAIN}, {found['tone_mhz']:.3f} MHz, {tone.RECORD} samples at 250 MS/s", fontsize=10)
        main_axes.set_xlabel("frequency (MHz)")
        main_axes.set_ylabel("level (dBc)")
        main_axes.legend(loc="upper right", fontsize=8)

        others = [corner for corner in folders if corner != MAIN][:2]
        for row, corner in enumerate(others):
            axes = figure.add_subplot(grid[row, 2])
            found = draw(axes, folders[corner], False)
            axes.set_title(f"{corner}\ntransistors {found['sfdr_dbc']:.2f}, model {found['model_sfdr_dbc']:.2f} dBc",
                           fontsize=8)
            axes.tick_params(labelsize=7)

        footer = (f"make tone at commit {', '.join(record['commit'])} on {', '.join(record['date'])} "
                  "(signoff sim corners/datasheet.toml tone --corner C --samples 0 at each corner)\n"
                  "transistors: extracted array; model: error model from the sfdr run of the same corner")
        figure.text(0.01, 0.02, footer, fontsize=7, va="bottom")
        figure.savefig(args.output, dpi=100)
    except (long_records.RecordError, tone.ToneError, ValueError) as error:
        print(f"tone_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
