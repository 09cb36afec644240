# Syltune record stamps and tables

import math
import re
import subprocess
import textwrap
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# sources whose change would change a record's figures
SOURCES = ("benches", "board", "corners", "model", "python", "scripts", "signoff", "spice", "layout")


class StampError(RuntimeError):
    pass


def _git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise StampError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def bench_figures(log, names, label, error=ValueError):
    """Values that a bench printed as 'name = number', each exactly once; anything else raises error."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", log)
        if len(found) != 1:
            raise error(f"{label}: {name} is printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise error(f"{label}: {name} = {found[0].strip()!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise error(f"{label}: {name} = {found[0].strip()} is not finite")
    return values


def stamp(command, sources=SOURCES):
    """Commit, date and command of a run, with the sources that differ from the commit."""
    changed = _git("status", "--porcelain", "--", *sources).splitlines()
    return {"command": command,
            "commit": _git("rev-parse", "--short", "HEAD").strip(),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d"),
            "changed": sorted({line[3:].strip() for line in changed})}


def stamp_sentence(made):
    """The stamp as a sentence for a record's head."""
    tree = ""
    if made["changed"]:
        tree = f" The working tree differed from that commit in {', '.join(made['changed'])}."
    return f"Made by ``{made['command']}`` at commit {made['commit']} on {made['date']}.{tree}"


def progress(message):
    print(f"-- {message}", flush=True)


def prose(text):
    """One paragraph, refilled."""
    return textwrap.fill(" ".join(text.split()), width=110, break_on_hyphens=False, break_long_words=False)


def table(header, rows):
    """An RST simple table."""
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule])
