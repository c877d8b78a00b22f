import pytest

from frolc import spice


def test_parallel_returns_each_result_by_key():
    assert spice.parallel(lambda key: key * 2, [3, 1, 2], 2) == {3: 6, 1: 2, 2: 4}


def test_parallel_passes_a_failure_on():
    def work(key):
        if key == "bad":
            raise spice.SimulationError("bad run")
        return key

    with pytest.raises(spice.SimulationError):
        spice.parallel(work, ["good", "bad", "other"], 1)
