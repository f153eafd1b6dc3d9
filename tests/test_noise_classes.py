"""Input-side and baseband sources of the noise estimate, told apart by the
nets of each device in the run's flattened listing (review finding D8)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lockin import noise, post
from lockin.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

PAIR = "xdut.xpsd"

# a listing as ngspice writes it, the pair renumbered as an extraction leaves it
LISTING = f"""\t* renumbered pair

   10 : .model xdut.xpsd.x0:nmod psp103va type=+1 level=103
   11 : .model xdut.xpsd.x3:res_rppd r3_cmc rsh=260
   20 : vsup vdd 0 1.2
   21 : rrfp rfp_s rfp 50
   22 : rrfn rfn_s rfn 50
   23 : n.xdut.xpsd.x0.nsg13_lv_nmos xdut.xpsd.ai xdut.xpsd.gp xdut.xpsd.si1 0 xdut.xpsd.x0:nmod w=2.6e-05
   24 : n.xdut.xpsd.x1.nsg13_lv_nmos xdut.xpsd.si1 xdut.ibpsd 0 0 xdut.xpsd.x0:nmod w=4.9e-05
   25 : n.xdut.xpsd.x2.nsg13_lv_nmos xdut.iop xdut.loip xdut.xpsd.ai 0 xdut.xpsd.x0:nmod w=4.2e-05
   26 : n.xdut.xpsd.x3.nr1 xdut.xpsd.gp 0 xdut.xpsd.vcmrf xdut.xpsd.x3.dt xdut.xpsd.x3:res_rppd l=1.9e-05
   27 : n.xdut.xpsd.x4.nr1 xdut.xpsd.net_73_5_83_525 0 xdut.xpsd.net_67_5_80_27 xdut.xpsd.x4.dt xdut.xpsd.x3:res_rppd l=2.8e-06
   28 : n.xdut.xpsd.x5.nr1 vdd 0 xdut.iop xdut.xpsd.x5.dt xdut.xpsd.x3:res_rppd l=2.8e-06
   33 : n.xdut.xpsd.x6.nr1 xdut.xpsd.si1 0 xdut.xpsd.net_73_5_83_525 xdut.xpsd.x6.dt xdut.xpsd.x3:res_rppd l=2.8e-06
   34 : n.xdut.xpsd.x7.nr1 xdut.xpsd.net_67_5_80_27 0 xdut.xpsd.si2 xdut.xpsd.x7.dt xdut.xpsd.x3:res_rppd l=2.8e-06
   35 : r.xdut.xpsd.rfloat0 xdut.xpsd.net_1_2 0 1e15
   36 : c.xdut.xpsd.cw3 xdut.xpsd.net_1_2 xdut.xpsd.net_73_5_83_525 1f
   29 : c.xdut.xpsd.cw0 xdut.xpsd.gn 0 8f
   30 : c.xdut.xpsd.cw1 xdut.xpsd.si2 0 2f
   31 : c.xdut.xpsd.cw2 {PAIR}.sq1 {PAIR}.sq2 2f
   32 : r.xdut.xbqi.r9 xdut.xbqi.n1p xdut.xbqi.n1n 1meg
