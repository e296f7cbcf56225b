import argparse
import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cli, wrdata
from .waveform import crossings, levels

SUM_CLOCKS = 1024
SUM_BITS = 12
LEVELS = {"minus": -0.5, "zero": 0.0, "plus": 0.5}
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEXT = {
    "tt": "tt, 1.8 V, 27 C, typical passives",
    "ss_cold": "ss, 1.71 V, -20 C, high passives",
    "ff_hot": "ff, 1.89 V, 85 C, low passives",
}
LOGIC_MARGIN = 0.2  # fraction of the clock swing either side of its middle that reads as no valid level
PERIOD_TOLERANCE = 0.02


class DecodeError(ValueError):
    pass


# CLOCK

def clock_samples(table, clk):
    """Rising edges of clk and the falling edge after each, where every output launched at that
    rising edge is held stable until the next one. Returns the rising edges, the sample times and
    the clock's low and high levels."""
    time_axis = table.scale
    clock = table.real(clk)
    try:
        low, high = levels(clock)
    except ValueError:
        raise DecodeError(f"{table.path}: {clk} has no two levels") from None
    middle = 0.5 * (low + high)
    rises = crossings(time_axis, clock, middle, +1)
    falls = crossings(time_axis, clock, middle, -1)
    if len(rises) < 3:
        raise DecodeError(f"{table.path}: fewer than three rising edges on {clk}")

    following = np.searchsorted(falls, rises, side="right")
    complete = following < len(falls)
    rises, following = rises[complete], following[complete]
    samples = falls[following]
    if np.any(samples[:-1] >= rises[1:]):
        raise DecodeError(f"{table.path}: two rising edges on {clk} without a falling edge between them")

    periods = np.diff(rises)
    period = float(np.median(periods))
    worst = float(np.max(np.abs(periods / period - 1)))
    if worst > PERIOD_TOLERANCE:
        raise DecodeError(f"{table.path}: the period of {clk} varies by {100 * worst:.1f}% (missing or extra edges)")
    return rises, samples, low, high


def logic_levels(table, name, times, low, high):
    """Levels of a logic signal at the given times, and a flag for each one that is undecided."""
    value = np.interp(times, table.scale, table.real(name))
    middle = 0.5 * (low + high)
    undecided = np.abs(value - middle) < LOGIC_MARGIN * (high - low)
    return value > middle, undecided


# DECODE

def decode(table, clk="v(clk)", sdo="v(sdo)", frame="v(frame)", up="v(up)", dn="v(dn)",
           sum_clocks=SUM_CLOCKS, bits=SUM_BITS):
    """The sum shifted out on sdo, and the same sum counted from up and dn.

    Each rising edge launches one level of frame and sdo and decides one code, and all three are
    read at the falling edge after it. The tester reads the same level at the next rising edge.
    The logic sums the codes decided from sum_clocks + 1 to 2 edges before the edge that launches
    the first bit.
    """
    rises, samples, low, high = clock_samples(table, clk)

    framed, undecided = logic_levels(table, frame, samples, low, high)
    if np.any(undecided):
        at = samples[np.argmax(undecided)]
        raise DecodeError(f"{table.path}: {frame} is between logic levels at {at:.6g} s")
    if not np.any(framed):
        raise DecodeError(f"{table.path}: no frame, {frame} is never high at a clock edge")
    starts = np.flatnonzero(np.diff(framed.astype(int)) == 1) + 1
    ends = np.flatnonzero(np.diff(framed.astype(int)) == -1) + 1
    if framed[0]:
        raise DecodeError(f"{table.path}: {frame} is high at the first clock edge of the run")
    if framed[-1]:
        raise DecodeError(f"{table.path}: {frame} is still high at the last clock edge of the run")
    if len(starts) != 1:
        raise DecodeError(f"{table.path}: {frame} is high {len(starts)} times, not once")
    first, length = int(starts[0]), int(ends[0] - starts[0])
    if length != bits:
        raise DecodeError(f"{table.path}: {frame} is high for {length} clocks, not {bits}")

    window = slice(first, first + bits)
    levels_read, undecided = logic_levels(table, sdo, samples[window], low, high)
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise DecodeError(f"{table.path}: bit {bits - 1 - index} on {sdo} is between logic levels "
                          f"at {samples[window][index]:.6g} s")
    value = 0
    for bit in levels_read:
        value = 2 * value + int(bit)
    if levels_read[0]:
        value -= 1 << bits

    # CROSS-CHECK FROM THE CODES
    begin, end = first - sum_clocks - 1, first - 1
    if begin < 0:
        raise DecodeError(f"{table.path}: the run holds only {first} clocks before the frame, "
                          f"{sum_clocks + 1} are needed for the count")
    up_level, up_undecided = logic_levels(table, up, samples[begin:end], low, high)
    dn_level, dn_undecided = logic_levels(table, dn, samples[begin:end], low, high)
    if np.any(up_undecided | dn_undecided):
        at = samples[begin:end][np.argmax(up_undecided | dn_undecided)]
        raise DecodeError(f"{table.path}: {up} or {dn} is between logic levels at {at:.6g} s")
    counted = int(np.sum(up_level.astype(int) - dn_level.astype(int)))

    return {
        "sum": value,
        "counted": counted,
        "difference": value - counted,
        "frame_start_s": float(rises[first]),
        "window_start_s": float(rises[begin]),
    }


