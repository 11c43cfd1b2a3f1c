#!/usr/bin/env python3
"""Datasheet figures of skomer-dac from a named sign-off run and the make spectrum runs."""
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_data  # noqa: E402

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100
SIZE_LIMIT = 100_000
PALETTE = 96
COLORS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
MARKERS = {"tt": "o", "slow_cold": "s", "fast_hot": "^"}
DASHES = {-40: "-", 85: "--"}
LIMIT_STYLE = {"color": "0.35", "linestyle": "--", "linewidth": 0.9}
BAND_STYLE = {"color": "0.85", "zorder": 0}
LIN_LIMIT_LSB = 0.5
SETTLE_LIMIT = 2e-9
SETTLE_VIEW = 3e-9
WAKE_LIMIT = 250e-9
WAKE_ZOOM_LSB = 1.5
SFDR_LIMIT_DBC = 35
SFDR_BAND_MHZ = 60
GENERATOR = "Written by benches/plots.py (make plots)."


def run_footer(name, folder, record):
    return (f"Run {name} ({folder}): {record['command']}, commit {record['commit']}, "
            f"{record['date']}.")


def finish(figure, path, lines):
    figure.text(0.01, 0.01, "\n".join(lines + [GENERATOR]), fontsize=7, color="0.3",
                ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of few colors keeps the antialiased curves well under the size limit
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", " ".join(lines + [GENERATOR]))
    image.save(path, optimize=True, pnginfo=text)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise plot_data.PlotDataError(f"{path} is {size} bytes, more than {SIZE_LIMIT}")
    print(f"{path}: {size // 1024} kB")


def limit_band(axes, half_width):
    axes.axhspan(-half_width, half_width, **BAND_STYLE)


# transfer, DNL and INL

def plot_transfer(data, path, footer):
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(WIDTH, HEIGHT),
                                                 gridspec_kw={"height_ratios": [1.2, 1, 1]})
    codes = np.arange(data["level"].shape[1])
    for level, dnl, inl in zip(data["level"], data["dnl"], data["inl"]):
        top.plot(codes, level * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
        middle.plot(codes[1:], dnl, color="tab:blue", linewidth=0.5, alpha=0.5)
        bottom.plot(codes, inl, color="tab:blue", linewidth=0.5, alpha=0.5)

    count = len(data["samples"])
    top.set_ylabel("v(OUTP) - v(OUTN)\n(mV)", fontsize=8)
    top.set_title(f"Static transfer at {data['corner']}, {count} mismatch samples", fontsize=10)
    for axes, name, worst in ((middle, "DNL", data["dnl_worst"]), (bottom, "INL", data["inl_worst"])):
        for limit in (-LIN_LIMIT_LSB, LIN_LIMIT_LSB):
            axes.axhline(limit, **LIMIT_STYLE)
        axes.plot(worst["code"], worst["lsb"], "o", color="tab:red", markersize=4)
        axes.annotate(f"{worst['lsb']:+.3f} LSB at code {worst['code']}, sample {worst['sample']}",
                      (worst["code"], worst["lsb"]), xytext=(8, -3 if worst["lsb"] < 0 else 3),
                      textcoords="offset points", fontsize=7, color="tab:red",
                      va="top" if worst["lsb"] < 0 else "bottom")
        axes.set_ylim(-0.7, 0.7)
        axes.set_ylabel(f"{name} (LSB)", fontsize=8)
    bottom.set_xlabel("code (the DNL at code c is that of the step from c - 1 to c)", fontsize=8)
    bottom.set_xlim(0, codes[-1])
    bottom.set_xticks(range(0, 64, 8))
    for axes in (top, middle, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, linewidth=0.5)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.2, hspace=0.12)
    finish(figure, path, footer)


# major-carry step

