import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def capacitors(text, cell):
    """Capacitor elements (a, b, farads) of one subcircuit of an extracted netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = False
    elements = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without two nets and a value: {line!r}")
        elements.append((words[1], words[2], spice_number(words[3])))
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return elements


def net_totals(elements):
    totals = {}
    for a, b, value in elements:
        if a == b:
            continue
        totals[a] = totals.get(a, 0.0) + value
        totals[b] = totals.get(b, 0.0) + value
    return totals


def coupling(elements, a, b):
    return sum(value for x, y, value in elements if {x, y} == {a, b})


def pair_figures(elements, pairs):
    """Total capacitance of each half, their difference and the coupling across the pair, in F."""
    totals = net_totals(elements)
    figures = {}
    for name, positive, negative in pairs:
        for net in (positive, negative):
            if net not in totals:
                raise ValueError(f"net {net} of pair {name} carries no capacitor")
        figures[name] = {
            "positive": totals[positive],
            "negative": totals[negative],
            "imbalance": abs(totals[positive] - totals[negative]),
            "coupling": coupling(elements, positive, negative),
        }
    return figures


def worst(figures):
    name = max(figures, key=lambda key: figures[key]["imbalance"])
    return name, figures[name]["imbalance"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ctdsm.imbalance")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=3, action="append", required=True, metavar=("NAME", "POSITIVE", "NEGATIVE"))
    args = parser.parse_args(argv)

    with open(args.netlist) as handle:
        text = handle.read()
    figures = pair_figures(capacitors(text, args.cell), args.pair)

    for name, positive, negative in args.pair:
        values = figures[name]
        print(f"{name}_p_fF = {values['positive'] * 1e15:.4f}")
        print(f"{name}_n_fF = {values['negative'] * 1e15:.4f}")
        print(f"{name}_imbalance_fF = {values['imbalance'] * 1e15:.4f}")
        print(f"{name}_coupling_fF = {values['coupling'] * 1e15:.4f}")
    name, value = worst(figures)
    print(f"worst_pair: {name}")
    print(f"imbalance_fF = {value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
