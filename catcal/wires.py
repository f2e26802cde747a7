"""Top-level wiring of the drawn macro against the wire estimates of spice/catcal_ota.spice."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", re.I)


class WiresError(Exception):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise WiresError(f"not a value: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def subcircuits(path):
    """name -> (ports, element lines), continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def capacitance(elements, prefix="c"):
    """Net -> sum of the capacitors on it, a coupling capacitor counted on both of its nets."""
    total = {}
    for words in elements:
        if words[0].lower().startswith(prefix) and len(words) >= 4:
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + value(words[3])
    return total


def instances(elements):
    """Instance lines as (nets, cell)."""
    return [(words[1:-1], words[-1]) for words in elements if words[0].lower().startswith("x")]


def drawn_wiring(schematic, macro, blocks):
    """Per macro net: the estimate, the macro's capacitance and the blocks' own share."""
    top = subcircuits(schematic)
    if "catcal_ota" not in top or "catcal_ota_core" not in top:
        raise WiresError(f"{schematic}: no catcal_ota and catcal_ota_core")

    # core nets to macro nets, through the one instance of the core
    ports, elements = top["catcal_ota"]
    core_ports = top["catcal_ota_core"][0]
    (nets, _), = instances(elements)
    to_macro = dict(zip(core_ports, nets))

    # signoff names the inner nets of the flat extraction after the schematic's hierarchy
    def macro_net(net):
        return to_macro.get(net, f"xcore_{net}")

    estimates = {}
    for net, farads in capacitance(top["catcal_ota_core"][1], prefix="cw_").items():
        if net != "vss":
            estimates[macro_net(net)] = estimates.get(macro_net(net), 0.0) + farads

    flat = subcircuits(macro).get("catcal_ota")
    if flat is None:
        raise WiresError(f"{macro}: no catcal_ota")
    total = capacitance(flat[1])

    own = {}
    for nets, cell in instances(top["catcal_ota_core"][1]):
        if cell not in blocks:
            raise WiresError(f"no extraction of {cell}")
        extracted = subcircuits(blocks[cell]).get(cell)
        if extracted is None:
            raise WiresError(f"{blocks[cell]}: no {cell}")
        block_total = capacitance(extracted[1])
        for port, net in zip(extracted[0], nets):
            own[macro_net(net)] = own.get(macro_net(net), 0.0) + block_total.get(port, 0.0)

    rows = []
    for net in sorted(estimates):
        if net not in total:
            raise WiresError(f"{macro}: no capacitance on {net}; is the net labelled in the macro?")
        rows.append((net, estimates[net], total[net], own.get(net, 0.0)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="top-level wiring of the macro against its wire estimates")
    parser.add_argument("--schematic", default="spice/catcal_ota.spice")
    parser.add_argument("--macro", default="build/extracted/catcal_ota.spice")
    parser.add_argument("--blocks", default="build/extracted")
    args = parser.parse_args(argv)

    try:
        for path in [Path(args.schematic), Path(args.macro)]:
            if not path.is_file():
                raise WiresError(f"{path}: missing")
        core = subcircuits(args.schematic).get("catcal_ota_core")
        if core is None:
            raise WiresError(f"{args.schematic}: no catcal_ota_core")
        blocks = {cell: Path(args.blocks) / f"{cell}.spice" for _, cell in instances(core[1])}
        for path in blocks.values():
            if not path.is_file():
                raise WiresError(f"{path}: missing")
        rows = drawn_wiring(args.schematic, args.macro, blocks)
    except (OSError, WiresError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 2

    short = 0
    print("| Net | Estimate (fF) | Macro (fF) | Blocks (fF) | Top-level wiring (fF) |")
    print("|---|---|---|---|---|")
    for net, estimate, total, own in rows:
        wiring = total - own
        mark = "" if wiring <= estimate else " **over the estimate**"
        short += wiring > estimate
        print(f"| {net} | {estimate * 1e15:.1f} | {total * 1e15:.1f} | {own * 1e15:.1f} | {wiring * 1e15:.1f}{mark} |")
    print(f"wires_over_estimate = {short}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
