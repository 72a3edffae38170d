import pytest

from onevra import ftrim
from onevra.ngspice import SimulationError

# f3db in MHz at trim codes 0 to 15, from the full search of the ftrim bench at 27 C and 2.5 V
# (extracted core, one run a corner)
FULL_SEARCH = {
    "tt": [0.6834, 0.7219, 0.7604, 0.7992, 0.8378, 0.8756, 0.9139, 0.9529,
           0.9914, 1.0293, 1.0685, 1.1067, 1.1450, 1.1845, 1.2219, 1.2618],
    "slow_cold": [0.5653, 0.5971, 0.6288, 0.6601, 0.6915, 0.7233, 0.7555, 0.7871,
                  0.8184, 0.8506, 0.8825, 0.9138, 0.9466, 0.9774, 1.0098, 1.0413],
    "fast_hot": [0.8450, 0.8927, 0.9400, 0.9870, 1.0342, 1.0817, 1.1300, 1.1774,
                 1.2243, 1.2725, 1.3201, 1.3670, 1.4161, 1.4623, 1.5107, 1.5578],
}


def sweeper(table):
    swept = []

    def sweep(codes):
        swept.extend(codes)
        return {code: table[code] * 1e6 for code in codes}

    return sweep, swept


@pytest.mark.parametrize("corner, expected", [("tt", 8), ("slow_cold", 14), ("fast_hot", 3)])
def test_short_search_agrees_with_the_full_one(corner, expected):
    table = FULL_SEARCH[corner]
    full = ftrim.choose({code: value * 1e6 for code, value in enumerate(table)})
    sweep, swept = sweeper(table)
    trim, found = ftrim.search(sweep)
    assert trim == full == expected
    assert len(swept) <= 4 and len(set(swept)) == len(swept)
    assert {trim - 1, trim + 1} <= set(found)


def test_prediction_from_the_untrimmed_code():
    assert ftrim.predicted(0.8184e6) == 14
    assert ftrim.predicted(1.2243e6) == 3
    assert ftrim.predicted(1.0e6) == 8
    assert ftrim.predicted(0.5e6) == 15
    assert ftrim.predicted(2.0e6) == 0


def test_a_wrong_prediction_is_walked_to_the_closest_code():
    # a trim twice as steep as the law: the prediction from code 8 lands two codes short
    table = [1.0 + 0.02 * (code - 8) for code in range(16)]
    table = [value / 1.1 for value in table]
    sweep, swept = sweeper(table)
    trim, _ = ftrim.search(sweep)
    closest = min(range(16), key=lambda code: abs(table[code] - 1.0))
    assert trim == closest
    assert len(swept) < 16


@pytest.mark.parametrize("scale, expected", [(0.4, 15), (2.5, 0)])
def test_a_target_beyond_the_range_ends_at_the_end_code(scale, expected):
    table = [value * scale for value in FULL_SEARCH["tt"]]
    sweep, swept = sweeper(table)
    trim, _ = ftrim.search(sweep)
    assert trim == expected
    assert len(swept) <= 3


def test_a_failed_sweep_fails_the_search():
    def sweep(codes):
        raise SimulationError("ac failed")

    with pytest.raises(SimulationError):
        ftrim.search(sweep)
