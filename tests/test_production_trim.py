"""The production trim procedure on small ngspice benches whose codes are
known, its measurement files, and the codes it records."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lockin import offset_bench, trim_codes
from lockin import production_trim as pt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
STEP = 1.74e-3
NGSPICE = shutil.which("ngspice")


def fill(text, **values):
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return text


class PlantedBench:
    """Stands in for the channel: an offset of vos_i, vos_q DAC steps
    referred to the input, and a gain of g0 (1 + 0.016 code) with the
    residual offsets on top. Runs through the procedure's own driver.
    spoil names a run whose measurement file is replaced by a case file."""

    def __init__(self, folder, steps_i, steps_q, g0=0.88, spoil=None):
        self.tester = pt.Tester(folder, spiceinit=False)
        self.vos = (steps_i * STEP, steps_q * STEP)
        self.g0 = g0
        self.spoil = spoil or {}
        self.gain_code = pt.MID_GAIN_CODE

    def _spoiled(self, label, deck):
        if label in self.spoil:
            deck = pt.before_end(deck, f"shell cp {CASES / self.spoil[label]} {pt.MEASURE_FILE}\n")
        return deck

    def __call__(self, ci, cq, f_lo=pt.F_LO, label="search", ends=(offset_bench.T_SETTLED,)):
        windows, names = "", []
        for k, t in enumerate(ends):
            windows += f"meas tran yi{k} avg vdi from={t - 0.1e-6:.6g} to={t:.6g}\n"
            windows += f"meas tran yq{k} avg vdq from={t - 0.1e-6:.6g} to={t:.6g}\n"
            names += [f"yi{k}", f"yq{k}"]
        windows += pt.measure_lines({name: name for name in names})
        deck = fill((CASES / "offset.sp").read_text(), ci=ci, cq=cq, vos_i=self.vos[0], vos_q=self.vos[1],
                    tstep="10n", tsim=f"{max(ends):.4g}", windows=windows)
        got = self.tester.run(label, self._spoiled(label, deck), names)
        return [(got[f"yi{k}"], got[f"yq{k}"]) for k in range(len(ends))]

    def _gain_deck(self, gain_code, ci, cq, vin=20e-3):
        return fill((CASES / "gain.sp").read_text(), gain_code=gain_code, ci=ci, cq=cq,
                    vos_i=self.vos[0], vos_q=self.vos[1], g0=self.g0, vin=vin)

    def gain(self, gain_code, ci, cq, label):
        deck = pt.before_end(self._gain_deck(gain_code, ci, cq), pt.measure_lines({"mag_gain": "mag", "idd_ma": "idd"}))
        return self.tester.run(label, self._spoiled(label, deck), ["mag_gain", "idd_ma"])["mag_gain"]

    def outputs(self, gain_code, ci, cq, vin, label):
        deck = pt.before_end(self._gain_deck(gain_code, ci, cq, vin), pt.measure_lines({"vi": "vi", "vq": "vq"}))
        got = self.tester.run(label, self._spoiled(label, deck), ["vi", "vq"])
        return got["vi"], got["vq"]


def planted_gain(code, steps_i, steps_q, ci, cq, g0=0.88):
    vi = 20e-3 * g0 * (1 + 0.016 * code) + (steps_i - (ci - 15)) * STEP
    vq = (steps_q - (cq - 15)) * STEP
    return (vi ** 2 + vq ** 2) ** 0.5 / 20e-3


@pytest.fixture
def codes(tmp_path):
    """Copies of the recorded codes.toml and codes.inc, and their bytes."""
    folder = tmp_path / "trim"
    folder.mkdir()
    toml, inc = folder / "codes.toml", folder / "codes.inc"
    shutil.copy(ROOT / "trim" / "codes.toml", toml)
    shutil.copy(ROOT / "trim" / "codes.inc", inc)
    return toml, inc, toml.read_bytes(), inc.read_bytes()


def run_trim(tmp_path, codes, planted, **bench_options):
    toml, inc = codes[0], codes[1]
    lines = []

    def make_bench(process):
        steps_i, steps_q = planted[process]
        return PlantedBench(tmp_path / "runs" / process, steps_i, steps_q, **bench_options.get(process, {}))

    results = pt.trim_all(list(planted), make_bench, "extracted", 2, "a test run", toml, inc, report=lines.append)
    return results, lines


# PLANTED CODES

# I crosses zero at 4.7 steps above code 15 and Q at 2.6 below: the sign
# search stops on code 19 for I, where the compare with 20 matters
PLANTED = {"tt": (4.7, -2.6), "ss": (-2.6, 4.7)}
EXPECTED = {"tt": (20, 12, 9), "ss": (12, 20, 9)}      # offset I, offset Q, gain code


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
def test_planted_codes_in_both_orders(tmp_path, codes):
    results, lines = run_trim(tmp_path, codes, PLANTED)
    by_process = {r["process"].split(",")[0]: r for r in results}
    for process, (code_i, code_q, gain_code) in EXPECTED.items():
        r = by_process[process]
        assert (r["offset_code_i"], r["offset_code_q"], r["gain_code"]) == (code_i, code_q, gain_code)
        steps_i, steps_q = PLANTED[process]
        assert r["offset_i_mv"] == pytest.approx((steps_i - (code_i - 15)) * STEP * 1e3, abs=1e-3)
        assert r["offset_q_mv"] == pytest.approx((steps_q - (code_q - 15)) * STEP * 1e3, abs=1e-3)
        assert r["offset_i_pre_mv"] == pytest.approx(steps_i * STEP * 1e3, abs=1e-3)
        # the code is the carrier's own; read with the residual offsets it would move
        carrier = {k: 0.88 * (1 + 0.016 * k) for k in range(16)}
        assert min(carrier, key=lambda k: abs(carrier[k] - 1)) == gain_code
        gains = {k: planted_gain(k, steps_i, steps_q, code_i, code_q) for k in range(16)}
        assert min(gains, key=lambda k: abs(gains[k] - 1)) != gain_code
        assert r["mag_gain"] == pytest.approx(gains[gain_code], abs=1e-5)
        assert r["run"] == "a test run" and r["view"] == "extracted"
    assert all(line.endswith("pass") for line in lines)

    # both files carry the codes, the other entries as they were
    toml, inc = codes[0], codes[1]
    entries = {(e["process_id"], e["view"]): e for e in trim_codes.load(toml)}
    old = {(e["process_id"], e["view"]): e for e in trim_codes.load(ROOT / "trim" / "codes.toml")}
    assert entries[(0, "extracted")]["offset_code_i"] == 20 and entries[(1, "extracted")]["offset_code_i"] == 12
    assert {k: v for k, v in entries.items() if k not in ((0, "extracted"), (1, "extracted"))} == \
        {k: v for k, v in old.items() if k not in ((0, "extracted"), (1, "extracted"))}
    text = inc.read_text()
    assert ".param osi_trim = {process_id == 1 ? 12 : process_id == 2 ? 15 : process_id == 3 ? 15 : process_id == 4 ? 15 : 20}" in text
    assert ".param osq_trim = {process_id == 1 ? 20 : process_id == 2 ? 15 : process_id == 3 ? 15 : process_id == 4 ? 15 : 12}" in text
    assert ".param gain_code = {process_id == 1 ? 9 : " in text and text.count(" : 9}") == 1


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
def test_searches_run_as_planned(tmp_path):
    bench = PlantedBench(tmp_path, 4.7, -2.6)
    figures, problems = pt.trim_process(bench)
    assert problems == []
    labels = sorted(p.name.split("_", 1)[1] for p in tmp_path.iterdir())
    # pre-trim, five searches, four gain trials (the neighbour was one) each
    # with its zero-input run, two checks
    assert labels.count("search") == 5 and labels.count("pretrim") == 1
    assert sum(label.startswith("gain_") for label in labels) == 4
    assert sum(label.startswith("zero_") for label in labels) == 4
    assert "verify_offset" in labels and "verify_gain" in labels
    assert figures["gain_search"].count(":") == 4


# FAILURES RECORD NOTHING

@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
@pytest.mark.parametrize("case,words", [("garbled_measure.txt", "garbled"), ("truncated_measure.txt", "truncated")])
def test_spoiled_measurement_file_changes_no_code(tmp_path, codes, case, words):
    # the last run of the second process is spoiled, after the first has passed
    with pytest.raises(pt.TrimError) as info:
        run_trim(tmp_path, codes, PLANTED, ss={"spoil": {"verify_gain": case}})
    message = str(info.value)
    assert words in message and "verify_gain" in message and pt.MEASURE_FILE in message
    assert codes[0].read_bytes() == codes[2] and codes[1].read_bytes() == codes[3]
    assert not list(codes[0].parent.glob(".codes.*"))


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
def test_verification_miss_changes_no_code(tmp_path, codes):
    # a gain too low for the trim's span: code 15 reads 0.74
    with pytest.raises(pt.TrimError, match="mag_gain 0.7"):
        run_trim(tmp_path, codes, {"tt": (1.0, -1.0)}, tt={"g0": 0.6})
    assert codes[0].read_bytes() == codes[2] and codes[1].read_bytes() == codes[3]


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
def test_failed_ngspice_run_names_its_folder(tmp_path):
    with pytest.raises(pt.TrimError, match="02_broken.*exit"):
        tester = pt.Tester(tmp_path, spiceinit=False)
        tester.run("fine", "* fine\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet x = v(a)\n"
                   + pt.measure_lines({"x": "x"}) + ".endc\n.end\n", ["x"])
        tester.run("broken", "* broken\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\nquit 1\n.endc\n.end\n", ["x"])


# MEASUREMENT FILES

@pytest.mark.parametrize("text,words", [
    ("yi0 = 1e-3\n", "truncated, no yq0"),
    ("yi0 = 1e-3\nyq0 = 2e-3", "last line has no end"),
    ("yi0 = 1e-3\nyq0 = nan\n", "garbled"),
    ("yi0 = 1e-3\nyq0 = inf\n", "garbled"),
    ("yi0 = 1e-3\nyq0 = 1e999\n", "not finite"),
    ("yi0 = 1e-3\nyq0 = 2e-3\nyi0 = 1e-3\n", "second time"),
    ("yi0 = 1e-3\nyq0 = \n", "garbled"),
    ("yi0 = 1.2.3\nyq0 = 2e-3\n", "garbled"),
    ("yi0 = 1e-3\nyq0 = 2e-3\nyi1 = 0\n", "not a figure"),
    ("", "truncated"),
])
def test_strict_measurement_file(tmp_path, text, words):
    path = tmp_path / "measure.txt"
    path.write_text(text)
    with pytest.raises(pt.TrimError, match=words) as info:
        pt.read_measurements(path, ["yi0", "yq0"])
    assert str(path) in str(info.value)


def test_missing_measurement_file(tmp_path):
    with pytest.raises(pt.TrimError, match="no measurement file"):
        pt.read_measurements(tmp_path / "measure.txt", ["x"])


def test_good_measurement_file(tmp_path):
    path = tmp_path / "measure.txt"
    path.write_text("yi0 = -1.234567e-03\nyq0 = 4.5e-04\n")
    assert pt.read_measurements(path, ["yi0", "yq0"]) == {"yi0": -1.234567e-3, "yq0": 4.5e-4}


# GAIN SEARCH

@pytest.mark.parametrize("crossing,expected", [(8.52, 9), (8.47, 8), (0.3, 0), (-2.0, 0), (14.8, 15), (20.0, 15)])
def test_gain_search_keeps_the_nearer_neighbour(crossing, expected):
    measured = []

    def gain(code):
        measured.append(code)
        return 1.0 + 0.016 * (code - crossing)

    code, gains = pt.gain_search(gain)
    assert code == expected
    assert len(measured) == len(set(measured)) <= 5
    assert set(gains) == set(measured)


def test_gain_search_at_exactly_one():
    code, _ = pt.gain_search(lambda k: 1.0 + 0.016 * (k - 6))
    assert code == 6


# CHANNEL DECKS

def test_channel_decks_take_the_codes_given(tmp_path, monkeypatch):
    monkeypatch.setattr(pt, "cells_of", lambda view: [ROOT / "cells" / "lockin_ota.spice"])
    bench = pt.ChannelBench("ss", "extracted", tmp_path / "ss")
    decks = {}

    class Capture:
        def run(self, label, deck, names):
            decks[label] = deck
            return {name: 0.5 for name in names}

    bench.tester = Capture()
    bench.gain_code = 6
    bench(17, 12, label="search", ends=(offset_bench.T_SEARCH,))
    bench.gain(9, 17, 12, "gain")
    for label, code in (("search", 6), ("gain", 9)):
        deck = decks[label]
        assert ".include $ROOT/trim/codes.inc" not in deck and ".include $ROOT/benches/include/top.inc" not in deck
        for k in range(4):
            assert f".param gt{k}_v = {{vdd*{(code >> k) & 1}}}" in deck
        assert ".param osi_trim = 17\n.param osq_trim = 12\n" in deck
        assert f".include {tmp_path / 'ss' / 'header.spice'}" in deck
    assert ".param osi_code = 17\n.param osq_code = 12\n" in decks["search"]
    assert "tran 1.5e-10 3e-07 0 1.5e-10" in decks["search"] and "from=2e-07 to=3e-07" in decks["search"]
    assert ".param osi_code = {osi_trim}" in decks["gain"] and ".param ph = 0" in decks["gain"]
    assert 'echo "mag_gain = $&mag" > measure.txt' in decks["gain"]
    assert "mos_ss" in (tmp_path / "ss" / "header.spice").read_text()


def test_extracted_view_needs_the_merged_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(pt, "EXTRACTED_PAIR", tmp_path / "none.spice")
    with pytest.raises(pt.TrimError, match="make extract"):
        pt.cells_of("extracted")


def test_benches_read_the_offset_codes():
    for name in ("channel.sp", "gain_error.sp", "settling.sp", "startup.sp", "noise.sp", "iq_gain.sp",
                 "include/pair.inc"):
        deck = (ROOT / "benches" / name).read_text()
        assert not re.search(r"^\.param os[iq]_code = \d", deck, re.M), name
        assert "os1" not in deck, name
        assert "{osi_trim}" in deck or "osi_trim/" in deck, name


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
@pytest.mark.parametrize("name", ["channel.sp", "startup.sp", "noise.sp", "iq_gain.sp", "include/pair.inc"])
def test_benches_set_the_offset_bits(tmp_path, name):
    # the deck's own bit sources, evaluated by ngspice at codes 22 and 9
    deck = (ROOT / "benches" / name).read_text()
    if ".include $ROOT/benches/include/top.inc" in deck:
        deck += (ROOT / "benches" / "include" / "top.inc").read_text()
    sources = re.findall(r"^[vb]os[iq]\d .*$", deck, re.M)
    assert len(sources) == 10, name
    (tmp_path / "bits.sp").write_text("* offset bits\n.param vdd = 1.2\n.param osi_trim = 22\n.param osq_trim = 9\n"
                                      ".param osi_code = {osi_trim}\n.param osq_code = {osq_trim}\n"
                                      "vsup vdd 0 {vdd}\n" + "\n".join(sources) + "\n.control\nop\nprint all\n.endc\n.end\n")
    res = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(tmp_path)))
    assert res.returncode == 0, res.stdout + res.stderr
    got = {node: float(value) for node, value in re.findall(r"^(os[iq]\d) = ([-+0-9.eE]+)", res.stdout, re.M)}
    for channel, code in (("i", 22), ("q", 9)):
        assert [got[f"os{channel}{k}"] for k in range(5)] == pytest.approx([1.2 * ((code >> k) & 1) for k in range(5)])


def test_process_names_and_ids():
    assert [pt.process_name(p) for p in pt.PROCESSES] == [
        "tt", "ss, res wcs, cap wcs", "ff, res bcs, cap bcs", "ss, res bcs, cap bcs", "ff, res wcs, cap wcs"]
    assert [pt.ngspice.PROCESS[p][3] for p in pt.PROCESSES] == [0, 1, 2, 3, 4]


# CODES.TOML AND CODES.INC

FIVE = [("tt", 9, 14, 17), ("ss, res wcs, cap wcs", 7, 15, 16), ("ff, res bcs, cap bcs", 11, 13, 15),
        ("ss, res bcs, cap bcs", 12, 16, 14), ("ff, res wcs, cap wcs", 6, 15, 15)]


def five_processes():
    out = []
    for k, (process, gain, code_i, code_q) in enumerate(FIVE):
        out.append({"process": process, "process_id": k, "view": "schematic", "gain_code": 4, "run": "r"})
        out.append({"process": process, "process_id": k, "view": "extracted", "gain_code": gain,
                    "offset_code_i": code_i, "offset_code_q": code_q, "mag_gain": 1.0012, "run": "r"})
    return out


def test_include_holds_the_extracted_view():
    inc = trim_codes.render_include(five_processes())
    assert ".param gain_code = {process_id == 1 ? 7 : process_id == 2 ? 11 : process_id == 3 ? 12 : process_id == 4 ? 6 : 9}" in inc
    assert ".param osi_trim = {process_id == 1 ? 15 : process_id == 2 ? 13 : process_id == 3 ? 16 : process_id == 4 ? 15 : 14}" in inc
    assert ".param osq_trim = {process_id == 1 ? 16 : process_id == 2 ? 15 : process_id == 3 ? 14 : process_id == 4 ? 15 : 17}" in inc
    for k, (process, gain, _, _) in enumerate(FIVE):
        assert f"* process_id {k}: {process}, extracted: code {gain} (run: r)" in inc
    assert "schematic" not in inc


def test_entry_without_offset_codes_keeps_zero_code():
    entries = [e for e in five_processes() if e["view"] == "extracted"]
    del entries[3]["offset_code_i"], entries[3]["offset_code_q"]
    inc = trim_codes.render_include(entries)
    assert "* process_id 3 has no offset codes from a run; both stay at 15" in inc
    assert "process_id == 3 ? 15 : process_id == 4" in inc


@pytest.mark.parametrize("drop", [2, 3])
def test_include_needs_the_locked_ids_and_no_gap(drop):
    with pytest.raises(trim_codes.CodesError):
        trim_codes.render_include([e for e in five_processes() if e["process_id"] != drop])


@pytest.mark.parametrize("key,value", [("gain_code", 16), ("offset_code_i", 32), ("offset_code_q", -1)])
def test_code_out_of_range_fails(key, value):
    entries = five_processes()
    entries[1][key] = value
    with pytest.raises(trim_codes.CodesError):
        trim_codes.render_include(entries)


def test_toml_reads_back_and_merges():
    entries = five_processes()
    result = dict(entries[3], gain_code=8, offset_code_i=19, run="new run")
    merged = trim_codes.merged(entries, [result])
    assert merged[3] == result and merged[:3] == entries[:3] and merged[4:] == entries[4:]
    text = trim_codes.render_toml(merged)
    assert trim_codes.tomllib.loads(text)["code"] == merged
    with pytest.raises(trim_codes.CodesError):
        trim_codes.render_toml([dict(entries[0], mag_gain=float("nan"))])


def test_recorded_files_render_as_written():
    entries = trim_codes.load(ROOT / "trim" / "codes.toml")
    assert trim_codes.render_include(entries) == (ROOT / "trim" / "codes.inc").read_text()


@pytest.mark.skipif(not NGSPICE, reason="ngspice is needed")
def test_ngspice_picks_each_process_code(tmp_path):
    (tmp_path / "codes.inc").write_text(trim_codes.render_include(five_processes()))
    for k, (_, gain, code_i, code_q) in enumerate(FIVE):
        (tmp_path / "codes.sp").write_text(f"""* code chains
