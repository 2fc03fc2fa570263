import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["search", "target", "bit", "trial", "comp", "kept"]


class SarLogError(Exception):
    pass


@dataclass(frozen=True)
class Decision:
    line: int
    search: int
    target: float
    bit: int
    trial: int
    comp: int
    kept: int

    @property
    def contradicted(self):
        # a high comparator reads the trial's Gm above the target's, so the bit must be cleared
        return self.kept != 1 - self.comp


def parse_line(number, text):
    fields = text.split()
    if len(fields) != len(HEADER):
        raise SarLogError(f"line {number}: {len(fields)} fields, expected {len(HEADER)}")
    try:
        search, bit, trial, comp, kept = (int(fields[k]) for k in (0, 2, 3, 4, 5))
        target = float(fields[1])
    except ValueError as error:
        raise SarLogError(f"line {number}: {error}") from error
    if not 0 <= bit <= 5:
        raise SarLogError(f"line {number}: bit {bit} outside 0 to 5")
    if not 0 <= trial <= 63:
        raise SarLogError(f"line {number}: trial code {trial} outside 0 to 63")
    if comp not in (0, 1) or kept not in (0, 1):
        raise SarLogError(f"line {number}: comparator result and kept value must be 0 or 1")
    if not (trial >> bit) & 1 or trial & ((1 << bit) - 1):
        raise SarLogError(f"line {number}: trial code {trial} is not a trial of bit {bit}")
    return Decision(number, search, target, bit, trial, comp, kept)


def read(path):
    """Every decision of a SAR log, in order; a log that is missing, empty or out of order raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SarLogError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != HEADER:
        raise SarLogError(f"{path} does not begin with the header '{' '.join(HEADER)}'")

    decisions = []
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        decision = parse_line(number, text)
        previous = decisions[-1] if decisions else None
        if previous and previous.search == decision.search:
            if decision.bit != previous.bit - 1:
                raise SarLogError(f"line {number}: bit {decision.bit} follows bit {previous.bit}")
        elif decision.bit != 5:
            raise SarLogError(f"line {number}: search {decision.search} begins at bit {decision.bit}")
        decisions.append(decision)
    if not decisions:
        raise SarLogError(f"{path} holds no decisions")
    return decisions


def contradictions(decisions):
    return [decision for decision in decisions if decision.contradicted]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check every kept bit of a SAR log against its comparator result.")
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        decisions = read(args.log)
    except SarLogError as error:
        print(error, file=sys.stderr)
        return 2
    wrong = contradictions(decisions)
    for decision in wrong:
        print(f"line {decision.line}: search {decision.search}, bit {decision.bit}, trial {decision.trial}: "
              f"comparator {decision.comp} but kept {decision.kept}")
    print(f"log_bits = {len(decisions)}")
    print(f"log_contradictions = {len(wrong)}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
