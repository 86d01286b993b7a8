"""Writes the README's table of results from a signoff run (generator of that table).

Reads build/signoff/ocova/spec/values.csv (what `signoff run signoff/ocova.toml` leaves),
the locked limits (signoff/ocova.limits.toml), the project's own rows (signoff/ocova.toml)
and signoff/pending, and replaces the text
between the README's results markers with one row per specification row: its limit, the
value at each corner (the worst sample where a row runs a mismatch run), and its status.
Usage: python3 doc/results_table.py --run "WORDS NAMING THE RUN" [--values CSV] [--readme FILE]
(FILE is README.md by default; doc/datasheet.md holds the same markers.)
Fails when the values file is missing, or a row or corner of the limits has no value and is
not on signoff/pending.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def worst(values, spec):
    """The value nearest its bound: the least for a lower bound, the greatest for an upper
    one, and for a range the one closest to either end."""
    if "min" in spec and "max" in spec:
        return min(values, key=lambda x: min(x - spec["min"], spec["max"] - x))
    if "min" in spec:
        return min(values)
    return max(values)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--values", default="build/signoff/ocova/spec/values.csv")
    ap.add_argument("--readme", default="README.md")
    a = ap.parse_args()
    limits = tomllib.loads(Path("signoff/ocova.limits.toml").read_text())
    own = tomllib.loads(Path("signoff/ocova.toml").read_text())
    corners = [c["name"] for c in limits["corner"]]
    specs = limits["spec"] + [dict(r, own=True) for r in own.get("spec", [])]
    pending = {}
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, why = line.partition(" ")
            pending[key] = why.strip()
    vals = {}
    with open(a.values, newline="") as fh:
        for r in csv.DictReader(fh):
            corner = r["where"].replace(",", " ").split()[0]
            vals.setdefault((r["row"], corner), []).append(float(r["value"]))
    out = [f"{a.run}", "",
           "| row | limit | " + " | ".join(corners) + " | status |",
           "|---|---|" + "---|" * len(corners) + "---|"]
    bad = []
    for spec in specs:
        name = spec["name"]
        if "min" in spec and "max" in spec:
            lim = f"{spec['min']} to {spec['max']} {spec['unit']}"
        elif "min" not in spec and "max" not in spec:
            lim = f"no limit ({spec.get('statistic', 'value')}, {spec['unit']})"
        else:
            lim = (f">= {spec['min']}" if "min" in spec else f"<= {spec['max']}") + f" {spec['unit']}"
        cells, missed = [], False
        for c in corners:
            v = vals.get((name, c))
            # a row bound to some corners, or a mismatch run (signoff runs it at tt)
            if (spec.get("corners") and c not in spec["corners"]) or (spec.get("samples") and c != "tt"):
                cells.append("n/a")
                continue
            if not v:
                cells.append("-")
                missed = True
                continue
            if "min" not in spec and "max" not in spec:
                cells.append(f"{v[0]:.3g}")
                continue
            w = worst(v, spec)
            ok = all((x >= spec["min"] if "min" in spec else True) and
                     (x <= spec["max"] if "max" in spec else True) for x in v)
            missed |= not ok
            cells.append(f"{w:.3g}" + ("" if ok else " (miss)"))
        key = f"ocova:spec:{name}"
        if "min" not in spec and "max" not in spec:
            status = "measured (stretch)" if spec.get("stretch") else "measured"
        elif spec.get("stretch"):
            status = "stretch: " + ("missed" if missed else "met")
        elif key in pending:
            status = "pending: " + pending[key]
        elif missed:
            status = "MISSED"
            bad.append(name)
        else:
            status = "met"
        if spec.get("own"):
            name += " (project's own row)"
        if spec.get("samples"):
            name += f" ({spec.get('statistic', 'worst')} of {spec['samples']} mismatch samples)"
        for k, x in spec.get("at", {}).items():
            xs = x if isinstance(x, list) else [x]
            name += f" (worst of {k} = {', '.join(str(y) for y in xs)})"
        out.append(f"| {name} | {lim} | " + " | ".join(cells) + f" | {status} |")
    readme = Path(a.readme).read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit("results_table: README has no results markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(a.readme).write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)
    if bad:
        sys.exit("results_table: missed and not pending: " + ", ".join(bad))


if __name__ == "__main__":
    main()
