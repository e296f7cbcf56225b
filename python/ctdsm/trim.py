import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cli, resonance, wrdata

CODES = range(16)
TABLE_KEYS = {0: "typical", 1: "high", -1: "low"}
TABLE_LINE = re.compile(r"^\.param\s+code_(typical|high|low)\s*=\s*(\S+)\s*$")


def read_table(path):
    """Bank codes of the table by passive corner name (typical, high, low)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    codes = {}
    for line in text.splitlines():
        match = TABLE_LINE.match(line.strip())
        if not match:
            if line.strip().lower().startswith(".param code_"):
                raise ValueError(f"{path}: unreadable table line '{line.strip()}'")
            continue
        name, value = match.groups()
        if name in codes:
            raise ValueError(f"{path}: code_{name} is given twice")
        if not re.fullmatch(r"\d+", value) or int(value) not in CODES:
            raise ValueError(f"{path}: code_{name} = {value} is not a code from 0 to 15")
        codes[name] = int(value)
    missing = [name for name in TABLE_KEYS.values() if name not in codes]
    if missing:
        raise ValueError(f"{path}: no code_{', code_'.join(missing)}")
    return codes


def write_table(path, codes):
    """Replace the code lines of the table, keeping the rest of the file."""
    read_table(path)
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        match = TABLE_LINE.match(line.strip())
        if match:
            lines[index] = f".param code_{match.group(1)} = {codes[match.group(1)]}"
    Path(path).write_text("\n".join(lines) + "\n")


def nearest_code(results, target_hz):
    """Code whose resonance lies nearest the target; fails at either end of the range.

    results maps every code to its fitted f0 and q. A best code of 0 or 15 may
    hide a resonance that lies outside the bank's range, so it is refused.
    """
    missing = [code for code in CODES if code not in results]
    if missing:
        raise ValueError(f"no resonance for codes {missing}")
    best = min(CODES, key=lambda code: abs(results[code]["f0"] - target_hz))
    if best in (CODES[0], CODES[-1]):
        raise ValueError(
            f"the nearest resonance is at code {best} ({results[best]['f0'] / 1e6:.4f} MHz), "
            "the end of the bank range"
        )
    return best


def fit_codes(folder, num, den, span):
    results = {}
    for code in CODES:
        table = wrdata.read(Path(folder) / f"trim_{code}.txt")
        results[code] = resonance.fit_resonance(table.scale, table.get(num) / table.get(den), span, unstable=True)
    return results


def search(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cell netlist")
    rc_corner = int(round(float(os.environ.get("SIGNOFF_RC_CORNER", "nan"))))
    if rc_corner not in TABLE_KEYS:
        raise ValueError(f"rc_corner {rc_corner} has no entry in the code table")

    root = Path.cwd()
    body = (root / args.deck).read_text().splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}"]
    deck += [f".include {root / name}" for name in args.include]
    deck += body[1:]
    run = folder / "trim.sp"
    run.write_text("\n".join(deck) + "\n")
    for code in CODES:
        (folder / f"trim_{code}.txt").unlink(missing_ok=True)
    process = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise ValueError(f"ngspice exited with {process.returncode}, see {folder / 'trim.log'}")

    results = fit_codes(folder, args.num, args.den, args.span)
    best = nearest_code(results, args.target_mhz * 1e6)
    table = read_table(root / args.table)
    cli.emit({
        "code": best,
        "f0_mhz": results[best]["f0"] / 1e6,
        "q": results[best]["q"],
        "table_error_codes": abs(best - table[TABLE_KEYS[rc_corner]]),
    })


def found_code(path):
    """The one 'code = N' line that a search printed into its log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    codes = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == "code"]
    if len(codes) != 1:
        raise ValueError(f"{path}: {len(codes)} 'code =' lines, one expected")
    if not re.fullmatch(r"\d+", codes[0]) or int(codes[0]) not in CODES:
        raise ValueError(f"{path}: code {codes[0]} is not a code from 0 to 15")
    return int(codes[0])


def write(args):
    write_table(args.table, {name: found_code(getattr(args, name)) for name in ("typical", "high", "low")})


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.trim", description="Bank-code trim search and its table.")
    sub = p.add_subparsers(dest="action", required=True)
    s = sub.add_parser("search", help="run the search at the corner that signoff sets")
    s.add_argument("--deck", default="benches/trim.sp")
    s.add_argument("--include", action="append", default=[], help="project netlist for the deck, from the root")
    s.add_argument("--table", default="top/bank_codes.spice")
    s.add_argument("--target-mhz", type=float, default=0.577)
    s.add_argument("--num", default="v(xdut.von) - v(xdut.vop)")
    s.add_argument("--den", default="v(inp) - v(inn)")
    s.add_argument("--span", type=float, default=3.0)
    s.set_defaults(run=search)
    w = sub.add_parser("write", help="write the codes that the searches found into the table")
    w.add_argument("--table", default="top/bank_codes.spice")
    for name in ("typical", "high", "low"):
        w.add_argument(f"--{name}", required=True, help=f"log of the search at the {name} passive corner")
    w.set_defaults(run=write)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    sys.exit(cli.run(main))
