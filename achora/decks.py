import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_IMAGE = ROOT / "build/rtl/sar.vvp"


def require_logic_image(bench):
    if not LOGIC_IMAGE.is_file():
        sys.exit(f"{bench}: the logic image {LOGIC_IMAGE.relative_to(ROOT)} is missing; run make rtl first")


def expand(path, seen=()):
    """Deck text with the project's includes read in and $ROOT set."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and (ROOT / match[1]).is_file() and (ROOT / match[1]) not in seen:
            lines += expand(ROOT / match[1], (*seen, path)).splitlines()
        elif not line.strip().lower() == ".end" or not seen:
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(bench, name, body, folder, parameters=""):
    """Runs one deck on the cells that signoff supplies, and stops the bench when ngspice fails."""
    simulate_together(bench, [(name, body, folder, parameters)])


def simulate_together(bench, runs):
    """Runs decks given as (name, body, folder, parameters) at once, one ngspice process each, and stops the bench
    when any fails once all have ended."""
    started = []
    for name, body, folder, parameters in runs:
        deck = folder / f"{name}.sp"
        title, rest = body.split("\n", 1)
        deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                        f"{parameters}{rest}")

        # each run logs to a file, because a full pipe would stall a run while another is awaited
        log = deck.with_suffix(".log").open("w")
        started.append((deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                                     stderr=subprocess.STDOUT)))

    failed = []
    for deck, log, process in started:
        process.wait()
        log.close()
        sys.stdout.write(deck.with_suffix(".log").read_text(errors="replace"))
        if process.returncode != 0:
            failed.append(f"{deck.name} (exit {process.returncode})")
    sys.stdout.flush()
    if failed:
        sys.exit(f"{bench}: ngspice failed on {', '.join(failed)}")
