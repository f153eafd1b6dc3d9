"""Offset trim search of the channel (review finding R2).

A channel's output offset y(code) falls (slope -1) or rises (slope +1)
monotonically with its 5-bit DAC code. The search sets the bits MSB first,
keeping a bit while the output still has the sign that the bit corrects:
it ends on the code c next to the zero crossing, with y(c) and y(c+1) of
opposite signs. A sign-only search stops on one side of zero and can leave a
whole step; so c and c+1 are compared and the smaller magnitude is kept,
which leaves at most half a step plus half the DNL.

Both c and c+1 were trials of the search already whenever c >= 1: c is the
trial of its lowest set bit, and c+1 the trial that was dropped at the bit
where the carry from c stops. The compare reads them from the log, and only
c = 0 costs a run of its own.

Both channels are searched at once: each measurement sets the I and Q codes
together and returns both outputs. `measure(code_i, code_q)` is the bench.
"""
BITS = 5
TOP = (1 << BITS) - 1
ZERO_CODE = 15          # the DAC's code of zero difference current


def _wants_more(y, slope):
    """True when the output still lies on the side that a higher code reduces."""
    return y > 0 if slope < 0 else y < 0


def bisect(measure, slope=-1, bits=BITS):
    """The sign search alone: return the codes c next to the zero crossing of
    both channels and the log of every (code_i, code_q, y_i, y_q) measured."""
    log = []
    c = [0, 0]
    for b in reversed(range(bits)):
        trial = [c[0] | (1 << b), c[1] | (1 << b)]
        y = measure(*trial)
        log.append((*trial, *y))
        for ch in (0, 1):
            if _wants_more(y[ch], slope):
                c[ch] = trial[ch]
    return {"codes": c, "log": log}


def search(measure, slope=-1, bits=BITS):
    """Run the search; return a dict with the codes kept, the outputs at those
    codes, the compared codes c and c+1 with their outputs (lower, upper,
    y_lower, y_upper, each a pair for I and Q), and the log of every
    (code_i, code_q, y_i, y_q) measured."""
    top = (1 << bits) - 1
    found = bisect(measure, slope, bits)
    c, log = found["codes"], found["log"]
    up = [min(k + 1, top) for k in c]

    def readings(codes):
        got = [reading(log, ch, codes[ch]) for ch in (0, 1)]
        if None in got:
            y = measure(*codes)
            log.append((*codes, *y))
            got = list(y)
        return got

    lo, hi = readings(c), readings(up)
    kept, kept_y = [], []
    for ch in (0, 1):
        code = keep(c[ch], up[ch], abs(lo[ch]), abs(hi[ch]))
        kept.append(code)
        kept_y.append(hi[ch] if code != c[ch] else lo[ch])
    return {"code_i": kept[0], "code_q": kept[1], "y_i": kept_y[0], "y_q": kept_y[1],
            "lower": c, "upper": up, "y_lower": lo, "y_upper": hi, "log": log}


def reading(log, channel, code):
    """The latest output of one channel (0 = I, 1 = Q) at a code in the log, or
    None. The other channel's code at that run does not matter: the channels
    share only the bias, and a code step moves the other output by ~0.1 uV."""
    for entry in reversed(log):
        if entry[channel] == code:
            return entry[2 + channel]
    return None


def keep(code_a, code_b, worst_a, worst_b):
    """Of two codes, the one whose worst residual is smaller; a tie keeps code_a."""
    return code_b if worst_b < worst_a else code_a


def worst(values):
    """Largest magnitude of the residuals of one channel (e.g. over LO
    frequencies); empty or non-finite input is an error, never a pass."""
    values = [float(v) for v in values]
    if not values or any(v != v or v in (float("inf"), float("-inf")) for v in values):
        raise ValueError(f"residuals {values!r} are empty or not finite")
    return max(abs(v) for v in values)


def gain_code_nearest(gains_by_code, target=1.0):
    """The gain code whose measured magnitude gain lies nearest the target;
    a tie keeps the lower code. gains_by_code: {code: gain}."""
    if not gains_by_code:
        raise ValueError("no gain measured")
    return min(sorted(gains_by_code), key=lambda k: abs(gains_by_code[k] - target))


def code_bits(code, bits=BITS):
    """Bits of a code, LSB first."""
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} outside 0..{(1 << bits) - 1}")
    return [(code >> k) & 1 for k in range(bits)]
