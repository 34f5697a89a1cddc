import loop


# PRESET SEARCH
def test_nearest_known_asks_for_the_missing_neighbour():
    tried = {28: 3.04925e9, 29: 3.03722e9, 30: 3.02358e9}
    assert loop.nearest_known(tried, 3.025e9) == (30, [31])


def test_nearest_known_ends_once_both_neighbours_are_known():
    tried = {29: 3.03722e9, 30: 3.02358e9, 31: 3.01186e9}
    assert loop.nearest_known(tried, 3.025e9) == (30, [])
    assert loop.nearest_known(tried, 3.010e9) == (31, [32])


def test_nearest_known_jumps_by_the_measured_step():
    # 13.25 MHz a code, target about two codes below code 51
    tried = {51: 2.9975e9, 52: 2.9843e9, 53: 2.9710e9}
    assert loop.nearest_known(tried, 3.025e9) == (51, [48, 49, 50])
    # The same jump upward
    tried = {10: 3.0520e9, 11: 3.0388e9, 12: 3.0255e9}
    assert loop.nearest_known(tried, 2.997e9) == (12, [13, 14, 15])