def gain_offset(minus, zero, plus, sum_clocks=SUM_CLOCKS, step=LEVELS["plus"] - LEVELS["minus"]):
    """Gain and offset (in full scale) from the sums at -0.5, 0 and +0.5 of full scale."""
    gain = (plus - minus) / (sum_clocks * step)
    offset = zero / sum_clocks
    return gain, offset


# RUNS

def run_folder(build, corner, level):
    return Path(build) / f"{corner}_{level}"


def simulate(config, build, corner, level):
    folder = run_folder(build, corner, level)
    command = ["signoff", "sim", config, "testmode", "--corner", corner,
               "--at", f"level={LEVELS[level]}", "--out", str(folder)]
    began = time.monotonic()
    process = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - began) / 60
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff_sim.log").write_text(process.stdout + process.stderr)
    (folder / "minutes.txt").write_text(f"{minutes:.1f}\n")
    (folder / "exit.txt").write_text(f"{process.returncode}\n")
    print(f"{corner} {level}: exit {process.returncode} after {minutes:.1f} min", flush=True)
    return process.returncode


def record(build, corner, level):
    """The wrdata file of one run that signoff passed; it lies under spec/testmode/<point>/."""
    folder = run_folder(build, corner, level)
    status, log = folder / "exit.txt", folder / "signoff_sim.log"
    if not status.exists() or not log.exists():
        raise DecodeError(f"{folder}: no run")
    if status.read_text().strip() != "0":
        said = log.read_text().strip().splitlines()
        raise DecodeError(f"{folder}: signoff sim failed: {said[0] if said else 'no output'}")
    found = sorted(folder.glob("spec/testmode/*/testmode.txt"))
    if len(found) != 1:
        raise DecodeError(f"{folder}: {len(found)} testmode.txt files, expected 1")
    return found[0]


def minutes_of(build, corner, level):
    path = run_folder(build, corner, level) / "minutes.txt"
    return float(path.read_text()) if path.exists() else None


def collect(build, corners):
    results, failures = {}, []
    for corner in corners:
        for level in LEVELS:
            try:
                results[corner, level] = decode(wrdata.read(record(build, corner, level)))
            except ValueError as error:
                failures.append(f"{corner} {level}: {error}")
    return results, failures


# REPORT

def source():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise OSError("git could not name the commit")
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


def corner_table(results, corner):
    sums = {level: results[corner, level]["sum"] for level in LEVELS}
    gain, offset = gain_offset(sums["minus"], sums["zero"], sums["plus"])
    row = lambda key: " | ".join(str(results[corner, level][key]) for level in LEVELS)
    return [
        "| | -0.5 FS | 0 | +0.5 FS |",
        "|---|---|---|---|",
        f"| Sum read from sdo | {row('sum')} |",
        f"| Count of up - dn | {row('counted')} |",
        "",
        "| Gain | Offset (% FS) |",
        "|---|---|",
        f"| {gain:.4f} | {100 * offset:+.3f} |",
        "",
    ]


