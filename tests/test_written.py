import numpy
import pytest

from measure import written

TIME = numpy.linspace(0, 40, 401)
SUPPLY = numpy.full_like(TIME, 1.5)


def cells(word, width=4, low=0.0, high=1.5):
    return [numpy.full_like(TIME, high if (word >> bit) & 1 else low) for bit in range(width)]


def test_a_word_held_as_written_has_no_wrong_bit():
    assert written.wrong_bits(TIME, SUPPLY, [(20.0, 0b1010, cells(0b1010))]) == 0


def test_each_flipped_bit_counts_once():
    checks = [(20.0, 0b1010, cells(0b0110)), (30.0, 0b0001, cells(0b0001))]
    assert written.wrong_bits(TIME, SUPPLY, checks) == 2


def test_the_level_at_the_moment_decides():
    # bit 0 falls to 0 at 25 ns: right at 20 ns, wrong at 30 ns
    falling = [numpy.where(TIME < 25, 1.5, 0.0)] + cells(0, 3)
    assert written.wrong_bits(TIME, SUPPLY, [(20.0, 0b0001, falling)]) == 0
    assert written.wrong_bits(TIME, SUPPLY, [(30.0, 0b0001, falling)]) == 1


def test_a_level_between_the_rails_is_wrong_either_way():
    middle = [numpy.full_like(TIME, 0.75)]
    assert written.wrong_bits(TIME, SUPPLY, [(20.0, 1, middle)]) == 1
    assert written.wrong_bits(TIME, SUPPLY, [(20.0, 0, middle)]) == 1


def test_the_share_follows_the_supply():
    # 1.2 V is a 1 at a 1.5 V supply and not at a 1.95 V one
    q = [numpy.full_like(TIME, 1.2)]
    assert written.wrong_bits(TIME, SUPPLY, [(20.0, 1, q)]) == 0
    assert written.wrong_bits(TIME, numpy.full_like(TIME, 1.95), [(20.0, 1, q)]) == 1


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        written.wrong_bits(TIME, SUPPLY, [])
    with pytest.raises(ValueError):
        written.wrong_bits(TIME, SUPPLY, [(50.0, 1, cells(1))])
    with pytest.raises(ValueError):
        written.wrong_bits(TIME, SUPPLY, [(20.0, 0b10000, cells(0b1111))])
    with pytest.raises(ValueError):
        written.wrong_bits(TIME, SUPPLY, [(20.0, 1, [])])
    with pytest.raises(ValueError):
        written.wrong_bits(TIME, numpy.zeros_like(TIME), [(20.0, 1, cells(1))])
