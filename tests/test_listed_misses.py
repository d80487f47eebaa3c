import pytest

from listed import judge, listed_misses

LISTED = {"tests/a.py::test_x": "reason x", "tests/a.py::test_y": "reason y"}
COLLECTED = {"tests/a.py::test_x", "tests/a.py::test_y", "tests/a.py::test_z"}
FILES = {"tests/a.py"}


def test_listed_failures_pass_the_run():
    passes, lines = judge(LISTED, {"tests/a.py::test_x", "tests/a.py::test_y"}, {"tests/a.py::test_z"},
                          COLLECTED, FILES)
    assert passes and len(lines) == 2


def test_an_unlisted_failure_fails_the_run():
    for failed in ({"tests/a.py::test_z"}, {"tests/a.py::test_x", "tests/a.py::test_y", "tests/a.py::test_z"}):
        assert not judge(LISTED, failed, set(), COLLECTED, FILES)[0]


def test_a_listed_test_that_passes_fails_the_run():
    for failed, passed in (({"tests/a.py::test_x"}, {"tests/a.py::test_y"}),
                           ({"tests/a.py::test_y"}, {"tests/a.py::test_x"})):
        passes, lines = judge(LISTED, failed, passed, COLLECTED, FILES)
        assert not passes and "remove the row" in lines[-1]


def test_a_listed_test_that_is_gone_fails_the_run():
    passes, lines = judge({"tests/a.py::test_x": "r", "tests/a.py::test_gone": "r"}, {"tests/a.py::test_x"},
                          {"tests/a.py::test_z"}, {"tests/a.py::test_x", "tests/a.py::test_z"}, FILES)
    assert not passes and lines[-1] == "listed in signoff/pending but not collected: tests/a.py::test_gone"


def test_rows_of_other_files_are_left_alone_when_those_files_did_not_run():
    passes, lines = judge(LISTED, set(), {"tests/b.py::test_q"}, {"tests/b.py::test_q"}, {"tests/b.py"})
    assert passes
    assert lines == ["listed in signoff/pending but not run: tests/a.py::test_x, tests/a.py::test_y"]


def test_a_deselected_listed_test_is_not_run():
    for failed, idle in (("tests/a.py::test_x", "tests/a.py::test_y"), ("tests/a.py::test_y", "tests/a.py::test_x")):
        passes, lines = judge(LISTED, {failed}, set(), COLLECTED, FILES)
        assert passes and lines[-1] == f"listed in signoff/pending but not run: {idle}"


def test_a_listed_test_in_a_class_left_uncollected_is_not_run():
    listed = {"tests/a.py::TestGroup::test_x": "r"}
    passes, lines = judge(listed, set(), set(), {"tests/a.py::TestGroup"}, FILES)
    assert passes and "not run" in lines[-1]


def test_a_failure_to_collect_fails_the_run():
    assert not judge(LISTED, {"tests/a.py::test_x", "tests/b.py"}, set(), COLLECTED, FILES)[0]


def test_pending_rows_are_read():
    rows = listed_misses()
    assert all(key.startswith("tests/") and "::" in key for key in rows)
    assert all(reason for reason in rows.values())


