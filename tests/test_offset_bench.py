"""The offset command bench's figures from a channel whose offsets are known:
magnitudes for the trimmed rows (issue: a large negative offset must fail),
the signed pre-trim value, the worst of the three LO frequencies, and a
failed run that must stop the bench."""
import pytest

from lockin import offset_bench as ob

STEP = 1.74e-3


class FakeChannel:
    """Outputs y = off - code*STEP (+ an LO-frequency term) for each channel,
    and a ring-down lag that a window ending before ob.T_SETTLED still shows."""

    def __init__(self, off_i, off_q, f_term=None, fail_at=None, lag=(0.0, 0.0)):
        self.off = (off_i, off_q)
        self.f_term = f_term or {}
        self.fail_at = fail_at
        self.lag = lag
        self.calls = 0
        self.runs = []

    def __call__(self, ci, cq, f_lo=200e6, label="search", ends=(ob.T_SETTLED,)):
        self.calls += 1
        self.runs.append((ci, cq, f_lo, max(ends)))
        if self.fail_at == self.calls:
            raise ob.BenchError("simulated crash")
        extra = self.f_term.get(f_lo, (0.0, 0.0))
        out = []
        for end in ends:
            short = end < ob.T_SETTLED
            out.append(tuple(self.off[ch] - (ci, cq)[ch] * STEP + extra[ch] - short * self.lag[ch]
                             for ch in (0, 1)))
        return out


def test_figures_are_magnitudes_and_pretrim_is_signed():
    ch = FakeChannel(26.1e-3 + 0.3e-3, 26.1e-3 - 0.5e-3)
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 15 and figs["offset_code_q"] == 15
    assert figs["offset_i_pre_mv"] == pytest.approx((26.4e-3 - 15 * STEP) * 1e3)
    assert figs["offset_q_pre_mv"] == pytest.approx((25.6e-3 - 15 * STEP) * 1e3)
    assert figs["offset_q_pre_mv"] < 0
    assert figs["offset_i_mv"] >= 0 and figs["offset_q_mv"] >= 0
    assert ch.calls == 1 + 5 + 3
    assert sum(end >= ob.T_SETTLED for *_, end in ch.runs) == 1 + 3


def test_negative_offset_beyond_the_limit_reads_large():
    # the DAC runs out of range: the best code leaves -6 mV
    ch = FakeChannel(-6e-3, 10e-3)
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 0
    assert figs["offset_i_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("which", [50e6, 1e9])
def test_worst_lo_frequency_is_reported_both_channels(which):
    # the crossing at 200 MHz lies between codes 11 (+0.86 mV) and 12 (-0.88 mV);
    # the other frequency moves I by -3 mV and Q by +2.5 mV, so I keeps 11
    # (worst |0.86 - 3|) and Q keeps 12 (worst |-0.88 + 2.5|, against 3.36 at 11)
    ch = FakeChannel(20e-3, 20e-3, f_term={which: (-3e-3, 2.5e-3)})
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 11 and figs["offset_code_q"] == 12
    y11, y12 = 20e-3 - 11 * STEP, 20e-3 - 12 * STEP
    assert figs["offset_i_mv"] == pytest.approx(abs(y11 - 3e-3) * 1e3)
    assert figs["offset_q_mv"] == pytest.approx(abs(y12 + 2.5e-3) * 1e3)


def test_failed_run_stops_the_bench():
    with pytest.raises(ob.BenchError):
        ob.offset_figures(FakeChannel(1e-3, 1e-3, fail_at=4))


def test_missing_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert ob.main() == 2


def test_search_reads_through_the_ring_down_lag():
    # short runs read 2.5 mV (I) and -1.5 mV (Q) off their settled values, more
    # than a step; the pre-trim lag puts them back, so the codes are a settled
    # channel's: crossings at 11.2 and 11.8 steps
    ch = FakeChannel(11.2 * STEP, 11.8 * STEP, lag=(2.5e-3, -1.5e-3))
    figs = ob.offset_figures(ch)
    assert (figs["offset_code_i"], figs["offset_code_q"]) == (11, 12)
    assert figs["offset_i_mv"] == pytest.approx(0.2 * STEP * 1e3)
    assert figs["offset_q_mv"] == pytest.approx(0.2 * STEP * 1e3)
    assert figs["offset_i_pre_mv"] == pytest.approx((11.2 - 15) * STEP * 1e3)


@pytest.mark.parametrize("term_i,term_q", [(-1.2e-3, 1.2e-3), (1.2e-3, -1.2e-3)])
def test_compare_judges_the_worst_frequency(term_i, term_q):
    # crossing at 11.4 steps: 200 MHz alone keeps 11 (+0.70 mV against -1.04 mV);
    # with -1.2 mV at 1 GHz code 11 reads at worst 0.70 and code 12 2.24, with
    # +1.2 mV code 11 reads 1.90 and code 12 1.04, so that channel keeps 12
    ch = FakeChannel(11.4 * STEP, 11.4 * STEP, f_term={1e9: (term_i, term_q)})
    figs = ob.offset_figures(ch)
    for code, figure, term in ((figs["offset_code_i"], figs["offset_i_mv"], term_i),
                               (figs["offset_code_q"], figs["offset_q_mv"], term_q)):
        assert code == (12 if term > 0 else 11)
        y = (11.4 - code) * STEP
        assert figure == pytest.approx(max(abs(y), abs(y + term)) * 1e3)
    assert sum(end >= ob.T_SETTLED for *_, end in ch.runs) == 1 + 3 + 3


@pytest.mark.parametrize("text", [
    "result_yi0 = 1e-3\n",                                  # Q missing
    "result_yi0 = 1e-3\nresult_yq0 = nan\n",                # not finite
    "result_yi0 = 1e-3\nresult_yq0 = 2e-3\nresult_yi0 = 1e-3\n",   # doubled
    "",
])
def test_garbled_printout_fails(text):
    with pytest.raises(ValueError):
        ob.parse(text, 1)


def test_printout_of_two_windows():
    text = "result_yi0 = 1e-3\nresult_yq0 = -2e-3\nresult_yi1 = 1.5e-3\nresult_yq1 = -2.5e-3\n"
    assert ob.parse(text, 2) == [(1e-3, -2e-3), (1.5e-3, -2.5e-3)]
