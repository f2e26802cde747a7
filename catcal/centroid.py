import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

DUMMY = "D"
COMMON_LIMIT = 0.1
CENTRED_LIMIT = 0.5
ROUNDING = 1e-9

MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"

# flatten a copy of the drawn cell and extract it, so that every device carries its position and the
# names of the nets on its terminals
EXTRACT = """drc off
addpath {folder}
load {cell} -silent
flatten {cell}_flat
load {cell}_flat
select top cell
extract no all
extract all
quit -noprompt
"""


class PlacementError(Exception):
    pass


def braced(text, start):
    """Text inside the brace that opens at text[start], and the index after its close."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
    raise PlacementError("unbalanced braces")


def tcl_list(text):
    """Words of a Tcl list whose elements are bare words or braced sublists."""
    words = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
        elif text[index] == "{":
            word, index = braced(text, index)
            words.append(word)
        elif text[index] in '}"[]$\\;':
            raise PlacementError(f"unexpected '{text[index]}' in a placement")
        else:
            end = index
            while end < len(text) and not text[end].isspace() and text[end] not in "{}":
                end += 1
            words.append(text[index:end])
            index = end
    return words


def braced_settings(text, array):
    """Values of 'set array(NAME) {...}' in a script, by NAME."""
    found = {}
    for match in re.finditer(rf"^[ \t]*set[ \t]+{array}\((\w+)\)[ \t]+(?=\{{)", text, re.M):
        body, _ = braced(text, match.end())
        found[match.group(1)] = body
    return found


def read_terminals(name, body):
    """Symbol -> (gate, drain, source) from a terminals(NAME) table."""
    words = tcl_list(body)
    if len(words) % 2:
        raise PlacementError(f"terminals({name}) is not a list of symbols and their nets")
    table = {}
    for symbol, nets in zip(words[::2], words[1::2]):
        nets = tcl_list(nets)
        if len(nets) != 3:
            raise PlacementError(f"terminals({name}): {symbol} needs a gate, a drain and a source")
        table[symbol] = tuple(nets)
    seen = {}
    for symbol, (gate, drain, source) in table.items():
        key = (gate, tuple(sorted((drain, source))))
        if key in seen:
            raise PlacementError(f"terminals({name}): {seen[key]} and {symbol} have the same nets")
        seen[key] = symbol
    return table


def read_script(path):
    """Placement, centroid rule and terminal nets of each group that a layout script keeps as data."""
    text = Path(path).read_text()
    placements = {name: [tcl_list(row) for row in tcl_list(body)]
                  for name, body in braced_settings(text, "placement").items()}
    terminals = {name: read_terminals(name, body) for name, body in braced_settings(text, "terminals").items()}
    rules = dict(re.findall(r"^[ \t]*set[ \t]+centroid\((\w+)\)[ \t]+(\w+)[ \t]*$", text, re.M))

    if not placements:
        raise PlacementError("no placement(NAME) in the script")
    unpaired = sorted(placements.keys() ^ rules.keys())
    if unpaired:
        raise PlacementError(f"placement and centroid rule not both given for {', '.join(unpaired)}")
    groups = {}
    for name, rows in placements.items():
        if name not in terminals:
            raise PlacementError(f"no terminals({name}) for the placement of {name}")
        if not rows or not rows[0]:
            raise PlacementError(f"empty placement({name})")
        if any(len(row) != len(rows[0]) for row in rows):
            raise PlacementError(f"rows of unequal length in placement({name})")
        unnamed = sorted({symbol for row in rows for symbol in row} - terminals[name].keys())
        if unnamed:
            raise PlacementError(f"terminals({name}) gives no nets for {', '.join(unnamed)}")
        groups[name] = (rows, rules[name], terminals[name])
    return groups


def read_ext(path):
    """Transistors of a flat Magic extraction: model, position, gate and the two diffusion nets."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no extraction")
    devices = []
    nets = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("use "):
            raise PlacementError(f"{path}:{number}: the extraction is not flat")
        if line.startswith("node "):
            nets.add(shlex.split(line)[1])
        if not line.startswith("device "):
            continue
        try:
            words = shlex.split(line)
            kind, model = words[1], words[2]
            x1, y1, x2, y2 = (int(word) for word in words[3:7])
        except (ValueError, IndexError):
            raise PlacementError(f"{path}:{number}: unreadable device line") from None
        if kind not in ("msubckt", "mosfet", "fet") or "fet" not in model:
            continue
        rest = words[7:]
        while rest and "=" in rest[0]:
            rest = rest[1:]
        # substrate, then name, length and attributes of the gate and of each diffusion terminal
        if len(rest) != 10:
            raise PlacementError(f"{path}:{number}: a transistor without one gate and two diffusion terminals")
        devices.append({"model": model, "x": (x1 + x2) / 2, "y": (y1 + y2) / 2, "gate": rest[1],
                        "ends": (rest[4], rest[7])})
    if not devices:
        raise PlacementError(f"{path}: no transistor in the extraction")
    nets.update(net for device in devices for net in (device["gate"], *device["ends"]))
    return devices, nets


