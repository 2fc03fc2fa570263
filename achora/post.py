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


def second_range_figures(table):
    """The 2.0 MHz range: its edge, ripple, attenuation at 6.0 MHz and passband gain."""
    freq, gain = table[:, 0], table[:, 1]
    edge = measure.ripple_edge_hz(freq, gain)
    return {
        "edge_2mhz_error_pct": measure.edge_error_pct(edge, measure.SECOND_EDGE_HZ),
        "ripple_2mhz_db": measure.ripple_db(freq, gain, edge),
        "atten_6mhz_db": measure.attenuation_db(freq, gain, measure.SECOND_STOPBAND_HZ),
        "gain_2mhz_db": measure.gain_at(freq, gain, measure.REFERENCE_HZ),
    }


def startup_figures(table, step_time=30e-6, ramp_time=0.0, tolerance=1e-3, end_time=None):
    """Settling after the supply ramp, and the common-mode step response of the node 1 pair.

    settle_us counts from ramp_time, the end of the supply ramp, so that a slow ramp is not charged for
    the time that the supply itself takes. The step's response is read up to end_time, by default the
    end of the record.
    """
    time = table[:, 0]
    vtune, out_p, out_n, n1_p, n1_n, n2_p, n2_n = (table[:, 2 * k + 1] for k in range(7))
    nodes = [vtune, (out_p + out_n) / 2, out_p - out_n, (n1_p + n1_n) / 2, n1_p - n1_n, (n2_p + n2_n) / 2, n2_p - n2_n]
    before = time < step_time
    if end_time is None:
        end_time = time[-1]
    if not before.any() or time[-1] <= step_time or end_time <= step_time or end_time > time[-1]:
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
    after = (time >= step_time) & (time <= end_time)
    excursion = common[after] - np.interp(end_time, time, common)
    largest = int(np.argmax(np.abs(excursion)))
    if abs(excursion[largest]) < 1e-4:
        figures["cm_overshoot_pct"] = 0.0
    else:
        sign = np.sign(excursion[largest])
        figures["cm_overshoot_pct"] = 100.0 * max(0.0, np.max(-sign * excursion[largest:])) / abs(excursion[largest])
    figures["cm_peak_mv"] = 1e3 * abs(excursion[largest])
    return figures


def range_change_mv(table, change_time, vcm=1.0, lead=0.1e-6):
    """Largest excursion of the output common mode from vcm, from just before the change to the end."""
    time = table[:, 0]
    out_p, out_n = table[:, 3], table[:, 5]
    if time[0] > change_time - lead or time[-1] <= change_time:
        raise measure.MeasureError("the record does not span the range change")
    window = time >= change_time - lead
    excursion = (out_p[window] + out_n[window]) / 2 - vcm
    largest = int(np.argmax(np.abs(excursion)))
    return 1e3 * float(excursion[largest])


def two_range_figures(first, second, first_step, second_step, change_time=None, ramp_time=0.0):
    """Both power-ups, each with its common-mode step, and the change from the second range to the first if
    the second record holds one.

    A second record that changes range after its common-mode step has the step read up to the change. Each
    shared figure is the worse of the two ranges.
    """
    if change_time is not None and not second_step < change_time:
        raise measure.MeasureError("the second range's common-mode step must come before the range change")
    second_end = None if change_time is None else change_time - 0.1e-6
    ranges = {
        "1mhz": startup_figures(first, first_step, ramp_time),
        "2mhz": startup_figures(second, second_step, ramp_time, end_time=second_end),
    }
    figures = {}
    for name in ("settle_us", "cm_overshoot_pct", "cm_peak_mv"):
        figures[name] = max(values[name] for values in ranges.values())
        for edge, values in ranges.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{edge}_{unit}"] = values[name]
    if change_time is not None:
        figures["range_change_cm_mv"] = range_change_mv(second, change_time)
    return figures


