# The AC runs as a second deck with the code entered by pins, because an operating point after a
# transient is computed afresh and the co-simulated logic gives no outputs at an operating point.
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora import measure  # noqa: E402
from achora.decks import expand, require_logic_image, simulate_together  # noqa: E402
from achora.post import filter_figures, print_figures, second_range_figures  # noqa: E402

CLOCK_HZ = 4e6
SAMPLE_RATE = 40e6
FIRST_PRECHARGE_CYCLES = 22


class Range(NamedTuple):
    deck: str
    logic: str
    tone: str
    tone_hz: float
    tone_start: float
    record: tuple
    bank_on: bool
    bank_slow: bool


# each range runs from its own power-up, the two at once; the banks are on in the first range and off in the
# second, where the logic raises bank_slow after the bank hold
FIRST = Range("cal_tran", "logic.txt", "tone.txt", 200e3, 25e-6, (30e-6, 35e-6), True, False)
SECOND = Range("cal_tran_2mhz", "logic_2mhz.txt", "tone_2mhz.txt", 400e3, 25e-6, (29e-6, 34e-6), False, True)


def waveforms(path, count):
    table = measure.load_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def calibration(folder, vdd, span):
    """One range's calibration: its reset release, cycles to done, code at done and THD of the tone after."""
    threshold = vdd / 2
    time, (clock, reset, done, *bits, bank_on, bank_slow) = waveforms(folder / span.logic, 11)
    clock_edges = measure.rising_edges(time, clock, threshold)
    releases = measure.rising_edges(time, reset, threshold)
    dones = measure.rising_edges(time, done, threshold)
    if len(releases) != 1 or len(dones) != 1:
        raise measure.MeasureError(f"{span.logic}: {len(releases)} reset releases and {len(dones)} done edges, "
                                   "expected one of each")
    release, finish = releases[0], dones[0]
    if finish >= span.tone_start:
        raise measure.MeasureError(f"{span.logic}: done rises at {finish * 1e6:.3f} us, after the tone starts")

    # the banks hold their state from done to the end of the tone record
    after = time > finish + 50e-9
    for name, node, high in (("bank_on", bank_on, span.bank_on), ("bank_slow", bank_slow, span.bank_slow)):
        if not np.all((node[after] > threshold) == high):
            raise measure.MeasureError(f"{span.logic}: {name} is not {'high' if high else 'low'} from done on")

    time_tone, (out_p, out_n) = waveforms(folder / span.tone, 2)
    start, stop = span.record
    if time_tone[-1] < stop:
        raise measure.MeasureError(f"{span.tone}: the tone record ends before {stop * 1e6:g} us")
    sample_times = start + np.arange(int(round((stop - start) * SAMPLE_RATE))) / SAMPLE_RATE
    return {
        "release": release,
        "cycles": measure.clock_cycles(clock_edges, release, finish),
        "code": measure.code_from_levels([np.interp(finish + 50e-9, time, bit) for bit in bits], threshold),
        "thd": measure.thd_dbc(np.interp(sample_times, time_tone, out_p - out_n), SAMPLE_RATE, span.tone_hz),
    }


def calibrations(folder, vdd):
    first, second = calibration(folder, vdd, FIRST), calibration(folder, vdd, SECOND)

    # recal_code is the second range's code at done, from its own power-up
    return {
        "cal_cycles": max(first["cycles"], second["cycles"]),
        "code": first["code"],
        "recal_code": second["code"],
        "enable_cycles": enable_cycles(folder, first["release"]),
        "thd_dbc": first["thd"],
        "thd_2mhz_dbc": second["thd"],
    }


def enable_cycles(folder, start):
    """Cycles from reset release until the master and preamplifier are settled for the first trial."""
    time, (master_p, master_n, master_bias, preamp_bias) = waveforms(folder / "enable.txt", 4)
    first_precharge = start + FIRST_PRECHARGE_CYCLES / CLOCK_HZ
    reference = first_precharge - 2 / CLOCK_HZ
    window = (time > start) & (time < first_precharge)
    # each node is judged against its own level two cycles before the first precharge, because
    # mismatch alone can hold the parked outputs a few mV away from vcm
    if not window.any() or time[-1] < first_precharge:
        raise measure.MeasureError("the enable record does not span the wake time")

    # the parked outputs carry a few mV of spikes at every clock edge, so they are judged as their
    # mean over each clock period
    period = 1 / CLOCK_HZ
    uniform = np.arange(time[0], time[-1], period / 64)
    outputs = [np.interp(time, uniform, np.convolve(np.interp(uniform, time, node), np.ones(64) / 64, mode="same"))
               for node in (master_p, master_n)]

    wrong = np.zeros_like(time, dtype=bool)
    for node in outputs:
        wrong |= np.abs(node - np.interp(reference, time, node)) > 1e-3
    for node in (master_bias, preamp_bias):
        settled = np.interp(reference, time, node)
        wrong |= np.abs(node - settled) > 0.01 * abs(settled)
    wrong &= window
    last_wrong = time[wrong].max() if wrong.any() else start
    return (last_wrong - start) * CLOCK_HZ


def filter_ac(folder, codes, vdd):
    """Both ranges' AC at each range's code entered by pins; one run serves both when the codes are equal."""
    folders = [folder] if codes[0] == codes[1] else [folder, folder / "second_range"]
    for place in folders[1:]:
        place.mkdir(exist_ok=True)
    simulate_together("cal", [("cal_ac", expand(ROOT / "benches/cal_ac.sp"), place, f".param code={code}\n")
                              for place, code in zip(folders, codes)])
    ac_codes = []
    for place, code in zip(folders, codes):
        levels = measure.load_table(place / "bits.txt", 12, min_rows=1)[0, 1::2]
        ac_codes.append(measure.check_ac_code(code, measure.code_from_levels(levels, vdd / 2)))

    # ac_recal_code is the code that the second range's AC ran at
    figures = {"ac_code": ac_codes[0]} | filter_figures(measure.load_table(folder / "ac.txt", 2))
    figures["ac_recal_code"] = ac_codes[-1]
    return figures | second_range_figures(measure.load_table(folders[-1] / "ac_2mhz.txt", 2))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    require_logic_image("cal")
    simulate_together("cal", [(span.deck, expand(ROOT / f"benches/{span.deck}.sp"), folder, "")
                              for span in (FIRST, SECOND)])
    try:
        figures = calibrations(folder, vdd)
        figures |= filter_ac(folder, (figures["code"], figures["recal_code"]), vdd)
    except measure.MeasureError as error:
        sys.exit(f"cal: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
