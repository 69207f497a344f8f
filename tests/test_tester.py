import importlib.util
from pathlib import Path

import pytest

from donut_sar import tester
from donut_sar.tester import Replay, SearchError, find_offset, majority, read_log, write_log

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("make_logs", CASES / "make_logs.py")
make_logs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_logs)


def replay(name):
    return Replay.from_file(CASES / name)


def ideal(trip_mv):
    return lambda input_mv: [int(input_mv > trip_mv)] * tester.DECISIONS


# VOTE

def test_vote_uses_last_nine():
    assert majority([1, 1, 1, 1, 1, 0, 0, 0, 0, 0]) == 0
    assert majority([0, 0, 0, 0, 0, 1, 1, 1, 1, 1]) == 1
    assert majority([1, 0, 0, 0, 0, 1, 1, 1, 1, 1]) == 1
    assert majority([0, 1, 1, 1, 1, 0, 0, 0, 0, 0]) == 0


# SEARCH ON SYNTHETIC COMPARATORS

@pytest.mark.parametrize("trip_mv", [-29.8, -12.345, -0.04, 0.0, 0.06, 7.77, 29.8])
def test_ideal_comparator(trip_mv):
    offset_mv, log = find_offset(ideal(trip_mv))
    assert offset_mv == pytest.approx(trip_mv, abs=0.1)
    assert len(log) == 12
    assert [input_mv for input_mv, _ in log[:3]] == [-30.0, 30.0, 0.0]


def test_first_decision_is_discarded():
    def source(input_mv):
        above = int(input_mv > 5.5)
        return [1 - above] + [above] * 9

    offset_mv, _ = find_offset(source)
    assert offset_mv == pytest.approx(5.5, abs=0.1)


# DECISION LOGS

@pytest.mark.parametrize("name", ["offset_plus", "offset_minus", "offset_small"])
def test_known_offset_from_log(name):
    trip_mv = make_logs.COMPARATORS[name][0]
    offset_mv, log = find_offset(replay(f"{name}.log"))
    assert offset_mv == pytest.approx(trip_mv, abs=0.1)
    assert log == read_log(CASES / f"{name}.log")


@pytest.mark.parametrize("name, message", [
    ("garbled_value.log", "not 0 or 1"),
    ("garbled_count.log", "9 decisions"),
    ("stuck_zero.log", "majority 0 at both ends"),
    ("stuck_one.log", "majority 1 at both ends"),
    ("beyond_plus.log", "majority 0 at both ends"),
    ("beyond_minus.log", "majority 1 at both ends"),
    ("near_plus.log", "within one step of the end"),
    ("near_minus.log", "within one step of the end"),
    ("inverted.log", "inverted"),
])
def test_bad_log_fails_without_a_number(name, message):
    result = None
    with pytest.raises(SearchError, match=message):
        result = find_offset(replay(name))
    assert result is None


def test_unreadable_line_fails(tmp_path):
    path = tmp_path / "text.log"
    path.write_text("-30.0 0 0 0 0 0 0 0 0 0 0\n+30.0 1 1 1 1 x 1 1 1 1 1\n")
    with pytest.raises(SearchError, match="line 2"):
        read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SearchError, match="cannot read"):
        read_log(tmp_path / "absent.log")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("# nothing\n")
    with pytest.raises(SearchError, match="no frames"):
        read_log(path)


def test_replay_refuses_an_input_it_lacks():
    source = replay("offset_plus.log")
    with pytest.raises(SearchError, match="no frame at"):
        source(1.0)


def test_frame_of_wrong_type_fails():
    with pytest.raises(SearchError, match="not 0 or 1"):
        find_offset(lambda input_mv: [True] * tester.DECISIONS)
    with pytest.raises(SearchError, match="11 decisions"):
        find_offset(lambda input_mv: [0] * 11)


def test_written_log_replays(tmp_path):
    offset_mv, log = find_offset(ideal(-6.1))
    path = tmp_path / "run.log"
    write_log(path, log, title="run")
    assert path.read_text().startswith("# run\n")
    assert find_offset(Replay.from_file(path)) == (offset_mv, log)


def test_failed_search_keeps_its_log():
    with pytest.raises(SearchError) as failure:
        find_offset(ideal(40.0))
    assert [input_mv for input_mv, _ in failure.value.log] == [-30.0, 30.0]


def test_committed_logs_match_generator():
    for name, (title, log) in make_logs.build().items():
        assert (CASES / name).read_text() == make_logs.render(title, log), name
