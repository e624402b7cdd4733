import pytest

from measure.search import SearchError, last_passing


def test_finds_rising_edge():
    edge = last_passing(lambda x: x < 0.3, 0.0, 1.0, 20)
    assert edge == pytest.approx(0.3, abs=1e-5)
    assert edge < 0.3


def test_finds_falling_edge():
    edge = last_passing(lambda x: x > 0.7, 1.0, 0.0, 20)
    assert edge == pytest.approx(0.7, abs=1e-5)
    assert edge > 0.7


def test_rejects_interval_without_edge():
    with pytest.raises(SearchError):
        last_passing(lambda x: True, 0.0, 1.0, 10)
    with pytest.raises(SearchError):
        last_passing(lambda x: False, 0.0, 1.0, 10)


def test_rejects_no_steps():
    with pytest.raises(SearchError):
        last_passing(lambda x: x < 0.5, 0.0, 1.0, 0)
