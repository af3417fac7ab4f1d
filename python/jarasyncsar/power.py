"""Average power from the supply, the references and vcm over the reported conversions."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import POWER_REPORTED, SCHEDULES  # noqa: E402
from jarasyncsar.records import RecordError, read_conversions, read_waveforms, report, run_folder  # noqa: E402

# each pair: the source's voltage and its current, as the deck writes them
WAVES = ["vdd", "idd", "vrefp", "irefp", "vrefn", "irefn", "vcm", "icm"]
# the metered deck adds the ammeter in each block's supply
BLOCKS = ["sampler", "dac", "comparator", "sequencer"]


def average_power(time, voltage, current, start, stop):
    """Power delivered by a source over [start, stop]; ngspice counts a source's current into its + node."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RecordError(f"no samples between {start:g} and {stop:g} s")
    energy = np.trapezoid(-voltage[window] * current[window], time[window])
    return energy / (time[window][-1] - time[window][0])


def judge(time, waves, conversions, schedule):
    # whole periods from the track rise of the first reported conversion
    start = (schedule.close_ns(1) - schedule.clock_ns) * 1e-9
    stop = start + POWER_REPORTED * schedule.period_ns * 1e-9
    # A reference that sinks charge on average still burns power in its driver, so each
    # source counts by the magnitude of its average power.
    parts = {name: abs(average_power(time, waves[name], waves["i" + name[1:]], start, stop)) * 1e6
             for name in ("vdd", "vrefp", "vrefn", "vcm")}
    timeouts = sum(conversion.timeout for conversion in conversions)
    fair = timeouts == 0 and len(conversions) >= POWER_REPORTED
    return {
        "conversions": len(conversions),
        "timeouts": timeouts,
        "supply_uw": parts["vdd"],
        "reference_uw": parts["vrefp"] + parts["vrefn"] + parts["vcm"],
        "power_uw": sum(parts.values()) if fair else math.nan,
    }


def block_power(time, waves, schedule):
    """Power of each block from its supply ammeter, whose current flows into the block."""
    start = (schedule.close_ns(1) - schedule.clock_ns) * 1e-9
    stop = start + POWER_REPORTED * schedule.period_ns * 1e-9
    return {f"{block}_uw": -average_power(time, waves["vdd"], waves["i" + block], start, stop) * 1e6
            for block in BLOCKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--blocks", action="store_true", help="the metered deck (power_blocks.txt), with each block's power")
    args = parser.parse_args(argv)

    def measure():
        folder = Path(args.folder) if args.folder else run_folder()
        schedule = SCHEDULES["stimulus_power"]
        names = WAVES + ["i" + block for block in BLOCKS] if args.blocks else WAVES
        time, waves = read_waveforms(folder / ("power_blocks.txt" if args.blocks else "power.txt"), names)
        figures = judge(time, waves, read_conversions(folder / "codes.txt"), schedule)
        if args.blocks:
            figures.update(block_power(time, waves, schedule))
        return figures

    return report("power", measure)


if __name__ == "__main__":
    sys.exit(main())
