#!/usr/bin/env python3
"""Write the results tables of README.md and doc/datasheet.md from a whole sign-off run.

Reads what `signoff run signoff/NAME.toml` left in build/signoff/NAME/ (report.json, spec/table.md,
spec/values.csv) for the main configuration and each drawn block's, and the rows of each
configuration, and replaces the text
between the markers `<!-- results:begin -->` and `<!-- results:end -->` (README.md and doc/datasheet.md) and
`<!-- corners:begin -->` / `<!-- corners:end -->` (doc/datasheet.md). Stops with an error when an
input is missing or a line of it can't be read; it never writes a table from part of a run.

    build/venv/bin/python tools/results.py "signoff run of 2026-12-23"
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN = "pelsupplymod"


class ResultsError(Exception):
    pass


def configs():
    """The main configuration first, then the drawn blocks' (every signoff/NAME.toml)."""
    names = sorted(p.stem for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if MAIN not in names:
        raise ResultsError(f"signoff/{MAIN}.toml is missing")
    return [MAIN] + [n for n in names if n != MAIN]


def rows_of_config(config):
    """{row: (figure, stretch)} from the limits file and the project's configuration, in order."""
    rows = {}
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        data = tomllib.loads((ROOT / name).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], bool(spec.get("stretch", False)))
    if not rows:
        raise ResultsError("no [[spec]] row in signoff/")
    return rows


