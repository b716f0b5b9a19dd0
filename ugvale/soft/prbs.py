ALL_ONES = (1,) * 7


def prbs7(count, taps=(6, 7), start=ALL_ONES):
    """First count bits of y[n] = y[n - taps[0]] ^ y[n - taps[1]], from the seven bits of start."""
    if len(start) != max(taps):
        raise ValueError(f"the recurrence with taps {taps} needs {max(taps)} start bits, not {len(start)}")
    bits = list(start)
    while len(bits) < count:
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    return bits[:count]


def period(taps=(6, 7), start=ALL_ONES):
    """Steps until the last seven bits of the stream equal start again."""
    window = len(start)
    bits = list(start)
    for step in range(1, 2 ** window + 1):
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
        if tuple(bits[-window:]) == tuple(start):
            return step
    raise ValueError(f"taps {taps} never return to {start}")
