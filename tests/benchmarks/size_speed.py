"""Wall time of sizing both polarities (nameplate-sizer size), and how far other seeds land.

Run from the project root after `make tables pelgrom`:

    python3 tests/benchmarks/size_speed.py [--repeats N] [--workers N] [--seeds S1,S2,...]

Each repeat is a whole sizing with the committed seed, worker start and table loading included.
With --seeds, each further seed is sized once and its least margins are printed beside the
committed seed's, which shows how much the fixed budget of generations leaves on the table.
"""

import argparse
import os
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from nameplate_sizer import sizer  # noqa: E402

SPEC = "blocks/adaptive_ota/spec.yaml"


def run(workers, seed):
    start = time.perf_counter()
    report = sizer.size(SPEC, root=ROOT, workers=workers, seed=seed)[0]
    return time.perf_counter() - start, report


def summary(report):
    return "  ".join(f"{polarity}: smallest {report[polarity]['smallest']['margin']:+.1%} "
                     f"({report[polarity]['smallest']['row']}), to targets {report[polarity]['score']:+.1%}"
                     for polarity in sizer.STARTS) + f"  chosen {report['chosen']}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--seeds", default="", help="further seeds to size once each")
    args = parser.parse_args()
    times = []
    for index in range(args.repeats):
        took, report = run(args.workers, sizer.SEED)
        times.append(took)
        print(f"run {index + 1}: {took:6.2f} s  seed {sizer.SEED}  {summary(report)}", flush=True)
    print(f"{args.workers} workers on {os.cpu_count()} cores: median {statistics.median(times):.2f} s, "
          f"slowest {max(times):.2f} s, fastest {min(times):.2f} s over {len(times)} runs")
    for seed in [int(text) for text in args.seeds.split(",") if text]:
        took, report = run(args.workers, seed)
        print(f"seed {seed}: {took:6.2f} s  {summary(report)}", flush=True)


if __name__ == "__main__":
    main()
