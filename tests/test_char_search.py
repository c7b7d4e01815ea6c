import pytest

from bitcalm.char import search
from bitcalm.char.search import Search, SearchError

PS = 1e-12


def drive(threshold, low=-1000 * PS, high=3000 * PS, warm=None):
    """Runs a search against a pass rule with its edge at threshold; returns it and the values
    tried."""
    found = Search(low, high, warm=warm)
    tried = []
    while not found.done:
        value = found.next()
        tried.append(value)
        found.record(value, value >= threshold)
    return found, tried


@pytest.mark.parametrize("threshold", [-999.5 * PS, -123.4 * PS, 0.0, 777.7 * PS, 2999.5 * PS])
def test_cold_search_ends_within_a_picosecond_above_the_edge(threshold):
    found, tried = drive(threshold)
    assert threshold <= found.answer <= threshold + search.STEP
    assert tried[:2] == [-1000 * PS, 3000 * PS]


def test_warm_search_inside_its_bracket_takes_few_trials():
    found, tried = drive(510 * PS, warm=500 * PS)
    assert tried[:2] == pytest.approx([468 * PS, 532 * PS])
    assert 510 * PS <= found.answer <= 511 * PS
    assert len(tried) <= 2 + 7


@pytest.mark.parametrize("threshold, expected", [(450 * PS, 436 * PS), (550 * PS, 564 * PS)])
def test_warm_search_widens_only_the_side_that_missed(threshold, expected):
    found, tried = drive(threshold, warm=500 * PS)
    # both ends pass (or both fail), so only the lower (or upper) side doubles, to 64 ps
    assert tried[2] == pytest.approx(expected)
    assert 564 * PS + 436 * PS - expected not in [pytest.approx(value) for value in tried]
    assert threshold <= found.answer <= threshold + search.STEP


def test_warm_search_goes_cold_after_two_doublings():
    found, tried = drive(100 * PS, warm=500 * PS)
    # 468 and 532 pass, 436 passes, 372 passes: then the whole range from its ends
    assert tried[:6] == pytest.approx([468 * PS, 532 * PS, 436 * PS, 372 * PS, -1000 * PS, 3000 * PS])
    assert 100 * PS <= found.answer <= 101 * PS


@pytest.mark.parametrize("threshold, says", [(-1001 * PS, "upper end passes and the lower end passes"),
                                              (3001 * PS, "upper end fails and the lower end fails")])
def test_no_edge_in_the_range_fails(threshold, says):
    with pytest.raises(SearchError, match=f"no answer.*{says}"):
        drive(threshold)


def test_a_pass_below_a_fail_fails():
    found = Search(0.0, 1000 * PS, warm=500 * PS)
    found.record(found.next(), True)
    with pytest.raises(SearchError, match="passes below"):
        found.record(found.next(), False)


def test_a_value_not_asked_for_fails():
    found = Search(0.0, 100 * PS)
    with pytest.raises(SearchError, match="not the value asked for"):
        found.record(50 * PS, True)


def test_an_unfinished_search_has_no_answer():
    found = Search(0.0, 100 * PS)
    with pytest.raises(SearchError, match="not ended"):
        found.answer


def test_an_empty_range_fails():
    with pytest.raises(SearchError, match="empty"):
        Search(1.0, 1.0)
