"""The offset command bench's figures from a channel whose offsets are known:
magnitudes for the trimmed rows (issue: a large negative offset must fail),
the signed pre-trim value, the worst of the three LO frequencies, and a
failed run that must stop the bench."""
import pytest

from lockin import offset_bench as ob

STEP = 1.74e-3


class FakeChannel:
    """Outputs y = off - code*STEP (+ an LO-frequency term) for each channel."""

    def __init__(self, off_i, off_q, f_term=None, fail_at=None):
        self.off = (off_i, off_q)
        self.f_term = f_term or {}
        self.fail_at = fail_at
        self.calls = 0

    def __call__(self, ci, cq, f_lo=200e6, label="search", t_sim=None):
        self.calls += 1
        if self.fail_at == self.calls:
            raise ob.BenchError("simulated crash")
        extra = self.f_term.get(f_lo, (0.0, 0.0))
        return (self.off[0] - ci * STEP + extra[0], self.off[1] - cq * STEP + extra[1])


def test_figures_are_magnitudes_and_pretrim_is_signed():
    ch = FakeChannel(26.1e-3 + 0.3e-3, 26.1e-3 - 0.5e-3)
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 15 and figs["offset_code_q"] == 15
    assert figs["offset_i_pre_mv"] == pytest.approx((26.4e-3 - 15 * STEP) * 1e3)
    assert figs["offset_q_pre_mv"] == pytest.approx((25.6e-3 - 15 * STEP) * 1e3)
    assert figs["offset_q_pre_mv"] < 0
    assert figs["offset_i_mv"] >= 0 and figs["offset_q_mv"] >= 0
    assert ch.calls == 1 + 7 + 3


def test_negative_offset_beyond_the_limit_reads_large():
    # the DAC runs out of range: the best code leaves -6 mV
    ch = FakeChannel(-6e-3, 10e-3)
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 0
    assert figs["offset_i_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("which", [50e6, 1e9])
def test_worst_lo_frequency_is_reported_both_channels(which):
    # best code 11 leaves +0.86 mV at 200 MHz; the other frequency moves I by
    # -3 mV and Q by +2.5 mV, so the figures are |0.86 - 3| and |0.86 + 2.5|
    ch = FakeChannel(20e-3, 20e-3, f_term={which: (-3e-3, 2.5e-3)})
    figs = ob.offset_figures(ch)
    assert figs["offset_code_i"] == 11 and figs["offset_code_q"] == 11
    y11 = 20e-3 - 11 * STEP
    assert figs["offset_i_mv"] == pytest.approx(abs(y11 - 3e-3) * 1e3)
    assert figs["offset_q_mv"] == pytest.approx(abs(y11 + 2.5e-3) * 1e3)


def test_failed_run_stops_the_bench():
    with pytest.raises(ob.BenchError):
        ob.offset_figures(FakeChannel(1e-3, 1e-3, fail_at=4))


def test_missing_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert ob.main() == 2