def test_a_garbled_pending_row_is_not_read_as_a_test(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("tests:a.py::test_x reason x\n  tests:a.py::test_y reason y\n#tests:a.py::test_z\n")
    assert listed_misses(pending) == {"tests/a.py::test_x": "reason x"}


# Whole runs through the plugin

TESTS = """
import pytest

def test_x():
    assert False

{test_y}

def test_z():
    pass

class TestGroup:
    def test_w(self):
        pass
"""

FAILING_Y = """
@pytest.mark.slow
def test_y():
    assert False
"""


def files_with(test_y):
    return {"test_a.py": TESTS.format(test_y=test_y)}


SKIPPED = "import pytest\n\n\ndef test_v():\n    pytest.skip('off')\n"


def run(pytester, rows, *args, files=files_with(FAILING_Y)):
    pytester.makeini("[pytest]\nmarkers =\n    slow: a slow test\n")
    folder = pytester.path / "tests"
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    pending = pytester.path / "pending"
    pending.write_text("".join(f"tests:{row}  reason\n" for row in rows))

    # Register as tests/conftest.py does, so the plugin meets --lf in the same order
    (folder / "conftest.py").write_text(
        "from pathlib import Path\n\nfrom listed import ListedMisses\n\n\n"
        "def pytest_configure(config):\n"
        f"    config.pluginmanager.register(ListedMisses(Path({str(pending)!r})), 'listed-misses')\n")
    result = pytester.runpytest_inprocess(*args)
    return result.ret, result.stdout.lines


def summary(lines):
    return [line for line in lines if line.startswith("listed in signoff/pending")]


ROWS = ["test_a.py::test_x", "test_a.py::test_y"]
PASSING_Y = "def test_y():\n    pass\n"


def test_listed_failures_pass_a_whole_run(pytester):
    code, lines = run(pytester, ROWS, "tests")
    assert code == pytest.ExitCode.OK and summary(lines) == []
    assert "  tests/test_a.py::test_y: reason" in lines


def test_an_unlisted_failure_fails_a_whole_run(pytester):
    code, _ = run(pytester, ROWS[:1], "tests")
    assert code == pytest.ExitCode.TESTS_FAILED


@pytest.mark.parametrize("args", [("tests", "-k", "not test_y"), ("tests", "-m", "not slow"),
                                  ("tests/test_a.py::test_x",), ("tests", "--deselect", "tests/test_a.py::test_y")])
def test_a_deselected_listed_miss_is_not_run_and_the_run_passes(pytester, args):
    code, lines = run(pytester, ROWS, *args)
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_a.py::test_y"]


def test_a_listed_miss_of_a_file_left_out_is_not_run(pytester):
    files = files_with(FAILING_Y) | {"test_b.py": TESTS.format(test_y=FAILING_Y)}
    code, lines = run(pytester, ["test_a.py::test_x", "test_a.py::test_y", "test_b.py::test_x"], "tests/test_a.py",
                      files=files)
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_b.py::test_x"]


def test_listed_tests_left_out_by_last_failed_are_not_run(pytester):
    files = files_with("def test_y():\n    pytest.skip('off')\n") | {"test_c.py": SKIPPED}
    rows = ROWS + ["test_c.py::test_v"]
    run(pytester, rows, "tests", files=files)
    code, lines = run(pytester, rows, "tests", "--lf", files=files)
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_a.py::test_y, tests/test_c.py::test_v"]


def test_a_listed_miss_that_ran_and_passed_fails_the_run(pytester):
    code, lines = run(pytester, ROWS, "tests", files=files_with(PASSING_Y))
    assert code == pytest.ExitCode.TESTS_FAILED
    assert summary(lines) == ["listed in signoff/pending but passing now (remove the row): tests/test_a.py::test_y"]


def test_a_listed_test_that_passes_fails_the_run_when_others_are_deselected(pytester):
    code, lines = run(pytester, ROWS, "tests", "-k", "not test_x", files=files_with(PASSING_Y))
    assert code == pytest.ExitCode.TESTS_FAILED
    assert summary(lines) == ["listed in signoff/pending but passing now (remove the row): tests/test_a.py::test_y",
                              "listed in signoff/pending but not run: tests/test_a.py::test_x"]


@pytest.mark.parametrize("args", [("tests",), ("tests", "-k", "test_x"), ("tests/test_a.py::test_x",),
                                  ("tests", "--lf")])
def test_a_listed_test_gone_from_a_collected_file_fails_the_run(pytester, args):
    rows = ["test_a.py::test_x", "test_a.py::test_gone", "test_a.py::test_y[gone]"]
    run(pytester, rows, "tests")
    code, lines = run(pytester, rows, *args)
    assert code == pytest.ExitCode.TESTS_FAILED
    assert ("listed in signoff/pending but not collected: tests/test_a.py::test_gone, tests/test_a.py::test_y[gone]"
            in summary(lines))


def test_a_listed_test_in_a_class_left_out_by_a_node_id_is_not_run(pytester):
    code, lines = run(pytester, ["test_a.py::test_x", "test_a.py::TestGroup::test_w"], "tests/test_a.py::test_x")
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_a.py::TestGroup::test_w"]


@pytest.mark.parametrize("test_y", ["@pytest.mark.skip(reason='off')\ndef test_y():\n    assert False\n",
                                    "def test_y():\n    pytest.skip('off')\n",
                                    "@pytest.mark.skipif(True, reason='off')\ndef test_y():\n    pass\n"])
def test_a_skipped_listed_test_is_not_run_never_passing(pytester, test_y):
    code, lines = run(pytester, ROWS, "tests", files=files_with(test_y))
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_a.py::test_y"]


def test_a_collection_error_fails_the_run_past_listed_misses(pytester):
    files = files_with(FAILING_Y) | {"test_broken.py": "import nokit\n"}
    code, _ = run(pytester, ROWS, "tests", "--continue-on-collection-errors", files=files)
    assert code == pytest.ExitCode.TESTS_FAILED


def test_a_collection_only_run_passes(pytester):
    code, lines = run(pytester, ROWS, "tests", "--collect-only")
    assert code == pytest.ExitCode.OK
    assert summary(lines) == ["listed in signoff/pending but not run: tests/test_a.py::test_x, tests/test_a.py::test_y"]