def read_table(path):
    """signoff's spec/table.md: {row description: [cells]} in its column order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run the sign-off first")
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if len(lines) < 3:
        raise ResultsError(f"{path} holds no rows")
    cells_of = lambda l: [c.strip() for c in re.split(r"(?<!\\)\|", l.strip().strip("|"))]
    head = cells_of(lines[0])
    need = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(n not in head for n in need):
        raise ResultsError(f"{path}: header {head} lacks one of {need}")
    out = []
    for l in lines[2:]:
        cells = cells_of(l)
        if len(cells) != len(head):
            raise ResultsError(f"{path}: cannot read line {l!r}")
        out.append(dict(zip(head, cells)))
    return out


def read_values(path):
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run the sign-off first")
    with path.open() as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(rd.fieldnames):
            raise ResultsError(f"{path}: unexpected columns {rd.fieldnames}")
        vals = list(rd)
    for v in vals:
        try:
            float(v["value"])
        except ValueError:
            raise ResultsError(f"{path}: value {v['value']!r} of row {v['row']} is not a number")
    return vals


def replace_between(text, begin, end, body, path):
    pat = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pat.search(text):
        raise ResultsError(f"{path}: markers {begin} ... {end} are missing")
    return pat.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def read_run(config):
    run = ROOT / "build/signoff" / config
    report = json.loads((run / "report.json").read_text()) if (run / "report.json").is_file() else None
    if report is None:
        raise ResultsError(f"{run / 'report.json'} is missing: run the sign-off first")
    if report.get("not_run") and "spec" in report["not_run"]:
        raise ResultsError(f"the {config} run left the spec group out (--only?): a table needs a whole run")
    rows = rows_of_config(config)
    table = read_table(run / "spec/table.md")
    values = read_values(run / "spec/values.csv")
    if len(table) != len(rows):
        raise ResultsError(f"{config}: spec/table.md has {len(table)} rows, the configuration {len(rows)}")
    return report, rows, table, values


# Benches whose figure is the behavioural model's or the logic's, whatever netlist their block
# simulations used; every other figure is transistors.
SOURCE_OF_BENCH = {"model_ideal": "model", "model_sndr": "model", "model_mc": "model", "selftest": "model",
                   "logic_tb": "logic (RTL)", "logic_flow": "logic (routed)"}
SOURCE_OF_ROW = {"model_agreement": "model against transistors"}
SOURCE_OF_NETLIST = {"configured": "extracted", "schematic": "schematic", "layout": "extracted"}


def source(name, figure, netlists):
    if name in SOURCE_OF_ROW:
        return SOURCE_OF_ROW[name]
    bench = figure.split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if not netlists:
        return "-"
    unknown = [n for n in netlists if n not in SOURCE_OF_NETLIST]
    if unknown:
        raise ResultsError(f"row {name}: netlist {unknown[0]!r} is not one this table knows")
    return ", ".join(sorted({SOURCE_OF_NETLIST[n] for n in netlists}))


def results_lines(config, rows, table, values):
    by_row = {}
    for v in values:
        by_row.setdefault(v["row"], []).append(v)
    lines = []
    prefix = "" if config == MAIN else f"{config}: "
    for (name, (figure, stretch)), t in zip(rows.items(), table):
        src = [source(name, figure, {v["netlist"] for v in by_row.get(name, [])})]
        worst = f"{t['Worst']} {t['Unit']}".strip() if t["Worst"] not in ("", "-") else "-"
        lines.append(f"| {prefix}{name}{' (stretch)' if stretch else ''} | {t['Limit']} {t['Unit']} | {worst} "
                     f"| {t['Where'] or '-'} | {', '.join(src)} | {t['Status']} | {figure.split('.')[0]} |")
    return lines


def corner_lines(run_name, rows, values):
    """Every value of a configuration, by corner and point ("ss_cold u=0.5") or statistic."""
    corners, table_rows = [], {}
    for v in values:
        m = re.match(r"([A-Za-z0-9_]+)[ ,]*(.*)$", v["where"])
        if not m:
            raise ResultsError(f"cannot read where {v['where']!r} of row {v['row']}")
        corner, point = m.groups()
        if corner not in corners:
            corners.append(corner)
        # mismatch samples are shown as their range
        point = re.sub(r"\s*sample \d+$", " samples", point.strip(", ")).strip()
        table_rows.setdefault((v["row"], point), {}).setdefault(corner, []).append(v)
    clines = ["| row | point | unit | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for name in rows:
        for (rname, point), cells in table_rows.items():
            if rname != name:
                continue
            unit = next(iter(cells.values()))[0]["unit"]
            fmt = lambda vs: (" / ".join(f"{float(v['value']):.4g}" for v in vs) if len(vs) < 3 else
                              f"{min(float(v['value']) for v in vs):.4g} to "
                              f"{max(float(v['value']) for v in vs):.4g} ({len(vs)})")
            clines.append(f"| {name} | {point or '-'} | {unit} | " +
                          " | ".join(fmt(cells[c]) if c in cells else "" for c in corners) + " |")
    return clines


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run_name = argv[1]
    try:
        lines = ["| row | limit | worst figure | worst at | from | status | bench |",
                 "|---|---|---|---|---|---|---|"]
        verdicts, sections, nets = [], [], set()
        for config in configs():
            report, rows, table, values = read_run(config)
            verdicts.append(f"{config} {report['verdict']}")
            lines += results_lines(config, rows, table, values)
            nets |= {v["netlist"] for v in values}
            sections.append(f"{config} (`signoff run signoff/{config}.toml`):\n\n" +
                            "\n".join(corner_lines(run_name, rows, values)))
        head = (f"From the {run_name}, verdicts: {', '.join(verdicts)}. Rows of a drawn block's own "
                "configuration carry its name. 'from' says whether a figure comes from the model, the logic, "
                "the extracted layout alone (OTA1, the first integrator or the comparator), or the schematic "
                "(transistors with estimated wire loads, and the three drawn blocks as extracted wherever a bench "
                "reaches them). signoff's status says 'on the schematic' for any run in which a block is simulated from its "
                "schematic, the model's own block simulations included. Open rows stand in signoff/pending with "
                "their reasons. Generated by tools/results.py from that run's "
                "spec/table.md and spec/values.csv.")
        for doc in (ROOT / "README.md", ROOT / "doc/datasheet.md"):
            doc.write_text(replace_between(doc.read_text(), "<!-- results:begin -->", "<!-- results:end -->",
                                           head + "\n\n" + "\n".join(lines), doc))
        chead = (f"Every value of every row, by corner and point (mismatch samples as their range and "
                 f"count), from the {run_name}; netlists: {', '.join(sorted(nets))}. Generated by tools/results.py from that run's spec/values.csv.")
        ds = ROOT / "doc/datasheet.md"
        ds.write_text(replace_between(ds.read_text(), "<!-- corners:begin -->", "<!-- corners:end -->",
                                      chead + "\n\n" + "\n\n".join(sections), ds))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
