"""Listed misses: failing tests named under tests: in signoff/pending."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def listed_misses(path=ROOT / "signoff" / "pending"):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("tests:"):
            key, _, reason = line.partition(" ")
            rows["tests/" + key[len("tests:"):]] = reason.strip()
    return rows


def judge(failed, collected, listed):
    """Whether a run with these failures passes, and the lines to print about listed misses."""
    ran_files = {nodeid.split("::")[0] for nodeid in collected}
    unlisted = sorted(failed - set(listed))
    mended = sorted(k for k in listed if k in collected and k not in failed)
    lost = sorted(k for k in listed if k.split("::")[0] in ran_files and k not in collected)
    lines = [f"  {nodeid}: {listed[nodeid]}" for nodeid in sorted(failed & set(listed))]
    if mended:
        lines.append("listed in signoff/pending but passing now (remove the row): " + ", ".join(mended))
    if lost:
        lines.append("listed in signoff/pending but not collected: " + ", ".join(lost))
    return not unlisted and not mended and not lost, lines
