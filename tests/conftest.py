"""Listed misses: a failing test named under tests: in signoff/pending is reported but does not
fail the run. An unlisted failure fails it, and so does a listed test that now passes or is gone."""

from listed import ListedMisses

pytest_plugins = ["pytester"]


def pytest_configure(config):
    config.pluginmanager.register(ListedMisses(), "listed-misses")
