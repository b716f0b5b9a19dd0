import pytest

from ugvale.soft.prbs import ALL_ONES, period, prbs7


def test_period_from_all_ones_is_127():
    assert period() == 127
    stream = prbs7(127 + 7)
    assert stream[127:] == stream[:7]
    assert sum(prbs7(127)) == 64


def test_first_bits_from_all_ones():
    assert "".join(map(str, prbs7(16))) == "1111111000000100"


def test_wrong_tap_gives_another_stream():
    right = prbs7(127)
    wrong = prbs7(127, taps=(5, 7))
    assert wrong[:7] == right[:7]
    assert wrong != right
    assert wrong[7:13] == [0, 0, 0, 0, 0, 1]


def test_all_zero_start_stays_at_zero():
    assert prbs7(20, start=(0,) * 7) == [0] * 20


def test_stream_that_never_returns_to_its_start_fails():
    # Equal taps cancel, so the stream falls to zero and the all-ones start never comes back
    with pytest.raises(ValueError, match="never return"):
        period(taps=(7, 7))


def test_start_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="needs 7 start bits, not 6"):
        prbs7(10, start=ALL_ONES[:6])
