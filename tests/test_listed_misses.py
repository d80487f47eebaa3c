from listed import judge, listed_misses

LISTED = {"tests/a.py::test_x": "reason x", "tests/a.py::test_y": "reason y"}
COLLECTED = {"tests/a.py::test_x", "tests/a.py::test_y", "tests/a.py::test_z"}


def test_listed_failures_pass_the_run():
    passes, lines = judge({"tests/a.py::test_x", "tests/a.py::test_y"}, COLLECTED, LISTED)
    assert passes and len(lines) == 2


def test_an_unlisted_failure_fails_the_run():
    for failed in ({"tests/a.py::test_z"}, {"tests/a.py::test_x", "tests/a.py::test_y", "tests/a.py::test_z"}):
        assert not judge(failed, COLLECTED, LISTED)[0]


def test_a_listed_test_that_passes_fails_the_run():
    for failed in ({"tests/a.py::test_x"}, {"tests/a.py::test_y"}):
        passes, lines = judge(failed, COLLECTED, LISTED)
        assert not passes and "remove the row" in lines[-1]


def test_a_listed_test_that_is_gone_fails_the_run():
    passes, lines = judge({"tests/a.py::test_x"}, {"tests/a.py::test_x", "tests/a.py::test_z"},
                          {"tests/a.py::test_x": "r", "tests/a.py::test_gone": "r"})
    assert not passes and "not collected" in lines[-1]


def test_rows_of_other_files_are_left_alone_when_those_files_did_not_run():
    passes, _ = judge(set(), {"tests/b.py::test_q"}, LISTED)
    assert passes


def test_pending_rows_are_read():
    rows = listed_misses()
    assert all(key.startswith("tests/") and "::" in key for key in rows)
    assert all(reason for reason in rows.values())