def plot_carry_step(data, path, footer):
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=(WIDTH, HEIGHT))
    for axes, direction in zip(panels, ("up", "down")):
        pair = None
        for corner, found in data.items():
            step = found[direction]
            pair = step["pair"]
            view = step["time"] <= SETTLE_VIEW
            axes.plot(step["time"][view] * 1e9, step["lsb"][view], color=COLORS[corner], linewidth=1.2,
                      label=f"{corner}, {step['settle'] * 1e9:.3f} ns")
            axes.axvline(step["settle"] * 1e9, color=COLORS[corner], linewidth=0.6, linestyle=":")
        limit_band(axes, 0.5)
        axes.axvline(SETTLE_LIMIT * 1e9, **LIMIT_STYLE)
        axes.text(SETTLE_LIMIT * 1e9 + 0.04, -3.4, "2 ns limit", fontsize=7, color="0.35")
        axes.set_title(f"code {pair[0]} to {pair[1]}", fontsize=10)
        axes.set_xlabel("time from the CLK edge (ns)", fontsize=8)
        axes.set_xlim(0, SETTLE_VIEW * 1e9)
        axes.legend(fontsize=7, title="settled within 0.5 LSB", title_fontsize=7, loc="lower right"
                    if direction == "down" else "upper right")
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, linewidth=0.5)
    panels[0].set_ylim(-3.6, 3.6)
    panels[0].set_ylabel("v(OUTP) - v(OUTN) from the final code (LSB)", fontsize=8)
    figure.suptitle("Major-carry step, 0.5 LSB band shaded", fontsize=10)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.22, wspace=0.06)
    finish(figure, path, footer)


# wake-up

def plot_wake(data, path, footer):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT),
                                         gridspec_kw={"width_ratios": [1, 1.3]})
    for (corner, temperature), curve in data.items():
        label = f"{corner}, {temperature} C, {curve['wake'] * 1e9:.1f} ns"
        for axes in (whole, zoom):
            axes.plot(curve["time"] * 1e9, curve["lsb"], color=COLORS[corner], linestyle=DASHES[temperature],
                      linewidth=1.0, label=label if axes is zoom else None)
        zoom.plot(curve["wake"] * 1e9, np.interp(curve["wake"], curve["time"], curve["lsb"]), "o",
                  color=COLORS[corner], markersize=3)
    for axes in (whole, zoom):
        limit_band(axes, 0.5)
        axes.axvline(WAKE_LIMIT * 1e9, **LIMIT_STYLE)
        axes.set_xlabel("time from the fall of PD (ns)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, linewidth=0.5)
    whole.set_xlim(-10, 265)
    whole.set_ylim(-33, 3)
    whole.set_ylabel("v(OUTP) - v(OUTN) from the level before PD (LSB)", fontsize=8)
    whole.set_title("code 63 held, PD released at 0 ns", fontsize=10)
    zoom.set_xlim(50, 265)
    zoom.set_ylim(-WAKE_ZOOM_LSB, WAKE_ZOOM_LSB)
    zoom.set_title("near the level, 0.5 LSB band shaded", fontsize=10)
    zoom.text(WAKE_LIMIT * 1e9 - 3, -1.35, "250 ns limit", fontsize=7, color="0.35", ha="right")
    zoom.legend(fontsize=7, title="within 0.5 LSB after", title_fontsize=7, loc="upper right", ncol=2)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.22, wspace=0.18)
    finish(figure, path, footer)


# model SFDR

def plot_sfdr(data, path, footer):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, (frequency, sfdr) in data.items():
        lowest, at = plot_data.lowest_sfdr(frequency, sfdr, SFDR_BAND_MHZ)
        axes.plot(frequency, sfdr, marker=MARKERS[corner], color=COLORS[corner], markersize=3.5, linewidth=1.0,
                  fillstyle="none",
                  label=f"{corner}, lowest to 60 MHz {lowest:.1f} dBc")
    axes.axhline(SFDR_LIMIT_DBC, **LIMIT_STYLE)
    axes.axvline(SFDR_BAND_MHZ, color="0.35", linestyle=":", linewidth=0.9)
    axes.text(2, SFDR_LIMIT_DBC + 0.5, "35 dBc limit", fontsize=7, color="0.35")
    axes.text(SFDR_BAND_MHZ + 1, 31, "60 MHz", fontsize=7, color="0.35")
    axes.set_xlim(0, 125)
    axes.set_ylim(30, 60)
    axes.set_xlabel("output frequency (MHz), 250 MS/s", fontsize=8)
    axes.set_ylabel("SFDR, DC to 125 MHz (dBc)", fontsize=8)
    axes.set_title("SFDR of full-scale sines, error model without mismatch", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3, linewidth=0.5)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.2)
    finish(figure, path, footer)


# captions

