import argparse
import re
import sys
from pathlib import Path

DUMMY = "D"
COMMON_LIMIT = 0.1
CENTRED_LIMIT = 0.5
ROUNDING = 1e-9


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


def read_script(path):
    """Placements and rules that a layout script keeps as data."""
    text = Path(path).read_text()
    placements = {}
    for match in re.finditer(r"^[ \t]*set[ \t]+placement\((\w+)\)[ \t]+(?=\{)", text, re.M):
        body, _ = braced(text, match.end())
        rows = [tcl_list(row) for row in tcl_list(body)]
        placements[match.group(1)] = rows
    rules = dict(re.findall(r"^[ \t]*set[ \t]+centroid\((\w+)\)[ \t]+(\w+)[ \t]*$", text, re.M))

    if not placements:
        raise PlacementError(f"{path}: no placement(NAME) in the script")
    unpaired = sorted(placements.keys() ^ rules.keys())
    if unpaired:
        raise PlacementError(f"{path}: placement and centroid rule not both given for {', '.join(unpaired)}")
    return {name: (placements[name], rules[name]) for name in placements}


def centroids(rows):
    """Centroid of each symbol, in slot pitches from the top-left slot, and the grid's centre."""
    if not rows or not rows[0]:
        raise PlacementError("empty placement")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise PlacementError("rows of unequal length")

    sums = {}
    for y, row in enumerate(rows):
        for x, symbol in enumerate(row):
            if symbol == DUMMY:
                continue
            sx, sy, count = sums.get(symbol, (0.0, 0.0, 0))
            sums[symbol] = (sx + x, sy + y, count + 1)
    if not sums:
        raise PlacementError("no device in the placement")
    found = {symbol: (sx / count, sy / count) for symbol, (sx, sy, count) in sums.items()}
    centre = ((width - 1) / 2, (len(rows) - 1) / 2)
    return found, centre


def distance(a, b):
    """Larger of the two axis offsets, in pitches."""
    return max(abs(a[0] - b[0]), abs(a[1] - b[1]))


def judge(name, rows, rule):
    """Lines to print and the number of failures for one placement."""
    found, centre = centroids(rows)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroid errors of the placements kept in layout scripts")
    parser.add_argument("scripts", nargs="+")
    args = parser.parse_args(argv)

    failures = 0
    for script in args.scripts:
        try:
            groups = read_script(script)
            for name, (rows, rule) in groups.items():
                lines, failed = judge(f"{Path(script).stem}.{name}", rows, rule)
                print("\n".join(lines))
                failures += failed
        except (OSError, PlacementError) as error:
            print(f"centroid: {script}: {error}", file=sys.stderr)
            return 2

    print(f"centroid_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
