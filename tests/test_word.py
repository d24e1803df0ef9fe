import pytest

from cdc.word import FRAME_BITS, ratio, ratio_of_word, word


def single(k):
    bits = [0] * FRAME_BITS
    bits[k] = 1
    return bits


def test_known_words():
    assert word([0] * FRAME_BITS) == 0
    assert word([1] * FRAME_BITS) == 8255
    assert word([1, 0] * 63 + [1]) == 4160
    assert word([0, 1] * 63 + [0]) == 4095
    assert word(single(0)) == 128
    assert word(single(126)) == 2


def test_every_weight():
    for k in range(FRAME_BITS):
        assert word(single(k)) == 128 - k


def test_swapped_weight_order_fails():
    bits = [1] * 20 + [0] * (FRAME_BITS - 20)
    swapped = sum((k + 2) * bit for k, bit in enumerate(bits))
    assert word(bits) != swapped
    assert word(bits) == sum(range(109, 129))


def test_ratio():
    assert ratio([1] * FRAME_BITS) == pytest.approx(8255 / 8001)
    assert ratio([0] * FRAME_BITS) == pytest.approx(-8255 / 8001)
    assert ratio_of_word(4128) == pytest.approx(1 / 8001)
    mid = [1, 0] * 63 + [1]
    assert ratio(mid) == pytest.approx((2 * 4160 - 8255) / 8001)


@pytest.mark.parametrize("bits", [
    [1] * 126,
    [1] * 128,
    [],
    [0] * 126 + [2],
    [0] * 126 + [-1],
    [0] * 126 + ["1"],
    [0] * 126 + [None],
    [0] * 126 + [True],
])
def test_garbled_frame_raises(bits):
    with pytest.raises(ValueError):
        word(bits)
    with pytest.raises(ValueError):
        ratio(bits)


@pytest.mark.parametrize("value", [-1, 8256, 4128.0, "4128"])
def test_garbled_word_raises(value):
    with pytest.raises(ValueError):
        ratio_of_word(value)