def plate_discharge(table, change_time, period):
    """The plate's mean over each period of the tone, from 90 % to 10 % of its level at the change.

    The gate line's level at each end shows where in the switches' turn-on the discharge ran.
    """
    time, gate, plate = table[:, 0], table[:, 1], table[:, 3]
    if time[0] > change_time - period or time[-1] < change_time + 4 * period:
        raise measure.MeasureError("the record does not span the range change")
    uniform = np.arange(time[0], time[-1], period / 200)
    mean = np.convolve(np.interp(uniform, time, plate), np.ones(200) / 200, mode="valid")
    centre = uniform[100:100 + len(mean)]
    start = np.interp(change_time - period / 2, centre, mean)
    if start < 5e-3:
        raise measure.MeasureError(f"the plate holds {1e3 * start:.3g} mV at the change, too little to judge")
    after = centre > change_time
    crossings = []
    for share in (0.9, 0.1):
        below = after & (mean < share * start)
        if not below.any():
            raise measure.MeasureError(f"the plate does not fall below {100 * share:g} % of its level")
        crossings.append(centre[below][0])
    return {
        "plate_start_mv": 1e3 * start,
        "discharge_us": 1e6 * (crossings[1] - crossings[0]),
        "discharge_delay_us": 1e6 * (crossings[0] - change_time),
        "gate_at_90pct_v": float(np.interp(crossings[0], time, gate)),
        "gate_at_10pct_v": float(np.interp(crossings[1], time, gate)),
    }


def range_change_figures(table, change_time, period):
    """A change to the first range under a tone: the output common mode's excursion from vcm, and how far
    the plates had discharged by the end of the record (one unit's plate, its mean over the last period)."""
    time, gate, plate = table[:, 0], table[:, 1], table[:, 11]
    last = time >= time[-1] - period
    if time[-1] - change_time < period:
        raise measure.MeasureError("the record ends too soon after the range change")
    return {
        "cm_mv": range_change_mv(table, change_time),
        "plate_end_mv": 1e3 * float(np.mean(np.interp(np.linspace(time[-1] - period, time[-1], 200), time, plate))),
        "gate_end_v": float(gate[-1]),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m achora.post")
    parser.add_argument("kind", choices=["ac", "startup", "bank_driver", "range_change"])
    parser.add_argument("file")
    parser.add_argument("--second", help="the second range's response (ac) or power-up record (startup)")
    parser.add_argument("--step-us", type=float, default=30.0, help="time of the common-mode step (startup)")
    parser.add_argument("--ramp-us", type=float, default=0.0, help="end of the supply ramp (startup)")
    parser.add_argument("--second-step-us", type=float, help="time of its common-mode step (startup)")
    parser.add_argument("--change-us", type=float, help="time of the change to the first range (startup, bank_driver, range_change)")
    parser.add_argument("--tone-hz", type=float, default=400e3, help="the tone through the change (bank_driver, range_change)")
    arguments = parser.parse_args(argv)
    second_range = (arguments.second, arguments.second_step_us)
    if arguments.kind == "startup" and any(value is not None for value in second_range) and None in second_range:
        parser.error("--second and --second-step-us go together (startup)")
    if arguments.kind == "startup" and arguments.change_us is not None and arguments.second is None:
        parser.error("--change-us needs --second (startup)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if arguments.kind == "range_change":
            if arguments.change_us is None:
                parser.error("range_change needs --change-us")
            figures = range_change_figures(measure.load_table(folder / arguments.file, 12), 1e-6 * arguments.change_us,
                                           1 / arguments.tone_hz)
        elif arguments.kind == "bank_driver":
            if arguments.change_us is None:
                parser.error("bank_driver needs --change-us")
            figures = plate_discharge(measure.load_table(folder / arguments.file, 4), 1e-6 * arguments.change_us,
                                      1 / arguments.tone_hz)
        elif arguments.kind == "ac":
            figures = filter_figures(measure.load_table(folder / arguments.file, 2))
            if arguments.second:
                figures |= second_range_figures(measure.load_table(folder / arguments.second, 2))
        else:
            table = measure.load_table(folder / arguments.file, 14)
            if arguments.second is None:
                figures = startup_figures(table, 1e-6 * arguments.step_us, 1e-6 * arguments.ramp_us)
            else:
                second = measure.load_table(folder / arguments.second, 14)
                change = None if arguments.change_us is None else 1e-6 * arguments.change_us
                figures = two_range_figures(
                    table, second, 1e-6 * arguments.step_us, 1e-6 * arguments.second_step_us,
                    change, 1e-6 * arguments.ramp_us)
        print_figures(figures)
    except measure.MeasureError as error:
        sys.exit(f"post: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