def write(path, build, corners, results, failures):
    times = [minutes for corner in corners for level in LEVELS
             if (minutes := minutes_of(build, corner, level)) is not None]
    text = [
        "# Test mode",
        "",
        "The production tester reaches the modulator through its test mode. It drives tstp and tstn "
        "with a DC level and raises test. The test-mode logic then sums up - dn over 1024 clocks and "
        "shifts the sum out on sdo as a 12-bit two's-complement number, MSB first, while frame is "
        "high for 12 clocks. The tester applies -0.5, 0 and +0.5 of full scale (tstp - tstn = -0.3, "
        "0 and +0.3 V around VCM) and derives two figures from the three sums:",
        "",
        "- gain = (S+ - S-) / 1024, which is 1 for ideal sums of -512 and +512,",
        "- offset = S0 / 1024 of full scale, untrimmed.",
        "",
        "## Runs",
        "",
        "Every figure in this note comes from the transistor modulator with the extracted core, joined "
        "to the logic (`logic/testmode.sv`) in Icarus through ngspice's d_cosim. The note was written "
        f"by `make testmode` on {datetime.date.today().isoformat()} from {source()}, outside CI.",
        "",
        "- We run `benches/testmode.sp` through `signoff sim testmode/testmode.toml testmode`, once "
        "for each sign-off corner and level, nine runs in all.",
        "- Each run holds rst_n low for four clocks and raises test four clocks after the release. "
        "It stops at 17.5 us (1,120 clocks), after the frame has ended.",
        "- The test levels are applied through 100 Ohm sources. Supplies, references, clock, bias, "
        "bank codes and loads are those of the function deck.",
        "- The decode reads frame, sdo, up and dn at the falling clock edge, where the logic holds "
        "them stable. That is the level the tester captures at the next rising edge.",
        "- As a cross-check, the decode counts up - dn from the comparator outputs over the same "
        "1024 clocks. The count must equal the sum.",
    ]
    if times:
        spread = f"{min(times):.0f}" if round(min(times)) == round(max(times)) else f"{min(times):.0f} to {max(times):.0f}"
        text.append(f"- One run took {spread} minutes on one thread.")
    text.append("")
    for corner in corners:
        text += [f"## {corner}", "", f"Corner {CORNER_TEXT.get(corner, corner)}.", ""]
        if all((corner, level) in results for level in LEVELS):
            text += corner_table(results, corner)
        else:
            text += ["No figures, because a run failed (see below).", ""]
    if failures:
        text += ["## Failed runs", ""] + [f"- {failure}" for failure in failures] + [""]
    Path(path).write_text("\n".join(text).rstrip("\n") + "\n")


def check(results, failures):
    """Non-zero when a run failed or a sum differs from its own count."""
    wrong = [f"{corner} {level}: sum {result['sum']}, counted {result['counted']}"
             for (corner, level), result in results.items() if result["difference"]]
    for line in failures + wrong:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failures or wrong else 0


# COMMANDS

def command_decode(args):
    result = decode(wrdata.read(args.data), args.clk, args.sdo, args.frame, args.up, args.dn,
                    args.sum_clocks, args.bits)
    cli.emit({name: result[name] for name in ("sum", "counted", "difference")})


def command_run(args):
    jobs = [(corner, level) for corner in args.corners for level in LEVELS]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        list(pool.map(lambda job: simulate(args.config, args.build, *job), jobs))
    return command_report(args)


def command_report(args):
    results, failures = collect(args.build, args.corners)
    write(args.out, args.build, args.corners, results, failures)
    for corner in args.corners:
        if all((corner, level) in results for level in LEVELS):
            sums = [results[corner, level]["sum"] for level in LEVELS]
            gain, offset = gain_offset(*sums)
            print(f"{corner}: sums {sums[0]} {sums[1]} {sums[2]}, gain {gain:.4f}, offset {100 * offset:+.3f}% FS")
    return check(results, failures)


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.testmode", description="Test-mode runs and their decode.")
    sub = p.add_subparsers(dest="command", required=True)

    one = sub.add_parser("decode", help="decode one run's wrdata file and print its sums")
    one.add_argument("data")
    one.add_argument("--clk", default="v(clk)")
    one.add_argument("--sdo", default="v(sdo)")
    one.add_argument("--frame", default="v(frame)")
    one.add_argument("--up", default="v(up)")
    one.add_argument("--dn", default="v(dn)")
    one.add_argument("--sum-clocks", type=int, default=SUM_CLOCKS)
    one.add_argument("--bits", type=int, default=SUM_BITS)
    one.set_defaults(handler=command_decode)

    for name, handler, text in (("run", command_run, "simulate every corner and level, then report"),
                                ("report", command_report, "report the runs already in the build folder")):
        many = sub.add_parser(name, help=text)
        many.add_argument("--config", default="testmode/testmode.toml")
        many.add_argument("--build", default="build/testmode/runs")
        many.add_argument("--corners", nargs="+", default=CORNERS)
        many.add_argument("--workers", type=int, default=9, help="signoff sim runs at once")
        many.add_argument("--out", default="doc/testmode.md")
        many.set_defaults(handler=handler)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    status = args.handler(args)
    if status:
        raise SystemExit(status)


if __name__ == "__main__":
    sys.exit(cli.run(main))
