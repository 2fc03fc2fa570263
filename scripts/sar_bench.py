import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora import sarlog  # noqa: E402

SOURCES = [ROOT / "rtl" / "sar.sv", ROOT / "rtl" / "sar_tb.sv"]
FIGURES = ("failures", "unknown_outputs", "searches", "logged_bits", "range_changes", "bank_hold_falls",
           "slow_closes", "hard_closes", "slow_ends")


def run(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=600, **options)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"{command[0]}: {error}", file=sys.stderr)
        return None


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "sar_bench"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sar_tb.vvp"
    log = work / "sar.log"
    for stale in (image, log):
        stale.unlink(missing_ok=True)

    # build
    built = run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)])
    if built is None or built.returncode != 0:
        print(built.stderr if built else "", file=sys.stderr)
        print("the bench does not build", file=sys.stderr)
        return 1

    # run
    ran = run(["vvp", "-n", str(image), f"+log={log}"], cwd=work)
    if ran is None or ran.returncode != 0:
        print(ran.stdout + ran.stderr if ran else "", file=sys.stderr)
        print("the bench did not finish", file=sys.stderr)
        return 1

    values = {}
    for line in ran.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match[1] in FIGURES:
            values[match[1]] = int(match[2])
        elif line.startswith("FAIL"):
            print(line)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        print(ran.stdout, file=sys.stderr)
        print(f"the bench printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    # the log's own account of every decision
    try:
        decisions = sarlog.read(log)
    except sarlog.SarLogError as error:
        print(error, file=sys.stderr)
        return 1
    if len(decisions) != values["logged_bits"]:
        print(f"the log holds {len(decisions)} decisions, the bench wrote {values['logged_bits']}", file=sys.stderr)
        return 1
    wrong = sarlog.contradictions(decisions)
    for decision in wrong[:20]:
        print(f"log line {decision.line}: bit {decision.bit} of trial {decision.trial} kept {decision.kept} "
              f"after comparator {decision.comp}")

    print(f"searches = {values['searches']}")
    print(f"range_changes = {values['range_changes']}")
    print(f"bank_hold_falls = {values['bank_hold_falls']}")
    print(f"slow_closes = {values['slow_closes']}")
    print(f"hard_closes = {values['hard_closes']}")
    print(f"slow_ends = {values['slow_ends']}")
    print(f"log_contradictions = {len(wrong)}")
    print(f"unknown_outputs = {values['unknown_outputs']}")
    print(f"failures = {values['failures'] + len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
