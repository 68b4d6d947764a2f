#!/usr/bin/env python3
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import model_mc, model_sndr  # noqa: E402
from meas import core  # noqa: E402
from model import spectrum  # noqa: E402
from model.loop import F_CLK, OSR, Loop, run, sine  # noqa: E402

LIMITS = ROOT / "signoff" / "pelsupplymod.limits.toml"
BAND_EDGE_HZ = F_CLK / (2 * OSR)
LEVELS_DBFS = np.arange(-90.0, 0.1, 5.0)
OTA1_CORNERS = ("tt", "ss_hot")
MC_CORNER = "ss_hot"
SIZE = (7.0, 4.5)              # inches at 100 dpi
DPI = 100

# Rebuilt from the printed 6-digit parameters, the loop normally repeats model_sndr's bitstream bit
# for bit. The margin allows for a decision that the rounding flips, after which the noise differs.
REBUILD_TOLERANCE_DB = 0.5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
CORNER_NAME = re.compile(r"^[A-Za-z_]\w*$")
SAMPLE_COUNT = re.compile(r"^\w+ of (\d+) samples$")
PARAMETERS = ("gain1_db", "gain2_db", "tau1_ns", "slew1_v_us", "t_settle_ns", "offset1_mv",
              "comp_offset_mv", "comp_hyst_mv", "noise1_uv_est", "noise2_uv_est")
MAY_BE_INFINITE = {"gain1_db", "gain2_db", "slew1_v_us", "t_settle_ns"}
NOT_NEGATIVE = {"tau1_ns", "slew1_v_us", "t_settle_ns", "noise1_uv_est", "noise2_uv_est"}


class PlotError(Exception):
    pass


@dataclass
class Row:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


# READING

def read_figures(path):
    """The `name = value` lines of a bench log; a line of that form whose value is no number fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot read the figure line {line.strip()!r}") from None
        name = match[1]
        if name in found and found[name] != value and not (math.isnan(value) and math.isnan(found[name])):
            raise PlotError(f"{path}: {name} is printed twice with different values")
        found[name] = value
    return found


def figure(figures, name, source, infinite=False):
    if name not in figures:
        raise PlotError(f"{source} prints no {name}")
    value = figures[name]
    if math.isnan(value) or (math.isinf(value) and not (infinite and value > 0)):
        raise PlotError(f"{source}: {name} = {value}")
    return value


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        columns = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != columns:
            raise PlotError(f"{path}: the columns are {reader.fieldnames}, not {columns}")
        rows = []
        for number, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise PlotError(f"{path}:{number}: the line does not have {len(columns)} columns")
            try:
                value = float(entry["value"])
            except ValueError:
                raise PlotError(f"{path}:{number}: cannot read the value {entry['value']!r}") from None
            rows.append(Row(entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def parse_where(text):
    """(corner, {parameter: value}, remainder) of a `where` cell such as "tt u=-0.8",
    "tt u=0.5 sample 2" or "ss_hot, mean of 200 samples"."""
    head, comma, tail = text.partition(",")
    words = head.split()
    if not words or not CORNER_NAME.match(words[0]) or (comma and len(words) > 1):
        raise PlotError(f"the place {text!r} does not begin with a corner")
    point, remainder = {}, []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or remainder:
            remainder.append(word)
            continue
        try:
            point[name] = float(value)
        except ValueError:
            raise PlotError(f"cannot read {word!r} in the place {text!r}") from None
        if not CORNER_NAME.match(name) or not math.isfinite(point[name]):
            raise PlotError(f"cannot read {word!r} in the place {text!r}")
    if comma:
        remainder.append(tail.strip())
    return words[0], point, " ".join(remainder)


def sample_count(text):
    match = SAMPLE_COUNT.match(text)
    if not match:
        raise PlotError(f"no sample count in {text!r}")
    return int(match[1])


def run_corners(rows):
    return sorted({parse_where(r.where)[0] for r in rows})


def limit(row, key):
    try:
        specs = tomllib.loads(LIMITS.read_text())["spec"]
        return float(next(s for s in specs if s["name"] == row)[key])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError):
        raise PlotError(f"{LIMITS} gives no {key} for the row {row}") from None


# WORST CORNER AND LOOP

def worst_corner(sndr_by_corner):
    """The corner of the lowest SNDR; of equal ones, the first by name."""
    if not sndr_by_corner:
        raise PlotError("no corner to choose from")
    return min(sorted(sndr_by_corner), key=lambda corner: sndr_by_corner[corner])


def loop_from_figures(figures, source):
    """The model's loop from the param_* lines that model_sndr printed at a corner."""
    values = {}
    for name in PARAMETERS:
        value = figure(figures, f"param_{name}", source, infinite=name in MAY_BE_INFINITE)
        if name in NOT_NEGATIVE and value < 0:
            raise PlotError(f"{source}: param_{name} = {value} is negative")
        values[name] = value
    return Loop(gain1=10.0 ** (values["gain1_db"] / 20.0),
                gain2=10.0 ** (values["gain2_db"] / 20.0),
                tau1=values["tau1_ns"] * 1e-9,
                slew1=values["slew1_v_us"] * 1e6,
                t_settle=values["t_settle_ns"] * 1e-9,
                offset1=values["offset1_mv"] * 1e-3,
                comp_offset=values["comp_offset_mv"] * 1e-3,
                comp_hyst=values["comp_hyst_mv"] * 1e-3,
                noise1_v2=(values["noise1_uv_est"] * 1e-6) ** 2,
                noise2_v2=(values["noise2_uv_est"] * 1e-6) ** 2)


