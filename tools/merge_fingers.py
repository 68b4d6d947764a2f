#!/usr/bin/env python3
"""Merge the parallel fingers of a Magic-extracted netlist into one device each."""
import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KEPT_MODELS = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "dantenna", "dpantenna"}
SUMMED = {"w", "ad", "as", "pd", "ps", "ng", "m"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def logical_lines(text, source):
    """Yield (line number, text) with '+' continuations joined."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{source}:{number}: continuation with nothing before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def parse_device(tokens, where):
    """Split an X line into name, nodes, model and an ordered dict of parameters."""
    params = {}
    position = len(tokens)
    while position > 1 and "=" in tokens[position - 1]:
        position -= 1
    for token in tokens[position:]:
        key, _, text = token.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: bad parameter '{token}'")
        params[key.lower()] = text
    if position < 3:
        raise NetlistError(f"{where}: a device needs nodes and a model")
    return tokens[0], tokens[1:position - 1], tokens[position - 1], params


def merge(text, source="netlist"):
    """Return the merged netlist and a one-line summary."""
    out = []
    groups = {}
    order = []
    counts = {"fingers": 0, "dummies": 0, "caps": 0, "subckt": 0, "ends": 0}

    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            out.append(line)
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            counts["subckt"] += 1
            out.append(line)
        elif head == ".ends":
            counts["ends"] += 1
            out.append(("devices",))
            out.append(line)
        elif head[0] in "cr":
            if len(tokens) != 4:
                raise NetlistError(f"{where}: expected 'NAME NODE NODE VALUE', got '{line}'")
            value(tokens[3], where)
            counts["caps"] += head[0] == "c"
            out.append(line)
        elif head[0] == "x":
            name, nodes, model, params = parse_device(tokens, where)
            if model in KEPT_MODELS:
                out.append(line)
                continue
            if model not in MOS_MODELS:
                raise NetlistError(f"{where}: unknown device model '{model}'")
            if len(nodes) != 4:
                raise NetlistError(f"{where}: {model} needs d g s b, got {len(nodes)} nodes")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: {model} without {key}")
            if value(params.get("m", "1"), where) != 1:
                raise NetlistError(f"{where}: m={params['m']} on an extracted finger")
            drain, gate, source_node, bulk = nodes
            counts["fingers"] += 1
            if drain == gate == source_node == bulk:
                counts["dummies"] += 1
                continue
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
            key = (model, gate, bulk, frozenset((drain, source_node)), fixed)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, drain, source_node, params, where))
        else:
            raise NetlistError(f"{where}: cannot parse '{line}'")

    if counts["subckt"] != 1 or counts["ends"] != 1:
        raise NetlistError(f"{source}: expected one .subckt and one .ends")

    devices = []
    for key in order:
        model, gate, bulk, _, fixed = key
        fingers = groups[key]
        name = min((f[0] for f in fingers), key=natural)
        # Fingers alternate in orientation, so each junction is summed by its net, not its side.
        ends = sorted(key[3])
        drain, source_node = ends[0], ends[-1]
        area = {node: [0.0, 0.0] for node in ends}
        width = 0.0
        count = 0
        for _, d, s, params, where in fingers:
            width += value(params["w"], where)
            count += int(value(params.get("ng", "1"), where))
            for node, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
                area[node][0] += value(params.get(a, "0"), where)
                area[node][1] += value(params.get(p, "0"), where)
        if drain == source_node:
            area[drain] = [area[drain][0] / 2, area[drain][1] / 2]
        source_area = area[source_node]
        fields = [name, drain, gate, source_node, bulk, model,
                  f"w={width * 1e6:.6g}u", f"ng={count}"]
        fields += [f"{k}={v}" for k, v in fixed if k == "l"]
        fields += [f"ad={area[drain][0] * 1e12:.6g}p", f"pd={area[drain][1] * 1e6:.6g}u",
                   f"as={source_area[0] * 1e12:.6g}p", f"ps={source_area[1] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in fixed if k != "l"]
        devices.append((name, " ".join(fields)))
    devices.sort(key=lambda d: natural(d[0]))

    lines = []
    for item in out:
        if item == ("devices",):
            lines.extend(d[1] for d in devices)
        else:
            lines.append(item)
    summary = (f"{counts['fingers']} MOS fingers into {len(devices)} devices, "
               f"{counts['dummies']} shorted dummies dropped, {counts['caps']} capacitors kept")
    lines.insert(1, f"* fingers merged by tools/merge_fingers.py: {summary}")
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        merged, summary = merge(text, args.extracted)
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {error}")
    with open(args.merged, "w") as handle:
        handle.write(merged)
    print(f"{args.merged}: {summary}")


if __name__ == "__main__":
    main()
