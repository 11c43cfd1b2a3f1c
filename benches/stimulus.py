#!/usr/bin/env python3
"""PWL clock and data sources for the transient benches, written to build/stim/BENCH.inc."""
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import dac_model  # noqa: E402

PERIOD = 4e-9
EDGE = 50e-12

# lin steps the core through every code and reads each at the end of its hold;
# 40 ns settles the outputs to within 2 uV of the operating point
STATIC_HOLD = 40e-9

# codes per clock period; each is set up half a period before its rising edge
SEQUENCES = {
    "func": [0, 0, 0, 63, 63, 63] + list(range(64)) + [31, 32, 31, 32, 15, 16, 47, 48, 0, 63, 0, 63],
    "settle": [0, 0, 0, 63, 63, 63] + [31] * 4 + [32] * 4 + [31] * 4 + [32] * 4 + [31] * 4,
    "power": [0, 63] * 14,
    # two periods of each static code and three of full-scale toggling, where four and
    # six gave the same ve_min and vce_max within 0.01 % at tt, -40 and 85 C, 1.71 and 1.89 V
    "hdrm": [0] * 2 + [63] * 2 + [0, 63] * 3 + [31, 32] * 3,
    # each bit set alone for a period and cleared again, then full scale and zero, each
    # held a second period with a test current drawn from the output that carries no bit
    "sfdr": [0] + [code for bit in range(6) for code in (1 << bit, 0)] + [63, 63, 0, 0],
}

# periods of the sfdr sequence with a test current, and the output that it is drawn from
SFDR_TESTS = {14: "p", 16: "n"}

# 51 periods give hdrm's power-down run with moving data 50 clock edges, 200 ns of codes 0 and 63
MOVING_PERIODS = 51


# tone plays the last TONE_WARMUP codes of its record ahead of the record itself, so the
# output is periodic from the first clock edge of the record
TONE_HZ = 60.5e6
TONE_RECORD = 128
TONE_WARMUP = 16


def func_codes():
    draw = random.Random(20261219)
    return SEQUENCES["func"] + [draw.randrange(64) for _ in range(16)] + [0, 0]


def tone_codes():
    record, _ = dac_model.coherent_codes(TONE_HZ, TONE_RECORD, 1 / PERIOD)
    record = [int(code) for code in record]
    return record[-TONE_WARMUP:] + record


