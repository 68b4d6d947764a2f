import contextlib
import io
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open input file|undefined parameter|too (few|many) parameters",
                    re.I)


class SimulationError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set (the bench runs under signoff)")
    return value


def run_dir():
    return Path(_env("SIGNOFF_DIR"))


def corner():
    """The corner's name, supply and temperature from signoff's environment."""
    return _env("SIGNOFF_CORNER"), float(_env("SIGNOFF_VDD")), float(_env("SIGNOFF_TEMP"))


def listed_cells(netlist):
    return {m[1].lower() for m in map(_SUBCKT.match, Path(netlist).read_text().splitlines()) if m}


def deck_body(deck, supplied):
    """A bench deck without its title line and .end, its project includes written out and the
    subcircuits that the sign-off netlist supplies left out (that netlist holds the drawn blocks'
    extraction, which must be what runs)."""
    lines = []
    skipping = False

    def add(path, first):
        nonlocal skipping
        text = Path(str(path).replace("$ROOT", str(ROOT))).read_text().splitlines()
        for line in text[1:] if first else text:
            if skipping:
                skipping = not _ENDS.match(line)
                continue
            m = _SUBCKT.match(line)
            if m and m[1].lower() in supplied:
                skipping = True
                continue
            inc = _INCLUDE.match(line)
            if inc and "$ROOT" in inc[1]:
                add(inc[1], False)
                continue
            if re.match(r"^\s*\.end\s*$", line, re.I):
                continue
            lines.append(line)

    add(deck, True)
    return "\n".join(lines) + "\n"


def _spiceinit(folder):
    osdi = sorted(Path(_env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit's compiled device models (libs.tech/ngspice/osdi) are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, deck, params=None, folder=None):
    """Runs a bench deck at signoff's corner (its header and netlist) in a folder of its own and
    returns (folder, figures echoed as `name = value`). Any error in the log fails."""
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    folder = Path(folder or run_dir() / name)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    body = deck_body(deck, listed_cells(netlist))
    if params:
        body = _override_params(body, params)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}; " + "; ".join(bad[:3]))
    return folder, figures(log)


def _override_params(body, params):
    """Sets the deck's own .param values to the bench's (a deck's parameter line stays the one
    place each is defined)."""
    out, missing = [], set(params)
    for line in body.splitlines():
        if re.match(r"^\s*\.param\b", line, re.I):
            for key, value in params.items():
                line, hits = re.subn(rf"(\b{re.escape(key)}\s*=\s*)(\{{[^}}]*\}}|[^\s{{}}]+)",
                                     lambda m: m[1] + str(value), line)
                if hits:
                    missing.discard(key)
        out.append(line)
    if missing:
        raise SimulationError(f"the deck has no .param {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            found[m[1]] = float(m[2])
    return found


def post(function, folder):
    """A post script of the meas package on a run's folder: its printed figures."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        function(Path(folder))
    return figures(out.getvalue())


def cpu_seconds():
    """CPU time of this process and of the simulations it ran."""
    import resource
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
