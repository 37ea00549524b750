import math
from dataclasses import dataclass, field

MAGNITUDE_BITS = 6
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    residual_mv: float
    reads: list = field(default_factory=list)  # (code, offset_mv) in the order read


def code_bits(code):
    """Sign and magnitude bits of a signed code, with code 0 as +0."""
    if not isinstance(code, int) or isinstance(code, bool) or abs(code) > FULL_SCALE:
        raise TrimError(f"trim code {code!r} outside -{FULL_SCALE}..{FULL_SCALE}")
    sign = 1 if code < 0 else 0
    magnitude = abs(code)
    return sign, [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)]


def trim_search(read):
    """Tester's trim: sign from code 0, binary search of the magnitude, then the best of the final
    code and its neighbours. A positive code must move the offset positive."""
    reads = []

    def measure(code):
        value = read(code)
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"read({code}) returned {value!r}, not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"read({code}) returned {value}")
        reads.append((code, value))
        return value

    # SIGN
    untrimmed = measure(0)
    sign = -1 if untrimmed > 0 else 1

    # MAGNITUDE
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if measure(sign * trial) * untrimmed > 0:
            magnitude = trial

    # FINAL CODE AND NEIGHBOURS
    # Both neighbours are read because a non-monotonic step can leave the best code just below
    # the last one that did not cross zero.
    best = None
    for candidate in (magnitude, magnitude - 1, magnitude + 1):
        if not 0 <= candidate <= FULL_SCALE:
            continue
        code = sign * candidate
        residual = measure(code)
        if best is None or abs(residual) < abs(best[1]):
            best = (code, residual)

    return TrimResult(code=best[0], residual_mv=best[1], reads=reads)
