"""Referral of the noise estimate on resistors of known noise."""
import math
import os
import shutil
import subprocess

import pytest

from lockin import noise

K, T = 1.380649e-23, 300.15


def johnson(r):
    return math.sqrt(4 * K * T * r)


def test_totals_skip_parts():
    text = """frequency = 1e5
onoise_r1 = 4.0e-09
onoise_r1_thermal = 4.0e-09
onoise_r1_1overf = 0
onoise_n.x1.nr1 = 3.0e-09
onoise_n.x1.nr1_body thermal noise = 2.9e-09
onoise_spectrum = 5.0e-09
"""
    assert noise.read_contributions(text) == {"r1": 4.0e-9, "n.x1.nr1": 3.0e-9}


def test_garbled_listing_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_contributions("nothing here\n")
    with pytest.raises(noise.NoiseError):
        noise.read_contributions("onoise_r1 = nan\n")


def test_referral_of_known_resistors():
    # baseband: a 1 kohm load seen at the output through gain 2 -> 1/2 at the input;
    # input side: a 50 ohm source at the detector output through h = 0.5, times pi/2
    bb = {"r_load": 2 * johnson(1e3), "rrfp": 99.0}          # rrfp is input-side: ignored at baseband
    lo = {"rrfp": 0.5 * johnson(50), "r_load": 1.0}           # r_load is baseband: ignored at f_LO
    tot, base, inp = noise.estimate(bb, lo, h_static=0.5, gain=2.0, inside={"rrfp"})
    assert base == pytest.approx(johnson(1e3))
    assert inp == pytest.approx(johnson(50) * math.pi / 2)
    assert tot == pytest.approx(math.hypot(johnson(1e3), johnson(50) * math.pi / 2))


def test_no_input_side_device_fails():
    with pytest.raises(noise.NoiseError):
        noise.estimate({"r": 1e-9}, {"r": 1e-9}, 1.0, 1.0, {"rrfp"})


def test_ngspice_resistor_noise_is_johnson(tmp_path):
    """ngspice's .noise of a 2 kohm resistor into an open node reads 4kTR."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = tmp_path / "r.sp"
    deck.write_text("""* resistor noise
v1 a 0 dc 0 ac 1
r1 a b 2k
c1 b 0 1f
.control
set num_threads=1
noise v(b) v1 lin 1 100k 100k 1
setplot noise1
print all > contrib.txt
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(tmp_path)), timeout=120)
    assert res.returncode == 0, res.stdout + res.stderr
    got = noise.read_contributions((tmp_path / "contrib.txt").read_text())
    assert got["r1"] == pytest.approx(math.sqrt(4 * K * 300.15 * 2e3), rel=0.01)
