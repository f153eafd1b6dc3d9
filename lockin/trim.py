"""Offset trim search of the channel (review finding R2).

A channel's output offset y(code) falls (slope -1) or rises (slope +1)
monotonically with its 5-bit DAC code. The search sets the bits MSB first,
keeping a bit while the output still has the sign that the bit corrects:
it ends on the code c next to the zero crossing, with y(c) and y(c+1) of
opposite signs. A sign-only search stops on one side of zero and can leave a
whole step; so c and c+1 are both measured and the smaller magnitude is kept,
which leaves at most half a step plus half the DNL.

Both channels are searched at once: each measurement sets the I and Q codes
together and returns both outputs. `measure(code_i, code_q)` is the bench.
"""
BITS = 5
TOP = (1 << BITS) - 1
ZERO_CODE = 15          # the DAC's code of zero difference current


def _wants_more(y, slope):
    """True when the output still lies on the side that a higher code reduces."""
    return y > 0 if slope < 0 else y < 0


def search(measure, slope=-1, bits=BITS):
    """Run the search; return a dict with the codes kept, the outputs at those
    codes, and the log of every (code_i, code_q, y_i, y_q) measured."""
    top = (1 << bits) - 1
    log = []

    def run(ci, cq):
        yi, yq = measure(ci, cq)
        log.append((ci, cq, yi, yq))
        return yi, yq

    c = [0, 0]
    for b in reversed(range(bits)):
        trial = [c[0] | (1 << b), c[1] | (1 << b)]
        y = run(*trial)
        for ch in (0, 1):
            if _wants_more(y[ch], slope):
                c[ch] = trial[ch]
    lo = run(c[0], c[1])
    hi_codes = [min(c[0] + 1, top), min(c[1] + 1, top)]
    hi = run(*hi_codes) if hi_codes != c else lo
    kept, kept_y = [], []
    for ch in (0, 1):
        if abs(hi[ch]) < abs(lo[ch]):
            kept.append(hi_codes[ch])
            kept_y.append(hi[ch])
        else:
            kept.append(c[ch])
            kept_y.append(lo[ch])
    return {"code_i": kept[0], "code_q": kept[1], "y_i": kept_y[0], "y_q": kept_y[1], "log": log}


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