def merge_stacks(devices):
    """Series pairs of like devices on one gate, joined by an unlabelled net that nothing else touches,
    as one device at their mean position, so that a unit stack counts once."""
    touching = {}
    for index, device in enumerate(devices):
        for net in device["ends"]:
            touching.setdefault(net, []).append(index)
    gates = {device["gate"] for device in devices}
    merged = set()
    result = []
    for net, indices in touching.items():
        if not net.endswith("#") or net in gates or len(indices) != 2 or merged & set(indices):
            continue
        first, second = (devices[index] for index in indices)
        if first["model"] != second["model"] or first["gate"] != second["gate"]:
            continue
        outer = [end for end in first["ends"] if end != net] + [end for end in second["ends"] if end != net]
        if len(outer) != 2:
            continue
        result.append({"model": first["model"], "x": (first["x"] + second["x"]) / 2,
                       "y": (first["y"] + second["y"]) / 2, "gate": first["gate"], "ends": tuple(outer)})
        merged.update(indices)
    result += [device for index, device in enumerate(devices) if index not in merged]
    return result


def box_distance(box, x, y):
    x1, y1, x2, y2 = box
    return max(x1 - x, x - x2, y1 - y, y - y2, 0.0)


def classify(devices, groups):
    """Drawn positions of each group's symbols, from each device's gate, drain and source nets.

    A device whose nets fit a symbol of several groups (a dummy on the supply) joins the nearest of
    those groups, measured from the devices that fit that group alone.
    """
    found = {name: {} for name in groups}
    shared = []
    for device in devices:
        key = (device["gate"], tuple(sorted(device["ends"])))
        fits = [(name, symbol) for name, (_, _, terminals) in groups.items()
                for symbol, (gate, drain, source) in terminals.items()
                if key == (gate, tuple(sorted((drain, source))))]
        if len(fits) == 1:
            name, symbol = fits[0]
            found[name].setdefault(symbol, []).append((device["x"], device["y"]))
        elif fits:
            shared.append((device, fits))

    boxes = {}
    for name, symbols in found.items():
        points = [point for places in symbols.values() for point in places]
        if points:
            xs, ys = zip(*points)
            boxes[name] = (min(xs), min(ys), max(xs), max(ys))
    for device, fits in shared:
        ranked = sorted((box_distance(boxes[name], device["x"], device["y"]), name, symbol)
                        for name, symbol in fits if name in boxes)
        if not ranked:
            raise PlacementError(f"device at ({device['x']:g}, {device['y']:g}) fits {fits} and none of them is drawn")
        if len(ranked) > 1 and ranked[0][0] == ranked[1][0]:
            raise PlacementError(f"device at ({device['x']:g}, {device['y']:g}) lies as near "
                                 f"{ranked[0][1]} as {ranked[1][1]}")
        _, name, symbol = ranked[0]
        found[name].setdefault(symbol, []).append((device["x"], device["y"]))
    return found


def pitch(values):
    """Smallest step between the distinct coordinates along one axis, or None for a single line."""
    distinct = sorted(set(values))
    steps = [b - a for a, b in zip(distinct, distinct[1:])]
    return min(steps) if steps else None


def in_pitches(places):
    """Positions of each symbol in unit pitches from the group's lowest-left device.

    The pitch is taken from the working devices alone, because a dummy stack tied wholly to one net
    extracts as separate devices, which lie closer together than the slots.
    """
    points = [point for positions in places.values() for point in positions]
    working = [point for symbol, positions in places.items() if symbol != DUMMY for point in positions]
    if not working:
        raise PlacementError("no device but dummies")
    xs, ys = zip(*points)
    step_x, step_y = pitch([x for x, _ in working]), pitch([y for _, y in working])
    return {symbol: [((x - min(xs)) / step_x if step_x else 0.0, (y - min(ys)) / step_y if step_y else 0.0)
                     for x, y in positions]
            for symbol, positions in places.items()}


def grid(rows):
    """Slot positions of each symbol of a placement, in pitches: column, and row from the top."""
    places = {}
    for y, row in enumerate(rows):
        for x, symbol in enumerate(row):
            places.setdefault(symbol, []).append((float(x), float(y)))
    return places


