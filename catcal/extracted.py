import argparse
import sys

from catcal.waveform import resolve


def subcircuit(lines, name):
    """Body of .subckt NAME in a netlist, or None."""
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif body is not None and keyword.startswith(".ends"):
            return body
        elif body is not None:
            body.append(line)
    return None


def is_schematic(body):
    # a drawn block loses the estimated wire loads (cw_NET) of its schematic
    return any(line.split()[0].lower().startswith("cw_") for line in body if line.split())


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
        body = subcircuit(lines, cell)
        if body is None:
            print(f"extracted: {cell} is not in {path}", file=sys.stderr)
            status = 1
        elif is_schematic(body):
            print(f"extracted: {cell} was simulated from its schematic; this row needs its extracted layout",
                  file=sys.stderr)
            status = 1
        else:
            print(f"extracted view of {cell} simulated")
    return status


if __name__ == "__main__":
    sys.exit(main())