def pwl(levels, delay, step=PERIOD):
    """PWL points for a sequence of 0/1 levels that change every step, at delay + n * step."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = delay + index * step
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    return " ".join(f"{time:.6e} {{vddd*{level}}}" for time, level in points)


def clock(periods, held):
    """Rising edges at n * PERIOD; a held clock stays low after the last period."""
    if not held:
        return f"pulse(0 {{vddd}} {PERIOD:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    levels = [0] + [1, 0] * periods
    return f"pwl({pwl(levels, PERIOD / 2, PERIOD / 2)})"


def deck_lines(codes, held=False, moving=False):
    """Clock and data sources; with moving, each sits on a source of moving_lines and is
    silenced when the parameter moving is 1."""
    below = "{}_mv" if moving else "0"
    lines = [f"* {len(codes)} periods of {PERIOD * 1e9:g} ns, written by benches/stimulus.py",
             f".param stim_end={len(codes) * PERIOD:.4e}",
             f"vclk_in clk_in {below.format('clk')} {clock(len(codes), held)}"]
    for bit in range(5, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vd{bit}_in d{bit}_in {below.format(f'd{bit}')} pwl({pwl(levels, -PERIOD / 2)})")
    if moving:
        lines = [line.replace("{vddd*", "{vddd*(1-moving)*") for line in lines]
    return lines


def moving_lines(periods=MOVING_PERIODS):
    """Clock and codes 0 and 63 in turn from the first edge, on while the parameter moving is 1."""
    high = PERIOD / 2 - EDGE
    lines = [f"* clock and codes 0 and 63 in turn, {periods} periods",
             f".param moving=0 move_end={periods * PERIOD:.4e}",
             f"vclk_mv clk_mv 0 pulse(0 {{vddd*moving}} {PERIOD:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})"]
    for bit in range(5, -1, -1):
        lines.append(f"vd{bit}_mv d{bit}_mv 0 pulse(0 {{vddd*moving}} {PERIOD / 2:.4e} {EDGE:.4e} "
                     f"{EDGE:.4e} {PERIOD - EDGE:.4e} {2 * PERIOD:.4e})")
    return lines


def static_lines(hold=STATIC_HOLD):
    """Driver-input levels of the core for codes 0 to 63, each held for hold seconds."""
    codes = list(range(64))
    lines = [f"* codes 0 to 63, {hold * 1e9:g} ns each, written by benches/stimulus.py",
             f".param stim_end={len(codes) * hold:.4e}"]
    for bit in range(5, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vin{bit} in{bit} 0 pwl({pwl(levels, 0.0, hold)})")
        lines.append(f"vinb{bit} inb{bit} 0 pwl({pwl([1 - level for level in levels], 0.0, hold)})")
    return lines


# agree holds codes 63 and 0 once more after the 64 codes, drawing a test current from
# each output in turn: from the output that carries no bit it gives the load resistance,
# from the one that carries them all it gives the bits' output conductance as well
TEST_CURRENT = 50e-6
TEST_PHASES = [(63, "p"), (63, "n"), (0, "n"), (0, "p")]


def agree_lines(hold=STATIC_HOLD):
    """Driver-input levels for codes 0 to 63 and the test phases, and the test currents."""
    codes = list(range(64)) + [code for code, _ in TEST_PHASES]
    lines = [f"* codes 0 to 63, then 63, 63, 0 and 0 with a test current, {hold * 1e9:g} ns each, "
             "written by benches/stimulus.py",
             f".param stim_end={len(codes) * hold:.4e} test_current={TEST_CURRENT:g}"]
    for bit in range(5, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vin{bit} in{bit} 0 pwl({pwl(levels, 0.0, hold)})")
        lines.append(f"vinb{bit} inb{bit} 0 pwl({pwl([1 - level for level in levels], 0.0, hold)})")
    for side in "pn":
        drawn = [0] * 64 + [int(output == side) for _, output in TEST_PHASES]
        points = pwl(drawn, 0.0, hold).replace("vddd", "test_current")
        lines.append(f"itest{side} out{side} 0 pwl({points})")
    return lines


def test_lines(codes, tests):
    """Test current sources that draw TEST_CURRENT from an output in the periods given."""
    lines = [f".param test_current={TEST_CURRENT:g}"]
    for side in "pn":
        drawn = [int(tests.get(period) == side) for period in range(len(codes))]
        points = pwl(drawn, 0.0).replace("vddd", "test_current")
        lines.append(f"itest{side} out{side} 0 pwl({points})")
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] not in SEQUENCES and argv[1] not in ("lin", "agree", "tone"):
        sys.exit("usage: stimulus.py BENCH OUTPUT")
    if argv[1] in ("lin", "agree"):
        lines = static_lines() if argv[1] == "lin" else agree_lines()
        Path(argv[2]).write_text("\n".join(lines) + "\n")
        return
    if argv[1] == "func":
        codes = func_codes()
    elif argv[1] == "tone":
        codes = tone_codes()
    else:
        codes = SEQUENCES[argv[1]]

    # hdrm's clock stays low after its last period; its power-down points are
    # operating points, which see the clock and data at their levels at time zero
    lines = deck_lines(codes, held=argv[1] == "hdrm", moving=argv[1] == "hdrm")
    if argv[1] == "hdrm":
        lines += moving_lines()
    if argv[1] == "sfdr":
        lines += test_lines(codes, SFDR_TESTS)
    Path(argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
