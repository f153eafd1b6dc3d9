"""Corner header of the plain ngspice runner: passives apart from the MOS corner."""
import pytest

from lockin import ngspice


def sections(text):
    return {line.split()[-1] for line in text.splitlines() if line.startswith(".lib") and "cornerDIO" not in line}


def test_diodes_follow_the_process():
    for process, section in (("tt", "dio_tt"), ("ss", "dio_ss"), ("ff", "dio_ff"), ("ss_bcs", "dio_ss"),
                             ("ff_wcs", "dio_ff")):
        assert f"cornerDIO.lib {section}\n" in ngspice.header(process, mismatch=True)


def test_each_process_keeps_its_own_passives():
    assert sections(ngspice.header("ss")) == {"mos_ss", "res_wcs", "cap_wcs"}
    assert sections(ngspice.header("ff")) == {"mos_ff", "res_bcs", "cap_bcs"}
    assert sections(ngspice.header("tt")) == {"mos_tt", "res_typ", "cap_typ"}


def test_crossing_processes_have_their_own_passives_and_ids():
    text = ngspice.header("ss_bcs", vdd=1.08, temp=105)
    assert sections(text) == {"mos_ss", "res_bcs", "cap_bcs"} and ".param process_id=3" in text
    text = ngspice.header("ff_wcs", vdd=1.08, temp=-40)
    assert sections(text) == {"mos_ff", "res_wcs", "cap_wcs"} and ".param process_id=4" in text


def test_locked_corners_keep_their_process_ids():
    for corner, pid in (("tt", 0), ("ss_cold", 1), ("ff_hot", 2)):
        process = ngspice.CORNERS[corner][0]
        assert ngspice.PROCESS[process][3] == pid


def test_crossing_takes_other_passives_and_keeps_the_process_id():
    text = ngspice.header("ss", vdd=1.08, temp=105, res="bcs", cap="bcs")
    assert sections(text) == {"mos_ss", "res_bcs", "cap_bcs"}
    assert ".param process_id=1" in text
    assert ".temp 105" in text and ".param vdd=1.08" in text


def test_resistor_and_capacitor_are_chosen_apart():
    assert sections(ngspice.header("ff", res="wcs")) == {"mos_ff", "res_wcs", "cap_bcs"}
    assert sections(ngspice.header("ff", cap="typ")) == {"mos_ff", "res_bcs", "cap_typ"}
    assert ".param process_id=2" in ngspice.header("ff", res="wcs", cap="wcs")


def test_mismatch_stays_on_the_transistors():
    assert sections(ngspice.header("tt", mismatch=True, res="wcs")) == {"mos_tt_mismatch", "res_wcs", "cap_typ"}


@pytest.mark.parametrize("corner", ["worst", "WCS", "res_wcs", ""])
def test_unknown_passive_corner_fails(corner):
    with pytest.raises(ValueError):
        ngspice.header("tt", res=corner)
    with pytest.raises(ValueError):
        ngspice.header("tt", cap=corner)
