"""Listed misses: a failing test named under tests: in signoff/pending is reported but does not
fail the run. An unlisted failure fails it, and so does a listed test that now passes."""

import pytest

from listed import judge, listed_misses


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
    if not collected or exitstatus not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED):
        return
    passes, lines = judge(failed, collected, listed_misses())
    reporter = config.pluginmanager.get_plugin("terminalreporter")
    if lines and reporter:
        reporter.write_sep("-", "listed misses (signoff/pending)")
        for line in lines:
            reporter.write_line(line)
    session.exitstatus = pytest.ExitCode.OK if passes else pytest.ExitCode.TESTS_FAILED
