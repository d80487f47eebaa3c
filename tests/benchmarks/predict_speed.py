"""Wall time of one full prediction (every row at all 15 corner points) for each committed design.

Run from the project root after `make tables pelgrom`: python3 tests/benchmarks/predict_speed.py
The first prediction of each design also loads the tables and is reported on its own.
"""

import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from nameplate_sizer import design, predict  # noqa: E402

REPEATS = 5


def main():
    fits = predict.load_fits(ROOT / "build" / "pelgrom")
    tables = ROOT / "build" / "tables"
    print(f"{'design':<20}{'first (s)':>11}{'median of ' + str(REPEATS) + ' (s)':>18}{'fastest (s)':>13}")
    for path in predict.DESIGNS:
        candidate = design.load(ROOT / path)
        start = time.perf_counter()
        predict.predict(candidate, fits, root=tables)
        first = time.perf_counter() - start
        times = []
        for _ in range(REPEATS):
            start = time.perf_counter()
            predict.predict(candidate, fits, root=tables)
            times.append(time.perf_counter() - start)
        print(f"{candidate.name:<20}{first:11.3f}{statistics.median(times):18.3f}{min(times):13.3f}")


if __name__ == "__main__":
    main()
