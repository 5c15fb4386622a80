import pytest

from benches import lock_cells
from elvquad import measure


def entry(whole, conducting, whole_count=0, conducting_count=0):
    return {"part": "trim 6.40", "frequency_ghz": "6.4000", "step_ps": "4", "code": 12, "whole": whole,
            "conducting": conducting, "whole_count": whole_count, "conducting_count": conducting_count}


def test_a_turned_decision_is_found_in_both_orders():
    same = entry(1, 1)
    for first, second in ((1, 0), (0, 1)):
        found = lock_cells.changed([same, entry(first, second)])
        assert len(found) == 1 and (found[0]["whole"], found[0]["conducting"]) == (first, second)


def test_counts_count_only_where_they_turn_a_pattern():
    # slips of 64 against 50 are no pattern on either, and -1 against 0 is one on both
    assert lock_cells.changed([entry(0, 0, 64, 50), entry(0, 0, -1, 0)]) == []
    # 1 against 2 turns a pattern, whichever cells read 2; a locked code's count is not judged
    assert len(lock_cells.changed([entry(0, 0, 1, 2), entry(0, 0, 2, 1), entry(1, 1, 0, 2)])) == 2
    # no count on one side, a test ended early, reads as no pattern
    assert len(lock_cells.changed([entry(0, 0, 0, None)])) == 1


def test_a_garbled_decision_fails():
    with pytest.raises(measure.MeasureError):
        lock_cells.changed([entry(1, None)])
    with pytest.raises(measure.MeasureError):
        lock_cells.changed([entry(2, 1)])
