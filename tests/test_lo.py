import numpy as np
import pytest

from lockin import lo
from lockin import measure as m

VDD = 1.2
T_CK = 500e-12
T_LO = 2 * T_CK
EDGE = 8e-12


def step(t, t0, rising=True):
    x = 0.5 + 0.5 * np.tanh((t - t0) / EDGE)
    return x if rising else 1 - x


def square(t, first_rise, period, high):
    v = np.zeros_like(t)
    k0 = int(np.floor((t[0] - first_rise) / period)) - 1
    for k in range(k0, int((t[-1] - first_rise) / period) + 2):
        r = first_rise + k * period
        v += step(t, r) - step(t, r + high)
    return np.clip(v, 0, 1)


def write(path, t, cols):
    data = np.column_stack([x for name in lo.COLUMNS for x in (t, cols[name])])
    np.savetxt(path, data)


def running(t, quad_lag, overlap=20e-12, release=1.06e-9, i_first=1.4e-9):
    ckp = VDD * square(t, 0.0, T_CK, T_CK / 2)
    cols = {"vdd": np.full_like(t, VDD), "ckp": ckp, "ckn": VDD - ckp,
            "syncb": VDD * step(t, release), "ilo": np.full_like(t, -1e-3),
            "hold": VDD * step(t, 1.6e-9, rising=False)}
    # each pin high a little longer than half a period, so the pair overlaps high
    high = T_LO / 2 + overlap
    cols["loip"] = VDD * square(t, i_first - overlap / 2, T_LO, high)
    cols["loin"] = VDD * square(t, i_first + T_LO / 2 - overlap / 2, T_LO, high)
    q_first = i_first + T_LO / 4 + quad_lag
    cols["loqp"] = VDD * square(t, q_first - overlap / 2, T_LO, high)
    cols["loqn"] = VDD * square(t, q_first + T_LO / 2 - overlap / 2, T_LO, high)
    # q1b falls 80 ps after the CKP rise that launches each LOIP rise 400 ps after it
    cols["q1b"] = VDD * (1 - square(t, i_first - 320e-12, T_LO, T_LO / 2))
    return cols


@pytest.mark.parametrize("lag_ps", [0.0, 2.0, -1.5])
def test_quadrature_reads_the_lag_of_q(tmp_path, lag_ps):
    t = np.arange(0, 33e-9, 1e-12)
    write(tmp_path / "lo_base.txt", t, running(t, lag_ps * 1e-12))
    f = lo.figures(tmp_path)
    assert f["quad_deg"] == pytest.approx(360 * lag_ps * 1e-12 / T_LO, abs=2e-3)
    assert f["delay_ps"] == pytest.approx(400, abs=1)
    assert f["idd_ma"] == pytest.approx(1.0, rel=1e-6)


def test_crossing_level_of_overlapping_pairs(tmp_path):
    t = np.arange(0, 33e-9, 1e-12)
    write(tmp_path / "lo_base.txt", t, running(t, 0.0, overlap=20e-12))
    high = lo.figures(tmp_path)["cross_min"]
    write(tmp_path / "lo_base.txt", t, running(t, 0.0, overlap=0.0))
    assert lo.figures(tmp_path)["cross_min"] == pytest.approx(0.5, abs=0.01)
    assert high > 0.9


def test_no_periodic_lo_is_an_error(tmp_path):
    t = np.arange(0, 33e-9, 1e-12)
    cols = running(t, 0.0)
    cols["loip"] = np.full_like(t, VDD)
    cols["loin"] = np.zeros_like(t)
    write(tmp_path / "lo_base.txt", t, cols)
    with pytest.raises(m.MeasureError):
        lo.figures(tmp_path)


def sync_record(t, launch_after):
    # four releases; hold falls 150 ps after the next CKP rise, and LOIP first
    # rises from the CKP rise launch_after rises after that one
    ckp = VDD * square(t, 0.0, T_CK, T_CK / 2)
    cols = {"vdd": np.full_like(t, VDD), "ckp": ckp, "ckn": VDD - ckp, "ilo": np.zeros_like(t)}
    syncb, hold = np.zeros_like(t), np.full_like(t, VDD)
    loip, q1b = np.zeros_like(t), np.full_like(t, VDD)
    for k, r in enumerate([2.29e-9, 8.46e-9, 14.04e-9, 20.21e-9]):
        back = r + 3.2e-9
        syncb += VDD * (step(t, r) - step(t, back))
        retime = np.ceil(r / T_CK) * T_CK
        hold -= VDD * (step(t, retime + 150e-12) - step(t, back + 700e-12))
        launch = retime + launch_after * T_CK
        q1b -= VDD * (step(t, launch + 80e-12) - step(t, launch + 580e-12))
        loip += VDD * (step(t, launch + 400e-12) - step(t, launch + 900e-12))
    cols.update(syncb=syncb, hold=hold, q1b=q1b, loip=loip, loin=VDD - loip,
                loqp=np.zeros_like(t), loqn=np.full_like(t, VDD))
    return cols


@pytest.mark.parametrize("launch_after", [1, 2, 3])
def test_sync_counts_the_launching_edge(tmp_path, launch_after):
    t = np.arange(0, 24e-9, 1e-12)
    write(tmp_path / "lo_sync.txt", t, sync_record(t, launch_after))
    f = lo.figures(tmp_path)
    assert [f[f"sync_edge_{k}"] for k in range(4)] == [launch_after] * 4
    assert f["sync_edge"] == launch_after


def test_step_shift_of_one_record_is_zero(tmp_path):
    t = np.arange(0, 33e-9, 1e-12)
    write(tmp_path / "lo_base.txt", t, running(t, 1e-12))
    shift, dq = lo.step_shift(tmp_path / "lo_base.txt", tmp_path / "lo_base.txt")
    assert shift == 0.0 and dq == 0.0
