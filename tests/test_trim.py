"""The offset search (R2) and the gain-code pick, on benches whose answer is known."""
import pytest

from lockin import trim

STEP = 1.74e-3          # volts per code, referred to input


def linear_channel(offset, step=STEP, slope=-1, dnl=None):
    """Output of a channel with a given offset at code 0, falling by one step a
    code; dnl maps a code to an extra error of its transition."""
    def y(code):
        extra = sum(dnl.get(k, 0.0) for k in range(1, code + 1)) if dnl else 0.0
        return offset + slope * (code * step + extra)
    return y


def bench(yi, yq):
    return lambda ci, cq: (yi(ci), yq(cq))


def best_code(y, top=31):
    return min(range(top + 1), key=lambda c: abs(y(c)))


@pytest.mark.parametrize("off_i,off_q", [(26.4e-3, 12.1e-3), (12.1e-3, 26.4e-3),
                                         (5.0e-3, 40e-3), (40e-3, 5.0e-3)])
def test_search_finds_best_code_both_orders(off_i, off_q):
    yi, yq = linear_channel(off_i), linear_channel(off_q)
    r = trim.search(bench(yi, yq))
    assert r["code_i"] == best_code(yi)
    assert r["code_q"] == best_code(yq)
    assert abs(r["y_i"]) <= STEP / 2 + 1e-12 or r["code_i"] in (0, 31)


def test_search_keeps_upper_neighbour_when_nearer():
    # zero crossing at code 15.9: sign search stops at 15, c+1 = 16 is nearer
    y = linear_channel(15.9 * STEP)
    r = trim.search(bench(y, y))
    assert r["code_i"] == 16 and r["code_q"] == 16
    assert abs(r["y_i"]) == pytest.approx(0.1 * STEP)


def test_search_keeps_lower_code_when_nearer():
    y = linear_channel(15.2 * STEP)
    r = trim.search(bench(y, y))
    assert r["code_i"] == 15


def test_search_with_dnl_at_carry():
    # the 01111 -> 10000 transition is 0.8 step too wide
    y = linear_channel(15.7 * STEP, dnl={16: 0.8 * STEP})
    r = trim.search(bench(y, y))
    assert r["code_i"] == best_code(y)


def test_search_rising_channel():
    y = linear_channel(-20e-3, slope=+1)
    r = trim.search(bench(y, y), slope=+1)
    assert r["code_i"] == best_code(y)


def test_search_run_count():
    y = linear_channel(10e-3)
    r = trim.search(bench(y, y))
    assert len(r["log"]) == 5          # c and c+1 were trials already


@pytest.mark.parametrize("crossing", [k + 0.5 for k in range(31)])
def test_compare_reads_c_and_c_plus_1_from_the_trials(crossing):
    y = linear_channel(crossing * STEP)
    other = linear_channel(20.5 * STEP)
    r = trim.search(bench(y, other))
    c = int(crossing)
    assert r["lower"][0] == c and r["upper"][0] == c + 1
    assert r["y_lower"][0] == pytest.approx(y(c))
    assert r["y_upper"][0] == pytest.approx(y(c + 1))
    assert len(r["log"]) == (6 if c == 0 else 5)


def test_out_of_range_offsets_end_at_the_rails():
    hi = linear_channel(80e-3)          # beyond the DAC's range
    lo = linear_channel(-20e-3)
    r = trim.search(bench(hi, lo))
    assert r["code_i"] == 31 and r["code_q"] == 0


def test_bisect_alone_stops_below_the_crossing():
    y = linear_channel(15.9 * STEP)
    r = trim.bisect(bench(y, y))
    assert r["codes"] == [15, 15]
    assert len(r["log"]) == 5


def test_keep_takes_the_smaller_worst_and_the_first_on_a_tie():
    assert trim.keep(11, 12, 0.7e-3, 1.0e-3) == 11
    assert trim.keep(11, 12, 1.9e-3, 1.0e-3) == 12
    assert trim.keep(11, 12, 1.0e-3, 1.0e-3) == 11


def test_worst_is_the_largest_magnitude():
    assert trim.worst([0.5e-3, -1.2e-3, 0.9e-3]) == pytest.approx(1.2e-3)
    for bad in ([], [float("nan")], [1e-3, float("inf")]):
        with pytest.raises(ValueError):
            trim.worst(bad)


def test_gain_code_nearest():
    assert trim.gain_code_nearest({7: 0.97, 8: 1.01, 9: 1.03}) == 8
    assert trim.gain_code_nearest({9: 1.03, 8: 1.01, 7: 0.97}) == 8
    assert trim.gain_code_nearest({7: 0.99, 8: 1.01}) == 7       # tie keeps the lower code
    with pytest.raises(ValueError):
        trim.gain_code_nearest({})


def test_code_bits():
    assert trim.code_bits(15) == [1, 1, 1, 1, 0]
    assert trim.code_bits(16) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.code_bits(32)
