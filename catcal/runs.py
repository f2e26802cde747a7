import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the decks echo "name = number" flush left; ngspice's own padded meas lines are not figures
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(?: (.*))?$")


class FigureError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a run's log; a missing log gives none."""
    figures = {}
    if path.is_file():
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float((match.group(2) or "").strip())
            except ValueError:
                value = math.nan
            # an echo of a vector that a failed measure left undefined prints nothing after the sign
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: {match.group(1)} is not a number: {line.strip()}")
            figures[match.group(1)] = value
    return figures


def corner_lines(corners, names):
    lines = ["| Corner | Devices | Supply (V) | Temperature (°C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def git_state(folders):
    """The commit and the files under folders that differ from it."""
    def git(*arguments):
        return subprocess.run(["git", "--no-optional-locks", *arguments], cwd=ROOT,
                              capture_output=True, text=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *folders)
    return commit, [line[3:] for line in changed.splitlines()]