def sndr_at(loop, amplitude):
    record = run(sine(model_sndr.SAMPLES, model_sndr.SIGNAL_BIN, amplitude), loop, model_sndr.SEED)
    return spectrum.sndr_db(record.v, model_sndr.SIGNAL_BIN, OSR)


# INPUTS OF EACH FIGURE

def model_inputs(spec, corners):
    folder = spec / "model_sndr"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = sorted(p.name for p in folder.iterdir() if p.is_dir())
    if found != corners:
        raise PlotError(f"{folder} holds the corners {found}, the run {corners}")
    logs = {c: read_figures(folder / c / "command.log") for c in corners}
    sndr = {c: figure(logs[c], "sndr_db", folder / c / "command.log") for c in corners}
    worst = worst_corner(sndr)
    log = folder / worst / "command.log"
    loop = loop_from_figures(logs[worst], log)

    record = folder / worst / "model_sndr.npz"
    if not record.is_file():
        raise PlotError(f"{record} is missing")
    try:
        with np.load(record) as data:
            v, signal_bin = np.asarray(data["v"], float), int(data["signal_bin"])
    except (OSError, KeyError, ValueError) as e:
        raise PlotError(f"cannot read {record}: {e}") from None
    if v.size != model_sndr.SAMPLES or signal_bin != model_sndr.SIGNAL_BIN or not np.all(np.abs(v) == 1.0):
        raise PlotError(f"{record} is not a {model_sndr.SAMPLES}-point bitstream with its tone at bin "
                        f"{model_sndr.SIGNAL_BIN}")
    if abs(spectrum.sndr_db(v, signal_bin, OSR) - sndr[worst]) > 1e-3:
        raise PlotError(f"{record} does not give the sndr_db of {log}")

    levels = [sndr_at(loop, 10.0 ** (level / 20.0)) for level in LEVELS_DBFS]
    ideal = [sndr_at(Loop(), 10.0 ** (level / 20.0)) for level in LEVELS_DBFS]
    rebuilt = sndr_at(loop, model_sndr.AMPLITUDE)
    if abs(rebuilt - sndr[worst]) > REBUILD_TOLERANCE_DB:
        raise PlotError(f"the loop rebuilt from {log} gives {rebuilt:.2f} dB at -6 dBFS, "
                        f"model_sndr {sndr[worst]:.2f} dB")
    return {"corner": worst, "sndr": sndr, "v": v, "signal_bin": signal_bin, "levels": levels,
            "ideal": ideal, "rebuilt": rebuilt}


