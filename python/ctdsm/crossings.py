import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cli, trim

CROSSINGS = ["slow_cold", "fast_hot_low_supply", "slow_cold_passives_low", "fast_hot_passives_high"]
CODED_BENCHES = ["loop", "cmloop", "startup"]
BLOCK_BENCHES = ["comparator", "dac", "inmux"]
OFFSET_CORNERS = ["tt", "ss_cold", "ff_hot"]
PASSIVES = {"slow_cold": "typical", "fast_hot_low_supply": "typical",
            "slow_cold_passives_low": "low", "fast_hot_passives_high": "high"}
FIGURE = re.compile(r"(\w+)=([^,]+)")
HIGH_CODE_TEXT = """* Highest bank code that the trim search found at any corner crossing, for the
* loop bench's second run. Written by `make crossings` (python -m ctdsm.crossings)
* from {source}; do not edit by hand.
.param code_crossing_high = {code}
"""


def simulate(config, bench, corner, folder, extra=()):
    """One signoff sim; returns its figure lines, or the failure it printed."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), *extra]
    process = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in process.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    broken = [line for line in lines if not FIGURE.search(line.partition(": ")[2])]
    if broken:
        return None, broken[0].partition(": ")[2]
    if process.returncode != 0 or not lines:
        text = (process.stdout + process.stderr).strip().splitlines()
        return None, text[-1] if text else f"exit {process.returncode}"
    return lines, None


def figures(lines):
    found = {}
    for line in lines:
        head, _, body = line.partition(": ")
        label = "mismatch " if head.endswith("mismatch") else ""
        for name, value in FIGURE.findall(body):
            found[label + name] = value.strip()
    return found


def crossing(args, table, corner):
    """The trim search at one crossing, then each block's bench there."""
    out = Path(args.build) / corner
    rows = []
    lines, failure = simulate(args.config, "trim", corner, out / "trim")
    found_code = None
    if failure:
        code = table[PASSIVES[corner]]
        rows.append((corner, "trim", f"failed: {failure}; benches run at the table code {code}"))
    else:
        found = figures(lines)
        code = found_code = int(float(found["code"]))
        rows.append((corner, "trim", {k: v for k, v in found.items() if k != "table_error_codes"}))
    for bench in CODED_BENCHES + BLOCK_BENCHES:
        extra = ["--at", f"code={code}"] if bench in CODED_BENCHES else []
        lines, failure = simulate(args.config, bench, corner, out / bench, extra)
        rows.append((corner, bench, f"failed: {failure}" if failure else figures(lines)))
    return rows, found_code


def offset(args, corner):
    lines, failure = simulate(args.config, "comparator_offset", corner, Path(args.build) / corner / "offset",
                              ["--samples", str(args.samples)])
    if failure:
        return corner, "comparator_offset", f"failed: {failure}"
    found = figures(lines)
    return corner, "comparator_offset", {k[len("mismatch "):]: v for k, v in found.items() if k.startswith("mismatch ")}


def tables(rows, first_column):
    """One table a bench, a column a figure; a failed run becomes a line under its table."""
    benches = list(dict.fromkeys(bench for _, bench, _ in rows))
    text = []
    for bench in benches:
        mine = [(corner, result) for corner, name, result in rows if name == bench]
        columns = list(dict.fromkeys(k for _, result in mine if isinstance(result, dict) for k in result))
        text += ["", f"### {bench}", ""]
        if columns:
            text.append("| " + " | ".join([first_column] + columns) + " |")
            text.append("|" + "---|" * (len(columns) + 1))
            for corner, result in mine:
                if isinstance(result, dict):
                    text.append("| " + " | ".join([corner] + [result.get(k, "") for k in columns]) + " |")
            text.append("")
        text += [f"- {corner}: {result}" for corner, result in mine if not isinstance(result, dict)]
    return text


def run(args):
    table = trim.read_table(args.table)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        crossings = [pool.submit(crossing, args, table, corner) for corner in CROSSINGS]
        offsets = [pool.submit(offset, args, corner) for corner in OFFSET_CORNERS]
        results = [job.result() for job in crossings]
        rows = [row for found_rows, _ in results for row in found_rows]
        write(args, rows, [job.result() for job in offsets])
    codes = {corner: code for corner, (_, code) in zip(CROSSINGS, results)}
    write_high_code(args.high_code, codes, source_name())


def highest_code(codes):
    """Highest code the searches found; every crossing must have found one."""
    failed = [corner for corner, code in codes.items() if code is None]
    if failed or not codes:
        raise ValueError(f"no trim code at {', '.join(failed) or 'any crossing'}, so the highest code is unknown")
    return max(codes.values())


def write_high_code(path, codes, source):
    Path(path).write_text(HIGH_CODE_TEXT.format(source=source, code=highest_code(codes)))


def source_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def write(args, rows, offsets):
    source = source_name()
    text = [
        "# Corner crossings",
        "",
        f"Written by `make crossings` (python -m ctdsm.crossings) on {datetime.date.today().isoformat()} "
        f"from {source}, with the cells of `{args.config}`: the loop-filter core from its extraction, the "
        "comparators, the DAC and the input mux from their schematics. One run each, outside CI.",
        "",
        "The crossings are slow and cold (ss, 1.71 V, -20 C, typical passives), fast and hot at low supply "
        "(ff, 1.71 V, 85 C, typical passives), slow and cold with low passives, and fast and hot "
        "(ff, 1.89 V, 85 C) with high passives. The loop, cmloop and startup benches run with the code "
        "that the trim search finds at that crossing.",
    ]
    text += tables(rows, "Crossing")
    text += [
        "",
        "## Comparator offset",
        "",
        f"{args.samples} mismatch samples of the comparator's characterisation deck at each sign-off corner "
        "(least..greatest and sigma).",
    ]
    text += tables(offsets, "Corner")
    Path(args.out).write_text("\n".join(text) + "\n")


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.crossings", description="Corner crossings record.")
    p.add_argument("--config", default="crossings/crossings.toml")
    p.add_argument("--table", default="top/bank_codes.spice")
    p.add_argument("--build", default="build/crossings")
    p.add_argument("--samples", type=int, default=20)
    p.add_argument("--workers", type=int, default=7, help="signoff sim runs at once")
    p.add_argument("--out", default="doc/crossings.md")
    p.add_argument("--high-code", default="top/loop_code.spice", help="include that the loop bench reads")
    return p


def main(argv=None):
    run(parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(cli.run(main))
