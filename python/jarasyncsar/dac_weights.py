"""DNL of the converter from each bit's measured DAC half-step."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.linearity import code_edges, dnl, worst  # noqa: E402
from jarasyncsar.records import RecordError, report, run_folder  # noqa: E402


def read_weights(path):
    """weights.txt: 'bit volts' for bits 7 down to 1, one a line."""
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--weights", help="default: weights.txt in the run folder")
    args = parser.parse_args(argv)
    return report("dac_weights", lambda: figures(read_weights(Path(args.weights) if args.weights else run_folder() / "weights.txt")))


if __name__ == "__main__":
    sys.exit(main())
