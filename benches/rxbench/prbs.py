import numpy as np

TAPS = {7: 6, 31: 28}  # x^order + x^tap + 1


def _is_integer(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def prbs(order, count, seed=None):
    """Fibonacci LFSR bits as a uint8 0/1 array.

    Bit n is b[n - order] ^ b[n - tap], and bit k of the seed is b[-1 - k].
    """
    if not _is_integer(order) or order not in TAPS:
        raise ValueError(f"prbs order must be one of {sorted(TAPS)}, got {order!r}")
    tap = TAPS[order]
    if not _is_integer(count) or count < 0:
        raise ValueError(f"prbs count must be a non-negative integer, got {count!r}")
    count = int(count)
    if seed is None:
        seed = (1 << order) - 1
    if not _is_integer(seed):
        raise ValueError(f"prbs seed must be an integer, got {seed!r}")
    seed = int(seed)
    if seed == 0:
        raise ValueError("prbs seed must be nonzero (an all-zero LFSR never leaves zero)")
    if seed < 0 or seed >= 1 << order:
        raise ValueError(f"prbs seed must fit in {order} bits, got {seed:#x}")

    bits = np.zeros(order + count, dtype=np.uint8)
    for k in range(order):
        bits[order - 1 - k] = (seed >> k) & 1

    # whole blocks of tap bits at once
    for start in range(order, order + count, tap):
        stop = min(start + tap, order + count)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - tap:stop - tap]
    return bits[order:]
