"""Average power of each block of the converter and of the references, from the metered power deck."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import POWER_REPORTED, SCHEDULES  # noqa: E402
from jarasyncsar.power import average_power  # noqa: E402
from jarasyncsar.records import read_conversions, read_waveforms, report, run_folder  # noqa: E402

WAVES = ["vdd", "idd", "isampler", "idac", "icomparator", "isequencer",
         "vrefp", "irefp", "vrefn", "irefn", "vcm", "icm"]
BLOCKS = ["sampler", "dac", "comparator", "sequencer"]

def judge(time, waves, conversions, schedule):
    start = (schedule.close_ns(1) - schedule.clock_ns) * 1e-9
    stop = start + POWER_REPORTED * schedule.period_ns * 1e-9
    figures = {}
    # An ammeter's current flows from the supply into its block, the opposite sign of a
    # source delivering power.
    for block in BLOCKS:
        figures[f"{block}_uw"] = -average_power(time, waves["vdd"], waves["i" + block], start, stop) * 1e6
    figures["references_uw"] = sum(abs(average_power(time, waves[name], waves["i" + name[1:]], start, stop)) * 1e6
                                   for name in ("vrefp", "vrefn", "vcm"))
    figures["supply_uw"] = abs(average_power(time, waves["vdd"], waves["idd"], start, stop)) * 1e6
    timeouts = sum(conversion.timeout for conversion in conversions)
    fair = timeouts == 0 and len(conversions) >= POWER_REPORTED
    figures["timeouts"] = timeouts
    figures["power_uw"] = figures["supply_uw"] + figures["references_uw"] if fair else math.nan
    return figures

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = Path(args.folder) if args.folder else run_folder()
        time, waves = read_waveforms(folder / "power_blocks.txt", WAVES)
        return judge(time, waves, read_conversions(folder / "codes.txt"), SCHEDULES["stimulus_power"])

    return report("power_blocks", measure)

if __name__ == "__main__":
    sys.exit(main())