def dc_inputs(spec, rows):
    """Signed error (mean output - input, FS) by corner and input, read from mod_dc's post.log at each
    point of the rows main_tt and dc_transfer. The row's value must be the magnitude of that error."""
    points = {}
    for r in rows:
        if r.row not in ("main_tt", "dc_transfer"):
            continue
        corner, point, rest = parse_where(r.where)
        if set(point) != {"u"} or rest:
            raise PlotError(f"values.csv: {r.row} at {r.where!r} is not a point in u")
        post = spec / "mod_dc" / r.where.replace(" ", "_").replace("=", "_") / "post.log"
        error = figure(read_figures(post), "mean_fs", post) - point["u"]
        if abs(abs(error) - r.value) > 1e-4:
            raise PlotError(f"{post} gives |mean_fs - u| = {abs(error):.4g}, "
                            f"values.csv {r.row} {r.value:.4g}")
        key = (corner, point["u"])
        if key in points and abs(points[key] - error) > 1e-9:
            raise PlotError(f"values.csv: two different values at {r.where!r}")
        points[key] = error
    if sum(corner == "tt" for corner, _ in points) < 2:
        raise PlotError("values.csv holds fewer than two points of main_tt and dc_transfer at tt")
    return points


def ota_inputs(spec, rows):
    curves = {}
    for corner in OTA1_CORNERS:
        path = spec / "ota1_ac" / corner / "ota_ac.dat"
        data = core.read_wrdata(path)
        frequency, loop_gain = core.column(data, "frequency"), core.column(data, "T")
        if not np.iscomplexobj(loop_gain):
            raise PlotError(f"{path}: T is not complex")
        margin, crossing = core.phase_margin(frequency, loop_gain)
        curves[corner] = (frequency, loop_gain, margin, crossing)
    netlists = {r.netlist for r in rows
                if r.row == "ota1_gain" and parse_where(r.where)[0] in OTA1_CORNERS}
    if not netlists:
        raise PlotError("values.csv holds no ota1_gain at " + " or ".join(OTA1_CORNERS))
    return curves, "OTA1 schematic" if netlists == {"schematic"} else "extracted OTA1"


def mc_inputs(spec, rows):
    yields = [r for r in rows if r.row == "mc_yield" and parse_where(r.where)[0] == MC_CORNER]
    if len(yields) != 1:
        raise PlotError(f"values.csv holds {len(yields)} mc_yield rows at {MC_CORNER}, not one")
    count = sample_count(parse_where(yields[0].where)[2])
    folder = spec / "model_mc"
    names = [f"{MC_CORNER}_sample_{n}" for n in range(1, count + 1)]
    missing = [n for n in names if not (folder / n).is_dir()]
    if missing:
        raise PlotError(f"{folder}: {len(missing)} of {count} samples are missing ({missing[0]} first)")
    logs = [folder / n / "command.log" for n in names]
    return np.array([figure(read_figures(log), "sndr_db", log) for log in logs])


# FIGURES

def new_figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, which="major", alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)
    print(f"wrote {out / name}")