"""

INSIDE = {"rrfp", "rrfn", "n.xdut.xpsd.x0.nsg13_lv_nmos", "n.xdut.xpsd.x1.nsg13_lv_nmos",
          "n.xdut.xpsd.x3.nr1", "n.xdut.xpsd.x4.nr1", "n.xdut.xpsd.x6.nr1", "n.xdut.xpsd.x7.nr1"}
BASEBAND = {"n.xdut.xpsd.x2.nsg13_lv_nmos", "n.xdut.xpsd.x5.nr1", "r.xdut.xbqi.r9", "r.xdut.xpsd.rfloat0"}


RESISTORS = noise.read_resistors(LISTING)


def test_taps_found_through_resistor_bodies():
    assert RESISTORS["n.xdut.xpsd.x4.nr1"] == ("xdut.xpsd.net_73_5_83_525", "xdut.xpsd.net_67_5_80_27")
    assert RESISTORS["r.xdut.xpsd.rfloat0"] == ("xdut.xpsd.net_1_2", "0")
    found = noise.taps({f"{PAIR}.si1", f"{PAIR}.si2"}, RESISTORS)
    assert found == {"xdut.xpsd.net_73_5_83_525", "xdut.xpsd.net_67_5_80_27"}


def test_no_resistor_on_the_common_sources_fails():
    cut = {k: v for k, v in RESISTORS.items() if k not in ("n.xdut.xpsd.x6.nr1", "n.xdut.xpsd.x7.nr1")}
    with pytest.raises(noise.NoiseError, match="R_D taps"):
        noise.taps({f"{PAIR}.si1", f"{PAIR}.si2"}, cut)


def test_renumbered_listing_classes():
    devices = noise.read_listing(LISTING)
    assert devices["n.xdut.xpsd.x3.nr1"] == ("xdut.xpsd.gp", "0", "xdut.xpsd.vcmrf", "xdut.xpsd.x3.dt")
    assert devices["rrfp"] == ("rfp_s", "rfp")
    inside, members = noise.input_side(devices, INSIDE | BASEBAND, PAIR, RESISTORS)
    assert inside == INSIDE
    assert members["carrier source"] == {"rrfp", "rrfn"}
    assert members["R_D taps"] == {"n.xdut.xpsd.x4.nr1", "n.xdut.xpsd.x6.nr1", "n.xdut.xpsd.x7.nr1"}


def test_device_on_no_input_net_counts_at_baseband():
    devices = noise.read_listing(LISTING)
    inside, _ = noise.input_side(devices, INSIDE | BASEBAND, PAIR, RESISTORS)
    bb = {d: 1e-9 for d in INSIDE | BASEBAND}
    lo = {d: 1e-9 for d in INSIDE | BASEBAND}
    _, base, inp = noise.estimate(bb, lo, h_static=1.0, gain=1.0, inside=inside)
    assert base == pytest.approx(1e-9 * len(BASEBAND) ** 0.5)
    assert inp == pytest.approx(1e-9 * len(INSIDE) ** 0.5 * 3.141592653589793 / 2)


def test_source_missing_from_listing_fails():
    devices = noise.read_listing(LISTING)
    with pytest.raises(noise.NoiseError, match="not a device"):
        noise.input_side(devices, INSIDE | {"n.xdut.xpsd.x99.nsg13_lv_nmos"}, PAIR, RESISTORS)


def test_class_without_source_fails():
    devices = noise.read_listing(LISTING)
    with pytest.raises(noise.NoiseError, match="R_D taps"):
        noise.input_side(devices, INSIDE - {"n.xdut.xpsd.x4.nr1", "n.xdut.xpsd.x6.nr1", "n.xdut.xpsd.x7.nr1"},
                         PAIR, RESISTORS)


def test_renamed_net_fails():
    text = LISTING.replace("xdut.xpsd.si2", "xdut.xpsd.a_12_34#")
    with pytest.raises(noise.NoiseError, match="si2"):
        noise.input_side(noise.read_listing(text), INSIDE, PAIR, RESISTORS)


def test_garbled_listing_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_listing("")
    with pytest.raises(noise.NoiseError):
        noise.read_listing("onoise_r1 = 1e-9\n")
    with pytest.raises(noise.NoiseError, match="no model"):
        noise.read_listing("   1 : n.x1.m1 a b c 0 w=1u\n")
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.read_listing("   1 : r.x1.r1 a\n")


def test_missing_listing_fails_the_figure(tmp_path):
    (tmp_path / "noise_bb.txt").write_text("onoise_rrfp = 1e-9\n")
    (tmp_path / "noise_lo.txt").write_text("onoise_rrfp = 1e-9\n")
    (tmp_path / "ac_lo.txt").write_text("h_static = 0.3\n")
    with pytest.raises(MeasureError, match="noise_netlist"):
        post.noise_est(tmp_path, 1.0, PAIR)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_renumbered_pair_from_ngspice(tmp_path):
    """The detector pair with every device renamed X<n>, listed by ngspice:
    the sources found input-side are exactly the carrier path's devices of
    the schematic (RF pairs, tails, R_D, Rb, and C_c by the kit's 55 mohm in
    series with every MIM) and the source's 50 ohm."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert PDK.is_dir(), "the IHP kit is needed for this test"
    cell = (ROOT / "cells" / "lockin_psd_pair.spice").read_text()
    renamed, lines = {}, []
    for line in cell.splitlines():
        mt = re.match(r"^([XC])(\w+)(\s.*)$", line)
        if mt:
            new = f"{mt.group(1)}{len(renamed)}"
            renamed[new.lower()] = mt.group(1) + mt.group(2)
            line = new + mt.group(3)
        lines.append(line)
    models = PDK / "libs.tech" / "ngspice" / "models"
    deck = tmp_path / "pair.sp"
    deck.write_text("\n".join([
        "* renumbered pair",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        *lines,
        ".subckt shell VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD",
        "xpsd VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD lockin_psd_pair",
        ".ends shell",
        "vsup vdd 0 1.2",
        "ib vdd ibpsd 10u",
        "vlo lo 0 1.2",
        "vrf rf_s 0 0",
        "rrfp rf_s rfp 50",
        "rrfn rf_s rfn 50",
        "rload iop ion 10k",
        "xdut vdd 0 rfp rfn lo 0 lo 0 iop ion qop qon ibpsd shell",
        ".control",
        "listing expand > listing.txt",
        "op",
        ".endc",
        ".end", ""]))
    shutil.copy(PDK / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, HOME=str(tmp_path), PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=env, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    listing = (tmp_path / "listing.txt").read_text()
    devices = noise.read_listing(listing)
    sources = {d for d in devices if d[0] in "nr"}
    inside, _ = noise.input_side(devices, sources, PAIR, noise.read_resistors(listing))

    def schematic(name):
        mt = re.match(r"^\w\.xdut\.xpsd\.(\w+)\.", name)
        return renamed[mt.group(1)] if mt else name

    got = {schematic(d) for d in inside}
    want = {n for n in renamed.values() if re.match(r"X(MI|MQ|RB|RD|TI|TQ|CC)", n)} | {"rrfp", "rrfn"}
    assert got == want
    assert {schematic(d) for d in sources - inside} >= {"XSI1", "XRLIP1", "XMB", "XRR", "rload"}
