import argparse
import re
import sys

from catcal.waveform import resolve


EXTRACTED_NAME = re.compile(r"^(X|C|Cw|R)\d+$")


def subcircuit(lines, name):
    """Comment line above .subckt NAME and the body, or None."""
    body = None
    heading = ""
    previous = ""
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            heading = previous
        elif body is not None and keyword.startswith(".ends"):
            return heading, body
        elif body is not None:
            body.append(line)
        previous = line
    return None


def is_extracted(name, heading, body):
    # A drawn block's schematic has no wire loads either, so the guard asks for what only an
    # extraction has: the run's note that Magic extracted the cell, and every element renumbered.
    if heading.strip().lower() != f"* {name}, extracted by magic":
        return False
    elements = [line.split()[0] for line in body if line.split() and line.split()[0][0] not in "*+."]
    return bool(elements) and all(EXTRACTED_NAME.match(element) for element in elements)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fail unless the run simulated these cells extracted")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="cells.spice")
    args = parser.parse_args(argv)

    path = resolve(args.netlist)
    if not path.is_file():
        print(f"extracted: {path}: no netlist of the run", file=sys.stderr)
        return 1
    lines = path.read_text().splitlines()

    status = 0
    for cell in args.cells:
        found = subcircuit(lines, cell)
        if found is None:
            print(f"extracted: {cell} is not in {path}", file=sys.stderr)
            status = 1
        elif not is_extracted(cell, *found):
            print(f"extracted: {cell} was simulated from its schematic; this row needs its extracted layout",
                  file=sys.stderr)
            status = 1
        else:
            print(f"extracted view of {cell} simulated")
    return status


if __name__ == "__main__":
    sys.exit(main())