.param vdd=1
.param process_id={k}
.param osi_code = {{osi_trim}}
.include codes.inc
vc c 0 {{gain_code}}
vi i 0 {{osi_code}}
vq q 0 {{osq_trim}}
vb0 b0 0 {{gt0_v}}
vb1 b1 0 {{gt1_v}}
vb2 b2 0 {{gt2_v}}
vb3 b3 0 {{gt3_v}}
.control
set num_threads=1
op
print v(c) v(i) v(q) v(b0) v(b1) v(b2) v(b3)
.endc
.end
""")
        res = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, HOME=str(tmp_path)))
        assert res.returncode == 0, res.stdout + res.stderr
        got = {name: float(value) for name, value in re.findall(r"^v\((\w+)\) = ([-+0-9.eE]+)", res.stdout, re.M)}
        assert (got["c"], got["i"], got["q"]) == (gain, code_i, code_q)
        assert [got[f"b{bit}"] for bit in range(4)] == [(gain >> bit) & 1 for bit in range(4)]


def test_write_files_renames_only_when_all_are_written(tmp_path):
    good, blocked = tmp_path / "codes.toml", tmp_path / "missing" / "codes.inc"
    good.write_text("old")
    with pytest.raises(OSError):
        trim_codes.write_files({good: "new", blocked: "new"})
    assert good.read_text() == "old" and [p.name for p in tmp_path.iterdir()] == ["codes.toml"]
