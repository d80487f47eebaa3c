"""Listed misses: a failing test named under tests: in signoff/pending is reported but does not
fail the run. An unlisted failure fails it, and so does a listed test that now passes."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def listed_misses(path=ROOT / "signoff" / "pending"):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("tests:"):
            key, _, reason = line.partition(" ")
            rows["tests/" + key[len("tests:"):]] = reason.strip()
    return rows


def pytest_configure(config):
    config.stash[FAILED] = set()
    config.stash[COLLECTED] = set()


FAILED = pytest.StashKey[set]()
COLLECTED = pytest.StashKey[set]()


def pytest_collection_modifyitems(session, config, items):
    config.stash[COLLECTED].update(item.nodeid for item in items)


def pytest_runtest_logreport(report):
    if report.failed:
        CONFIG[0].stash[FAILED].add(report.nodeid)


CONFIG = []


@pytest.hookimpl(tryfirst=True)
def pytest_sessionstart(session):
    CONFIG.append(session.config)


def pytest_sessionfinish(session, exitstatus):
    config = session.config
    failed, collected = config.stash[FAILED], config.stash[COLLECTED]
    if not collected:
        return
    listed = listed_misses()
    ran_files = {nodeid.split("::")[0] for nodeid in collected}
    unlisted = sorted(failed - set(listed))
    mended = sorted(k for k in listed if k in collected and k not in failed)
    lost = sorted(k for k in listed if k.split("::")[0] in ran_files and k not in collected)
    reporter = config.pluginmanager.get_plugin("terminalreporter")
    write = reporter.write_line if reporter else print
    misses = sorted(failed & set(listed))
    if misses:
        write(f"listed misses ({len(misses)}), each in signoff/pending:")
        for nodeid in misses:
            write(f"  {nodeid}: {listed[nodeid]}")
    if mended:
        write("listed in signoff/pending but passing now (remove the row): " + ", ".join(mended))
    if lost:
        write("listed in signoff/pending but not collected: " + ", ".join(lost))
    if exitstatus == pytest.ExitCode.TESTS_FAILED and not unlisted and not mended and not lost:
        session.exitstatus = pytest.ExitCode.OK
    elif exitstatus == pytest.ExitCode.OK and (mended or lost):
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