def print_captions(transfer, settle, wake, slowest_wake, spectrum):
    dnl, inl = transfer["dnl_worst"], transfer["inl_worst"]
    print(f"transfer: {len(transfer['samples'])} samples at {transfer['corner']}, worst DNL {dnl['lsb']:+.4f} LSB "
          f"at code {dnl['code']} (sample {dnl['sample']}), worst INL {inl['lsb']:+.4f} LSB at code "
          f"{inl['code']} (sample {inl['sample']}), carry DNL mean {transfer['carry_mean']:+.4f} sigma "
          f"{transfer['carry_sigma']:.4f} LSB, LSB {transfer['lsb_mv'].min():.3f} to "
          f"{transfer['lsb_mv'].max():.3f} mV")
    for corner, found in settle.items():
        print(f"carry step {corner}: 31 to 32 {found['up']['settle'] * 1e9:.3f} ns, peak "
              f"{found['up']['peak']:+.2f} LSB, 32 to 31 {found['down']['settle'] * 1e9:.3f} ns, peak "
              f"{found['down']['peak']:+.2f} LSB, LSB {found['lsb_mv']:.3f} mV")
    for (corner, temperature), curve in wake.items():
        print(f"wake {corner} {temperature} C: {curve['wake'] * 1e9:.1f} ns, overshoot "
              f"{curve['overshoot']:.4f} LSB, level {curve['level_v']:.4f} V")
    print(f"wake slowest: {slowest_wake[0]} {slowest_wake[1]} C")
    for corner, (frequency, sfdr) in spectrum.items():
        band = plot_data.lowest_sfdr(frequency, sfdr, SFDR_BAND_MHZ)
        whole = plot_data.lowest_sfdr(frequency, sfdr, np.inf)
        print(f"sfdr {corner}: lowest to 60 MHz {band[0]:.1f} dBc at {band[1]:.3f} MHz, lowest to "
              f"125 MHz {whole[0]:.1f} dBc at {whole[1]:.3f} MHz")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run with dac/, dac_array/ and record.txt")
    parser.add_argument("--name", required=True, help="name of the run in the footers")
    parser.add_argument("--spectrum", nargs="+", required=True, metavar="CORNER=FOLDER",
                        help="make spectrum's run folder at each corner")
    parser.add_argument("--spectrum-name", required=True, help="command and commit of the spectrum runs")
    parser.add_argument("--corner", default="slow_cold", help="corner of the transfer figure")
    parser.add_argument("-o", "--output", default="doc")
    args = parser.parse_args(argv[1:])
    if not args.name.strip() or not args.spectrum_name.strip():
        parser.error("the run names must not be empty")

    output = Path(args.output)
    try:
        folders = dict(item.split("=", 1) for item in args.spectrum if "=" in item)
        if len(folders) != len(args.spectrum):
            raise plot_data.PlotDataError("--spectrum takes CORNER=FOLDER")
        record = plot_data.run_record(args.run)
        run = run_footer(args.name, args.run, record)

        transfer = plot_data.transfer(args.run, args.corner)
        settle, settle_source = plot_data.settle_runs(args.run)
        wake, slowest_wake, wake_source = plot_data.wake_runs(args.run)
        spectrum, spectrum_source = plot_data.spectrum(folders)

        plot_transfer(transfer, output / "transfer.png", [
            run, f"lin bench, {len(transfer['samples'])} mismatch samples at {args.corner}, "
            f"core with the {transfer['source']} (capacitance only), other blocks as schematics."])
        plot_carry_step(settle, output / "carry_step.png", [
            run, f"settle bench of the dac_array configuration, macro with the {settle_source} "
            "(capacitance only), other blocks as schematics, no mismatch."])
        plot_wake(wake, output / "wake.png", [
            run, f"wake bench, macro with the {wake_source} (capacitance only), other blocks as schematics, "
            "no mismatch."])
        plot_sfdr(spectrum, output / "sfdr_frequency.png", [
            f"Error model, from {args.spectrum_name} ({', '.join(str(folder) for folder in folders.values())}).",
            f"Model parameters from one transistor run of the sfdr bench at each corner, macro with the "
            f"{spectrum_source}, without mismatch."])
        print_captions(transfer, settle, wake, slowest_wake, spectrum)
    except plot_data.PlotDataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
