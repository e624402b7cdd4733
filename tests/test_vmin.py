from benches.vmin import lowest_passing


def test_lowest_of_a_passing_run_from_the_top():
    assert lowest_passing({1.5: 0, 1.4: 0, 1.3: 2, 1.2: 0}) == 1.4
    assert lowest_passing({1.2: 0, 1.3: 2, 1.4: 0, 1.5: 0}) == 1.4


def test_all_pass_and_none_pass():
    assert lowest_passing({1.5: 0, 1.1: 0, 1.3: 0}) == 1.1
    assert lowest_passing({1.5: 1, 1.4: 0}) is None
