"""DNL of the converter from each bit's DAC half-step, measured on the top-plate staircase of the dac_weights bench."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.linearity import code_edges, dnl, worst  # noqa: E402
from jarasyncsar.records import RecordError, read_waveforms, report, run_folder  # noqa: E402
from jarasyncsar.staircase import BITS, settle_ns, steps, weights  # noqa: E402

WAVES = ["difference", "dp7"]  # as the deck writes them to staircase.txt


def read_weights(path):
    """weights.txt: 'bit volts' for bits 7 down to 1, one a line, as measure() leaves it for the plots."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no weights file")
    weights = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            bit, value = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise RecordError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(words) != 2 or bit not in range(1, 8) or bit in weights or value != value:
            raise RecordError(f"{path}:{number}: bad line {line!r}")
        weights[bit] = value
    if sorted(weights) != list(range(1, 8)):
        raise RecordError(f"{path}: bits {sorted(weights)}, expected 1..7")
    return [weights[bit] for bit in range(7, 0, -1)]


def figures(weights):
    edges = code_edges(weights)
    # the 254 code widths between edge 1 and edge 255 stand for 256 codes of full scale
    return {"max_dnl_lsb": worst(dnl(edges)), "full_scale_v": float(edges[-1] - edges[0]) * 256 / 254}


def measure(folder):
    """Figures of one run from its staircase.txt; the weights are also written to weights.txt in the folder."""
    time, waves = read_waveforms(folder / "staircase.txt", WAVES)
    found = steps(time, waves["difference"])
    values, missing, wrong_sign = weights(found)
    (folder / "weights.txt").write_text("".join(f"{bit} {value:.6e}\n" for bit, value in zip(BITS, values)))
    result = figures(values)
    # A bit that does not move, or moves the wrong way, leaves no fair DNL.
    if missing or wrong_sign:
        result["max_dnl_lsb"] = math.nan
    result.update({f"w{bit}": value for bit, value in zip(BITS, values)})
    result["missing_steps"] = missing
    result["wrong_sign_steps"] = wrong_sign
    result["settle7_ns"] = settle_ns(time, waves["difference"], waves["dp7"], found[7][1])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return report("dac_weights", lambda: measure(Path(args.folder) if args.folder else run_folder()))


if __name__ == "__main__":
    sys.exit(main())
