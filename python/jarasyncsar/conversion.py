"""Conversion time, track falling to done, and the order of sampler turn-off and the first clkc edge."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import SCHEDULES  # noqa: E402
from jarasyncsar.records import crossings, read_conversions, read_waveforms, report, run_folder  # noqa: E402

WAVES = ["track", "done", "clkc", "gatep", "gaten", "vinp", "vinn", "topp", "topn"]
OFF_VGS = 0.2  # V, a sampling switch counts as off once its gate is this close to its lower terminal


def first_after(times, start, stop):
    later = times[(times > start) & (times < stop)]
    return float(later[0]) if later.size else math.nan


def switch_off(time, gate, terminal_a, terminal_b, start, stop):
    """First time after start that the gate sits less than OFF_VGS above both terminals and stays so until stop."""
    window = (time >= start) & (time < stop)
    drive = gate[window] - np.minimum(terminal_a[window], terminal_b[window])
    on = np.nonzero(drive >= OFF_VGS)[0]
    if on.size == 0:
        return float(time[window][0]) if window.any() else math.nan
    if on[-1] + 1 >= drive.size:
        return math.nan
    return float(time[window][on[-1] + 1])


def judge(time, waves, conversions, schedule, vdd):
    half = vdd / 2
    falls = crossings(time, waves["track"], half, rising=False)
    rises = crossings(time, waves["track"], half, rising=True)
    dones = crossings(time, waves["done"], half, rising=True)
    clocks = crossings(time, waves["clkc"], half, rising=True)
    reported = {schedule.conversion_at(conversion.closed_ns) for conversion in conversions}
    timeouts = sum(conversion.timeout for conversion in conversions)
    times, early, unfinished = [], 0, 0
    sign_cycles, bit_cycles, last_cycles = [], [], []
    for fall in falls:
        conversion = schedule.conversion_at(fall * 1e9)
        if conversion is None or conversion not in reported:
            continue
        following = rises[rises > fall]
        stop = float(following[0]) if following.size else float(time[-1])
        done = first_after(dones, fall, stop)
        if math.isnan(done):
            unfinished += 1
            continue
        times.append((done - fall) * 1e9)
        clock = first_after(clocks, fall, stop)
        # the sign cycle runs from track falling to the clkc rise of bit 6, and each bit
        # cycle from one clkc rise to the next; the last ends at done
        rising = clocks[(clocks > fall) & (clocks < done)]
        if rising.size == 8:
            sign_cycles.append((rising[1] - fall) * 1e9)
            bit_cycles.append(float(np.diff(rising[1:]).max()) * 1e9)
            last_cycles.append((done - rising[-1]) * 1e9)
        off = max(switch_off(time, waves[gate], waves[source], waves[top], fall, stop)
                  for gate, source, top in (("gatep", "vinp", "topp"), ("gaten", "vinn", "topn")))
        if math.isnan(clock) or math.isnan(off) or clock <= off:
            early += 1
    expected = len([index for index in reported if index is not None])
    fair = timeouts == 0 and unfinished == 0 and early == 0 and len(times) == expected and expected > 0
    return {
        "conversions": len(times),
        "timeouts": timeouts,
        "unfinished": unfinished,
        "clkc_before_switch_off": early,
        "time_ns": max(times) if fair else math.nan,
        "sign_cycle_ns": max(sign_cycles) if fair and len(sign_cycles) == len(times) else math.nan,
        "bit_cycle_ns": max(bit_cycles) if fair and len(bit_cycles) == len(times) else math.nan,
        "last_cycle_ns": max(last_cycles) if fair and len(last_cycles) == len(times) else math.nan,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)

    def measure():
        folder = Path(args.folder) if args.folder else run_folder()
        time, waves = read_waveforms(folder / "conversion.txt", WAVES)
        return judge(time, waves, read_conversions(folder / "codes.txt"), SCHEDULES["stimulus_conversion"], args.vdd)

    return report("conversion", measure)


if __name__ == "__main__":
    sys.exit(main())
