FRAME_BITS = 127
FULL_WORD = 8255  # every bit high
RATIO_SPAN = 8001


def _checked(bits):
    bits = list(bits)
    if len(bits) != FRAME_BITS:
        raise ValueError(f"a frame has {FRAME_BITS} bits, got {len(bits)}")
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    return [int(bit) for bit in bits]


def word(bits):
    """D = sum over k of (128 - k) b[k] for the bits b[0..126] of a frame."""
    return sum((FRAME_BITS + 1 - k) * bit for k, bit in enumerate(_checked(bits)))


def ratio_of_word(value):
    """r = (2 D - 8255) / 8001."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= FULL_WORD:
        raise ValueError(f"a word lies in 0 to {FULL_WORD}, got {value!r}")
    return (2 * value - FULL_WORD) / RATIO_SPAN


def ratio(bits):
    """Charge ratio r of a frame."""
    return ratio_of_word(word(bits))