def centroids(places):
    """Centroid of each symbol but the dummy, and the centre of the whole group, dummies included."""
    points = [point for positions in places.values() for point in positions]
    if not points:
        raise PlacementError("empty placement")
    found = {symbol: (sum(x for x, _ in positions) / len(positions), sum(y for _, y in positions) / len(positions))
             for symbol, positions in places.items() if symbol != DUMMY and positions}
    if not found:
        raise PlacementError("no device in the placement")
    xs, ys = zip(*points)
    return found, ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def distance(a, b):
    """Larger of the two axis offsets, in pitches."""
    return max(abs(a[0] - b[0]), abs(a[1] - b[1]))


def judge(name, places, rule):
    """Lines to print and the number of failures for one group, from its positions in pitches."""
    found, centre = centroids(places)
    lines = []
    failures = 0

    if rule == "common":
        if len(found) < 2:
            raise PlacementError(f"{name}: a common centroid needs two devices, found {sorted(found)}")
        symbols = sorted(found)
        worst = max((distance(found[a], found[b]), a, b)
                    for i, a in enumerate(symbols) for b in symbols[i + 1:])
        error, a, b = worst
        verdict = "ok" if error <= COMMON_LIMIT + ROUNDING else "FAIL"
        failures += verdict == "FAIL"
        lines.append(f"{name}: {a} and {b} centroids {error:.3f} pitch apart (at most {COMMON_LIMIT}) {verdict}")
    elif rule == "centred":
        for symbol in sorted(found):
            error = distance(found[symbol], centre)
            verdict = "ok" if error <= CENTRED_LIMIT + ROUNDING else "FAIL"
            failures += verdict == "FAIL"
            lines.append(f"{name}: {symbol} centroid {error:.3f} pitch off centre (at most {CENTRED_LIMIT}) {verdict}")
    elif rule == "none":
        lines.append(f"{name}: {', '.join(sorted(found))} placed without a matching rule")
    else:
        raise PlacementError(f"{name}: unknown centroid rule '{rule}'")
    return lines, failures


def count_lines(name, rows, places):
    """A failing line for each working symbol drawn more or fewer times than its placement names it."""
    placed = grid(rows)
    lines = []
    for symbol in sorted((placed.keys() | places.keys()) - {DUMMY}):
        want, drawn = len(placed.get(symbol, [])), len(places.get(symbol, []))
        if want != drawn:
            lines.append(f"{name}: {symbol} drawn {drawn} times, placed {want} times FAIL")
    return lines


def extract(cell, work):
    """Flat extraction of the drawn cell build/layout/NAME.mag, made by Magic in the folder work."""
    cell = Path(cell)
    if not cell.is_file():
        raise PlacementError(f"{cell}: no drawn cell (make layout draws it)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PlacementError("PDK_ROOT is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "extract.tcl").write_text(EXTRACT.format(folder=cell.resolve().parent, cell=cell.stem))
    with open(work / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGIC_RC), "extract.tcl"],
                       cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=False)
    return work / f"{cell.stem}_flat.ext"


def check(script, ext):
    """Lines to print and the number of failures for every group of one script."""
    groups = read_script(script)
    devices, nets = read_ext(ext)
    for name, (_, _, terminals) in groups.items():
        missing = sorted({net for pins in terminals.values() for net in pins} - nets)
        if missing:
            raise PlacementError(f"{ext}: {', '.join(missing)} of terminals({name}) not labelled in the drawn cell")

    found = classify(merge_stacks(devices), groups)
    lines = []
    failures = 0
    for name, (rows, rule, _) in groups.items():
        label = f"{Path(script).stem}.{name}"
        counts = count_lines(label, rows, found[name])
        lines += counts
        failures += len(counts)
        if found[name]:
            judged, failed = judge(label, in_pitches(found[name]), rule)
            lines += judged
            failures += failed
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="centroid errors of the drawn cells, read from a flat extraction of each")
    parser.add_argument("scripts", nargs="+", help="layout scripts, each with its placement and terminals as data")
    parser.add_argument("--ext", action="append",
                        help="a flat extraction to read in place of the drawn cell, one a script in order")
    args = parser.parse_args(argv)
    if args.ext and len(args.ext) != len(args.scripts):
        parser.error("give one --ext for each script")

    failures = 0
    for index, script in enumerate(args.scripts):
        stem = Path(script).stem
        try:
            if args.ext:
                ext = Path(args.ext[index])
            else:
                ext = extract(Path("build/layout") / f"{stem}.mag", Path("build/centroid") / stem)
            lines, failed = check(script, ext)
            print("\n".join(lines))
            failures += failed
        except (OSError, PlacementError) as error:
            print(f"centroid: {script}: {error}", file=sys.stderr)
            return 2

    print(f"centroid_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