def plot_spectrum(model, out):
    v = model["v"]
    n = v.size
    full_scale = spectrum.power_spectrum(sine(n, model["signal_bin"], 1.0))[model["signal_bin"]]
    power = spectrum.power_spectrum(v)
    bins = np.arange(1, power.size)
    fig, axis = new_figure()
    axis.semilogx(bins * F_CLK / n, 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale), lw=0.6)
    axis.axvline(BAND_EDGE_HZ, color="tab:red", ls="--", lw=1, label=f"band edge, {BAND_EDGE_HZ / 1e3:g} kHz")
    axis.set_xlim(F_CLK / n, F_CLK / 2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    corner = model["corner"]
    axis.set_title(f"model, {corner}: -6 dBFS sine, {n} samples, SNDR {model['sndr'][corner]:.1f} dB")
    axis.legend(loc="lower right")
    save(fig, out, "model_spectrum.png")


def plot_levels(model, limit_db, out):
    fig, axis = new_figure()
    axis.plot(LEVELS_DBFS, model["levels"], "o-", ms=3, label=f"model, {model['corner']} parameters")
    axis.plot(LEVELS_DBFS, model["ideal"], "s--", ms=3, color="0.5", label="ideal loop")
    level = 20 * math.log10(model_sndr.AMPLITUDE)
    axis.plot([level], [model["rebuilt"]], "D", color="tab:red", ms=6,
              label=f"-6 dBFS: {model['rebuilt']:.1f} dB")
    axis.axhline(limit_db, color="tab:red", ls=":", lw=1, label=f"specification, {limit_db:g} dB")
    axis.set_xlim(-92, 2)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in the 20 kHz band (dB)")
    axis.set_title(f"model, {model['corner']}: SNDR against input level, {model_sndr.SAMPLES} samples")
    axis.legend(loc="upper left")
    save(fig, out, "sndr_vs_level.png")


def plot_dc(points, limits, out):
    fig, axis = new_figure()
    typical = sorted((u, e) for (c, u), e in points.items() if c == "tt")
    axis.plot(*zip(*typical), "o-", ms=4, label="tt")
    for marker, corner in zip(itertools.cycle("^vsD<>"), sorted({c for c, _ in points} - {"tt"})):
        axis.plot(*zip(*sorted((u, e) for (c, u), e in points.items() if c == corner)), marker,
                  ls="none", ms=6, label=corner)
    for value in sorted(limits):
        axis.axhline(value, color="tab:red", ls=":", lw=1)
        axis.axhline(-value, color="tab:red", ls=":", lw=1)
    bounds = ", ".join(f"±{value:g}" for value in sorted(limits))
    axis.plot([], [], color="tab:red", ls=":", lw=1, label=f"specification, {bounds} FS")
    axis.set_xlim(-0.9, 0.9)
    span = max(1.5 * max(limits), 1.1 * max(abs(e) for e in points.values()))
    axis.set_ylim(-span, span)
    axis.set_xlabel("DC input u (FS)")
    axis.set_ylabel("mean output - input (FS)")
    axis.set_title("transistors, tt and the other corners: mean output - input")
    axis.legend(loc="lower left", ncol=2)
    save(fig, out, "dc_transfer.png")


def plot_ota(curves, source, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    colors = ("tab:blue", "tab:orange")
    for (corner, (frequency, loop_gain, margin, crossing)), color in zip(curves.items(), colors):
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), color=color,
                           label=f"{corner}: {crossing / 1e6:.1f} MHz, PM {margin:.1f} deg")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), color=color)
        for axis in (magnitude, phase):
            axis.axvline(crossing, color=color, ls="--", lw=0.8)
    magnitude.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    for axis in (magnitude, phase):
        axis.grid(True, which="major", alpha=0.3)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"{source}: loop gain at the first integrator's feedback and load")
    magnitude.legend(loc="lower left")
    save(fig, out, "ota1_loop_gain.png")


def plot_mc(sndr, pass_db, out):
    fig, axis = new_figure()
    low, high = min(sndr.min(), pass_db) - 0.5, sndr.max() + 0.5
    axis.hist(sndr, bins=np.arange(math.floor(sndr.min() * 4) / 4, sndr.max() + 0.25, 0.25),
              color="tab:blue", edgecolor="white")
    axis.axvline(pass_db, color="tab:red", ls=":", lw=1.5, label=f"pass mark, {pass_db:g} dB")
    passed = int(np.count_nonzero(sndr >= pass_db))
    axis.plot([], [], " ", label=f"{passed} of {sndr.size} at or above it")
    axis.set_xlim(low, high)
    axis.set_xlabel("SNDR at -6 dBFS (dB)")
    axis.set_ylabel("samples")
    axis.set_title(f"model with mismatch, {MC_CORNER}: {sndr.size} samples")
    axis.legend(loc="upper left")
    save(fig, out, "mc_histogram.png")


def main(argv):
    if len(argv) != 3:
        print("usage: tools/plots.py RUN_FOLDER OUT_FOLDER (a run folder such as build/signoff/pelsupplymod)",
              file=sys.stderr)
        return 2
    spec, out = Path(argv[1]) / "spec", Path(argv[2])
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is missing")

        # every input is read before a picture is written
        rows = read_values(spec / "values.csv")
        model = model_inputs(spec, run_corners(rows))
        points = dc_inputs(spec, rows)
        curves, ota_source = ota_inputs(spec, rows)
        mc = mc_inputs(spec, rows)
        limits = {limit("dc_transfer", "max"), limit("main_tt", "max")}
        sndr_limit = limit("sndr", "min")

        out.mkdir(parents=True, exist_ok=True)
        plot_spectrum(model, out)
        plot_levels(model, sndr_limit, out)
        plot_dc(points, limits, out)
        plot_ota(curves, ota_source, out)
        plot_mc(mc, model_mc.LIMIT_DB, out)
    except (PlotError, core.MeasureError, OSError, ValueError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
