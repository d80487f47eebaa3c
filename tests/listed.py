"""Listed misses: failing tests named under tests: in signoff/pending."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


def listed_misses(path=PENDING):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("tests:"):
            key, _, reason = line.partition(" ")
            rows["tests/" + key[len("tests:"):]] = reason.strip()
    return rows


def parent_of(nodeid):
    return nodeid.partition("[")[0].rpartition("::")[0]


def judge(listed, failed=(), passed=(), seen=(), gathered=()):
    """Whether the run passes, and the lines to print about listed misses.

    failed and passed hold the tests that ran to that end, seen every test known to exist whether
    it ran or not, and gathered the files and classes whose tests were all collected."""
    failed = set(failed)
    passed = set(passed) - failed
    seen = set(seen) | failed | passed
    unlisted = failed - set(listed)

    # Sort the rows
    misses = sorted(failed & set(listed))
    mended = sorted(passed & set(listed))
    idle = [nodeid for nodeid in sorted(listed) if nodeid not in failed | passed]
    lost = [nodeid for nodeid in idle if nodeid not in seen and parent_of(nodeid) in gathered]
    not_run = [nodeid for nodeid in idle if nodeid not in lost]

    lines = [f"  {nodeid}: {listed[nodeid]}" for nodeid in misses]
    if mended:
        lines.append("listed in signoff/pending but passing now (remove the row): " + ", ".join(mended))
    if lost:
        lines.append("listed in signoff/pending but not collected: " + ", ".join(lost))
    if not_run:
        lines.append("listed in signoff/pending but not run: " + ", ".join(not_run))
    return not unlisted and not mended and not lost, lines


class ListedMisses:
    def __init__(self, pending=PENDING):
        self.pending = pending
        self.failed, self.passed, self.seen, self.gathered = set(), set(), set(), set()

    # The innermost wrapper reads a file's tests before --lf prunes them. An empty result is left
    # out, because --lf also stands in for every file it skips with a passed report of no tests.
    @pytest.hookimpl(wrapper=True, trylast=True)
    def pytest_make_collect_report(self, collector):
        report = yield
        if report.failed:
            self.failed.add(report.nodeid)
        elif report.passed and report.result:
            self.gathered.add(report.nodeid)
            self.seen.update(node.nodeid for node in report.result)
        return report

    def pytest_deselected(self, items):
        self.seen.update(item.nodeid for item in items)

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.failed.add(report.nodeid)
        elif report.when == "call" and report.passed:
            self.passed.add(report.nodeid)

    def pytest_sessionfinish(self, session, exitstatus):
        if exitstatus not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED):
            return
        passes, lines = judge(listed_misses(self.pending), self.failed, self.passed, self.seen, self.gathered)
        reporter = session.config.pluginmanager.get_plugin("terminalreporter")
        if lines and reporter:
            reporter.write_sep("-", "listed misses (signoff/pending)")
            for line in lines:
                reporter.write_line(line)
        session.exitstatus = pytest.ExitCode.OK if passes else pytest.ExitCode.TESTS_FAILED
