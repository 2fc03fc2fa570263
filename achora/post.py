import argparse
import os
import sys
from pathlib import Path

import numpy as np

from achora import measure


def filter_figures(table):
    freq, gain = table[:, 0], table[:, 1]
    edge = measure.ripple_edge_hz(freq, gain)
    return {
        "edge_error_pct": measure.edge_error_pct(edge),
        "ripple_db": measure.ripple_db(freq, gain, edge),
        "atten_3mhz_db": measure.attenuation_db(freq, gain),
        "gain_db": measure.gain_at(freq, gain, measure.REFERENCE_HZ),
    }


def startup_figures(table, step_time=30e-6, ramp_time=0.0, tolerance=1e-3):
    """Settling after the supply ramp, and the common-mode step response of the node 1 pair.

    settle_us counts from ramp_time, the end of the supply ramp, so that a slow ramp is not charged for
    the time that the supply itself takes.
    """
    time = table[:, 0]
    vtune, out_p, out_n, n1_p, n1_n, n2_p, n2_n = (table[:, 2 * k + 1] for k in range(7))
    nodes = [vtune, (out_p + out_n) / 2, out_p - out_n, (n1_p + n1_n) / 2, n1_p - n1_n, (n2_p + n2_n) / 2, n2_p - n2_n]
    before = time < step_time
    if not before.any() or time[-1] <= step_time:
        raise measure.MeasureError("the record does not span the common-mode step")
    if not 0.0 <= ramp_time < step_time - 0.5e-6:
        raise measure.MeasureError("the supply ramp must end before the common-mode step")
    settled = [np.interp(step_time - 0.5e-6, time, node) for node in nodes]
    away = np.zeros_like(time, dtype=bool)
    for node, final in zip(nodes, settled):
        away |= np.abs(node - final) > tolerance
    away &= before
    if away[before][-1]:
        raise measure.MeasureError("a node is still moving when the common-mode step arrives")
    figures = {"settle_us": 1e6 * max(0.0, time[away].max() - ramp_time) if away.any() else 0.0}

    # the feed-forward cancels most of the step, so node 1 answers with a blip: its ringing is the
    # excursion past the final value after the largest one, as a share of the largest one
    common = (n1_p + n1_n) / 2
    after = time >= step_time
    excursion = common[after] - common[-1]
    largest = int(np.argmax(np.abs(excursion)))
    if abs(excursion[largest]) < 1e-4:
        figures["cm_overshoot_pct"] = 0.0
    else:
        sign = np.sign(excursion[largest])
        figures["cm_overshoot_pct"] = 100.0 * max(0.0, np.max(-sign * excursion[largest:])) / abs(excursion[largest])
    figures["cm_peak_mv"] = 1e3 * abs(excursion[largest])
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m achora.post")
    parser.add_argument("kind", choices=["ac", "startup"])
    parser.add_argument("file")
    parser.add_argument("--step-us", type=float, default=30.0, help="time of the common-mode step (startup)")
    parser.add_argument("--ramp-us", type=float, default=0.0, help="end of the supply ramp (startup)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if arguments.kind == "ac":
            figures = filter_figures(measure.load_table(folder / arguments.file, 2))
        else:
            table = measure.load_table(folder / arguments.file, 14)
            figures = startup_figures(table, 1e-6 * arguments.step_us, 1e-6 * arguments.ramp_us)
        print_figures(figures)
    except measure.MeasureError as error:
        sys.exit(f"post: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
