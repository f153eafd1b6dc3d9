import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CHANNEL_DECK = ROOT / "benches" / "channel.sp"

R_SOURCE = 50.0                  # carrier source, ohm per side
VIN = 20e-3                      # carrier of the pair runs and of the channel run, V differential peak
F_CHANNEL = 200e6                # where the model meets the transistors
F_LOW, F_HIGH = 100e6, 1e9       # carriers of the pair runs
SETTLE = 30e-9                   # output pole and input high-pass settled
WINDOW = {F_LOW: 40e-9, F_HIGH: 20e-9}
COUPLING_SPAN = (1e6, 4e9)       # .ac of the pair, 5 points a decade
FIT_SPAN = (1e6, 2e9)            # coupling points the fit uses
DEGENERATION_SPAN = (50e6, 2e9)  # source-node points the corner fit uses
BAND = (50e6, 1e9)
BAND_2G = (50e6, 2e9)
GRID = np.geomspace(50e6, 2e9, 161)
HARMONICS = (1, 2, 3)            # LO harmonics of the output ripple
UNIT_CURRENT = 300e-6            # an RF device's current, through the resistor unit deck
RB_CURRENT = 1e-6

PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")
RECORD_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(RuntimeError):
    pass


class RecordError(ModelError):
    pass


# RECORDS

def parse_record(text, names, source="record"):
    """{name: value} of `name = value` lines; a line of another form, a name
    twice, a value that is not a finite number or a missing name is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = RECORD_LINE.match(line)
        if not match:
            raise RecordError(f"{source}, line {number}: not a 'name = value' line: {line.strip()!r}")
        name, word = match.groups()
        if name in values:
            raise RecordError(f"{source}: {name} given twice")
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{source}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{source}: {name} = {word} is not finite")
        values[name] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise RecordError(f"{source}: no {', '.join(missing)}")
    return values


def read_record(path, names):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    return parse_record(path.read_text(), names, str(path))


def indexed(record, prefix, count):
    """The values prefix_0 .. prefix_{count-1} of a record, as an array."""
    missing = [f"{prefix}_{k}" for k in range(count) if f"{prefix}_{k}" not in record]
    if missing:
        raise RecordError(f"record has no {', '.join(missing[:3])}")
    return np.array([record[f"{prefix}_{k}"] for k in range(count)])


# THE PAIR'S NETLIST

def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ModelError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_instances(text, cell):
    """[(name, nets, model, {param: text})] of the X instances of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            found.append((words[0], plain[:-1], plain[-1], params))
    if not found:
        raise ModelError(f"no instances of {cell} in the netlist")
    return found


def mos_on(instances, gates, channel, count):
    names = [name for name, nets, model, _ in instances
             if model == "sg13_lv_nmos" and len(nets) == 4 and nets[1] in gates and {nets[0], nets[2]} & channel]
    if len(names) != count:
        raise ModelError(f"expected {count} devices with gates on {sorted(gates)} and a channel on "
                         f"{sorted(channel)}, found {names}")
    return sorted(names)


def unit_resistance(edges, a, b):
    """Resistance between nets a and b of a network of equal units, in units."""
    nets = sorted({n for edge in edges for n in edge})
    if a not in nets or b not in nets:
        raise ModelError(f"no resistor unit on {a if a not in nets else b}")
    index = {n: k for k, n in enumerate(nets)}
    laplacian = np.zeros((len(nets), len(nets)))
    for p, q in edges:
        if p == q:
            continue
        i, j = index[p], index[q]
        laplacian[i, i] += 1
        laplacian[j, j] += 1
        laplacian[i, j] -= 1
        laplacian[j, i] -= 1
    e = np.zeros(len(nets))
    e[index[a]], e[index[b]] = 1.0, -1.0
    r = float(e @ np.linalg.pinv(laplacian) @ e)
    if not (r > 0 and math.isfinite(r)) or r > len(edges):
        raise ModelError(f"no path of resistor units between {a} and {b}")
    return r


def pair_netlist(text):
    """Devices and resistor counts of lockin_psd_pair, found by their nets
    (an extraction renumbers devices but keeps the schematic's nets)."""
    instances = subckt_instances(text, "lockin_psd_pair")
    rppd = [(nets, params) for _, nets, model, params in instances if model == "rppd"]
    loads = [params for nets, params in rppd if "iop" in nets[:2]]
    bias = [params for nets, params in rppd if "gp" in nets[:2]]
    if not loads or not bias:
        raise ModelError("no rppd on IOP (R_L) or on the gate gp (R_b) in the pair")
    unit = (loads[0]["w"], loads[0]["l"])
    same = [nets[:2] for nets, params in rppd
            if spice_number(params["w"]) == spice_number(unit[0]) and spice_number(params["l"]) == spice_number(unit[1])]
    return {
        "rf_q": mos_on(instances, {"gp", "gn"}, {"sq1", "sq2"}, 2),
        "switch_i": mos_on(instances, {"loip", "loin"}, {"ai"}, 2),
        "unit": unit,
        "rb": (bias[0]["w"], bias[0]["l"]),
        "n_load_units": unit_resistance(same, "vdd", "iop"),
        "n_degeneration_units": unit_resistance(same, "si1", "si2"),
    }


# EQUATIONS

def coupling(f, p):
    """Gate difference over source difference: the 50 ohm source, C_c, R_b to
    VCMRF and the gate load C_g, whose real loss the fitted divider holds."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y = p["coupling_loss"] + 1j * (w * R_SOURCE * p["cg_pf"] * 1e-12 - 1 / (w * p["cc_pf"] * 1e-12 * p["rb_ohm"]))
    return 1 / np.abs(y)


def detector_gain_dc(x, r_l, r_d):
    """G_det = (4/pi) (R_L/R_D) x/(1+x), x = gm R_D/2."""
    return 4 / np.pi * (r_l / r_d) * x / (1 + x)


def degeneration_boost(f, x, f_deg):
    """The RF pair's current against its low-frequency value when the source
    nodes' capacitance bypasses R_D above f_deg."""
    return np.abs((1 + x) / (1 + x / (1 + 1j * np.asarray(f, dtype=float) / f_deg)))


def commutation(f, t_switch):
    """Fundamental of a square wave whose edges steer the current in t_switch."""
    return np.abs(np.sinc(np.asarray(f, dtype=float) * t_switch))


def rf_pole(f, tau):
    return 1 / np.sqrt(1 + (2 * np.pi * np.asarray(f, dtype=float) * tau) ** 2)


def detector_gain(f, p):
    return (p["g_det0"] * degeneration_boost(f, p["x"], p["f_deg_ghz"] * 1e9)
            * commutation(f, p["t_switch_ps"] * 1e-12) * rf_pole(f, p["tau_rf_ps"] * 1e-12))


def biquad_response(f, gm1, gm2, gm3, gmq, g1, g2, c):
    """C dV1/dt = Gm1 Vin - Gm2 V2 - (GmQ + G1) V1,  C dV2/dt = Gm3 V1 - G2 V2, so
    H(s) = Gm1 Gm3 / (C^2 s^2 + C (GmQ + G1 + G2) s + Gm2 Gm3 + (GmQ + G1) G2)."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    numerator = [gm1 * gm3]
    denominator = [c * c, c * (gmq + g1 + g2), gm2 * gm3 + (gmq + g1) * g2]
    _, h = signal.freqs(numerator, denominator, worN=w)
    return h if np.ndim(f) else h[0]


def biquad_figures(gm1, gm2, gm3, gmq, g1, g2, c):
    """DC gain, f0 and Q of the biquad."""
    w0c = math.sqrt(gm2 * gm3 + (gmq + g1) * g2)
    return {
        "gain": gm1 * gm3 / (gm2 * gm3 + (gmq + g1) * g2),
        "f0": w0c / (2 * math.pi * c),
        "q": w0c / (gmq + g1 + g2),
    }


def biquad_capacitance(gm2, gm3, gmq, g1, g2, f0):
    """The node capacitance that puts the biquad's -90 deg point at f0."""
    return math.sqrt(gm2 * gm3 + (gmq + g1) * g2) / (2 * math.pi * f0)


def magnitude_gain(f, p):
    """Magnitude gain of the channel at carrier f from a parameter set (model.json)."""
    return coupling(f, p) * detector_gain(f, p) * p["bq_gain"]


def read_model(path):
    """The parameter set and gain curve that a model run left in model.json."""
    data = json.loads(Path(path).read_text())
    return data["parameters"], np.array(data["curve"]["f_hz"]), np.array(data["curve"]["mag_gain"])


def flatness_db(f, gain, span):
    inside = (f >= span[0] * (1 - 1e-9)) & (f <= span[1] * (1 + 1e-9))
    return float(20 * np.log10(gain[inside].max() / gain[inside].min()))


def iq_errors(i0, q0, i90, q90):
    """Gains and phases of the two channels from responses at input phase 0
    and 90 deg (offsets removed): I = G_I cos(phi - th_I), Q = -G_Q sin(phi - th_Q)."""
    g_i, th_i = math.hypot(i0, i90), math.atan2(i90, i0)
    g_q, th_q = math.hypot(q0, q90), math.atan2(q0, -q90)
    phase = math.remainder(th_q - th_i, 2 * math.pi)
    return {"g_i": g_i, "g_q": g_q, "gain_err": g_q / g_i - 1, "phase_err_deg": math.degrees(phase),
            "th_i": th_i, "th_q": th_q}


def phase_variation_pct(g_i, th_i, g_q, th_q):
    """+-% of sqrt(I^2+Q^2) over input phase: M^2 = A +- R over phi."""
    a = (g_i ** 2 + g_q ** 2) / 2
    r = abs(g_i ** 2 * np.exp(-2j * th_i) - g_q ** 2 * np.exp(-2j * th_q)) / 2
    hi, lo = math.sqrt(a + r), math.sqrt(max(a - r, 0.0))
    return 100 * (hi - lo) / (hi + lo)


def phasor(c, s):
    """Amplitude and phase of v = A sin(wt + phi) from the means of v cos(wt) and v sin(wt)."""
    return 2 * math.hypot(c, s), math.atan2(c, s)


# PARAMETER EXTRACTION

def fit_coupling(f, h, r_b):
    """C_c, C_g and the in-band loss from the .ac of the pair: 1/h = a + j(w R_S C_g - 1/(w C_c R_b)),
    fitted with weights |h|^2 so that the error is one of h."""
    f, h = np.asarray(f), np.asarray(h)
    use = (f >= FIT_SPAN[0]) & (f <= FIT_SPAN[1])
    f, h = f[use], h[use]
    y, w, weight = 1 / h, 2 * np.pi * f, np.abs(h) ** 2
    zeros = np.zeros_like(w)
    rows = np.vstack([np.column_stack([weight, zeros, zeros]),
                      np.column_stack([zeros, weight * w, -weight / w])])
    rhs = np.concatenate([weight * y.real, weight * y.imag])
    scale = np.linalg.norm(rows, axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, rhs, rcond=None)
    a, b, c = solution / scale
    if a <= 0 or b <= 0 or c <= 0:
        raise ModelError(f"input coupling fit gave a = {a:.4g}, b = {b:.4g}, c = {c:.4g}")
    p = {"coupling_loss": a, "cg_pf": 1e12 * b / R_SOURCE, "cc_pf": 1e12 / (c * r_b), "rb_ohm": r_b}
    misfit = np.max(np.abs(coupling(f, p) / np.abs(h) - 1))
    return p, float(misfit)


def fit_degeneration(f, t, x0):
    """Corner of Z_D = R_D/(1 + j f/f_deg) from the sources' share T = x_f/(1 + x_f)
    of the gate difference: x0/x_f - 1 = j f/f_deg."""
    f, t = np.asarray(f), np.asarray(t)
    use = (f >= DEGENERATION_SPAN[0]) & (f <= DEGENERATION_SPAN[1])
    u = x0 / (t[use] / (1 - t[use])) - 1
    slope = float(np.sum(f[use] * u.imag) / np.sum(f[use] ** 2))
    if slope <= 0:
        raise ModelError("the RF sources' share of the gate difference shows no bypass of R_D")
    return 1 / slope


def fit_rf_pole(ratio, f1, f2, other):
    """Time constant of the RF pole that, with the other factors (a function of f),
    gives the measured G(f2)/G(f1); 0 when the other factors already droop as much."""
    q2 = (ratio / (other(f2) / other(f1))) ** 2
    u = (1 - q2) / (q2 * f2 ** 2 - f1 ** 2)
    return math.sqrt(u) / (2 * math.pi) if u > 0 else 0.0


def pair_response(rec, zero):
    """Gate amplitude, the detector outputs less the zero-input run's, and their gain."""
    amplitude, _ = phasor(rec["gate_c_v"], rec["gate_s_v"])
    i, q = rec["out_i_v"] - zero["out_i_v"], rec["out_q_v"] - zero["out_q_v"]
    return {"gate": amplitude, "i": i, "q": q, "gain": math.hypot(i, q) / amplitude}


def parameters(net, rec):
    """Every parameter of the model from the block records (rec: name -> record)."""
    pair, bq, dac, bias = rec["pair_ac"], rec["biquad"], rec["dac"], rec["bias"]
    p = {}

    # DETECTOR AT LOW FREQUENCY
    p["gm_rf_ms"] = pair["gm_rf_ms"]
    p["id_rf_ua"] = pair["id_rf_ua"]
    p["r_unit_ohm"] = pair["r_unit_ohm"]
    p["n_load_units"] = net["n_load_units"]
    p["n_degeneration_units"] = net["n_degeneration_units"]
    r_l, r_d = p["n_load_units"] * p["r_unit_ohm"], p["n_degeneration_units"] * p["r_unit_ohm"]
    p["r_l_ohm"], p["r_d_ohm"] = r_l, r_d
    p["x"] = 1e-3 * p["gm_rf_ms"] * r_d / 2
    p["g_det0"] = float(detector_gain_dc(p["x"], r_l, r_d))

    # INPUT COUPLING
    count = int(pair["coupling_points"])
    f = indexed(pair, "coupling_f", count)
    h = indexed(pair, "coupling_re", count) + 1j * indexed(pair, "coupling_im", count)
    fitted, misfit = fit_coupling(f, h, pair["rb_ohm"])
    p.update(fitted)
    p["coupling_misfit_pct"] = 100 * misfit
    p["f_hp_mhz"] = 1e-6 / (2 * math.pi * p["coupling_loss"] * p["cc_pf"] * 1e-12 * p["rb_ohm"])

    # RF PATH AND COMMUTATION
    t = indexed(pair, "source_re", count) + 1j * indexed(pair, "source_im", count)
    x_ac = (t[0] / (1 - t[0])).real
    p["f_deg_ghz"] = 1e-9 * fit_degeneration(f, t, x_ac)
    p["gm_sw_ms"] = pair["gm_sw_ms"]
    p["v_steer_mv"] = 1e3 * steering_voltage(pair)
    p["t_switch_ps"] = rec["pair_1g_0"]["t_switch_ps"]
    low = pair_response(rec["pair_100m_0"], rec["pair_100m_zero"])
    high = pair_response(rec["pair_1g_0"], rec["pair_1g_zero"])
    p["g_det_100m_sim"], p["g_det_1g_sim"] = low["gain"], high["gain"]

    def other(freq):
        return degeneration_boost(freq, p["x"], p["f_deg_ghz"] * 1e9) * commutation(freq, p["t_switch_ps"] * 1e-12)

    p["tau_rf_ps"] = 1e12 * fit_rf_pole(high["gain"] / low["gain"], F_LOW, F_HIGH, other)

    # I/Q AT 1 GHZ
    quad = pair_response(rec["pair_1g_90"], rec["pair_1g_zero"])
    iq = iq_errors(high["i"], high["q"], quad["i"], quad["q"])
    p["iq_gain_err_pct"] = 100 * iq["gain_err"]
    p["iq_phase_err_deg"] = iq["phase_err_deg"]
    p["phase_var_model_pct"] = phase_variation_pct(iq["g_i"], iq["th_i"], iq["g_q"], iq["th_q"])

    # BIQUAD
    gm = {k: 1e-6 * bq[f"{k}_us"] for k in ("gm1", "gm2", "gm3", "gmq", "g1", "g2")}
    for k, v in gm.items():
        p[f"{k}_us"] = 1e6 * v
    c = biquad_capacitance(gm["gm2"], gm["gm3"], gm["gmq"], gm["g1"], gm["g2"], bq["f90_hz"])
    p["c_int_pf"] = 1e12 * c
    figures = biquad_figures(gm["gm1"], gm["gm2"], gm["gm3"], gm["gmq"], gm["g1"], gm["g2"], c)
    p["bq_gain"], p["bq_f0_mhz"], p["bq_q"] = figures["gain"], 1e-6 * figures["f0"], figures["q"]
    p["bq_gain_sim"] = bq["gain_ac"]

    # OFFSET AND FEEDTHROUGH
    front = float(coupling(F_CHANNEL, p) * detector_gain(F_CHANNEL, p))
    p["dac_step_ua"] = dac["dac_diff_16_ua"] - dac["dac_diff_15_ua"]
    p["dac_step_mv"] = 1e3 * abs(p["dac_step_ua"]) * 1e-6 * r_l / front
    p["offset_residual_mv"] = p["dac_step_mv"] / 2
    zero = rec["pair_100m_zero"]
    front_low = float(coupling(F_LOW, p) * detector_gain(F_LOW, p))
    p["offset_pre_i_mv"] = 1e3 * zero["out_i_v"] / front_low
    p["offset_pre_q_mv"] = 1e3 * zero["out_q_v"] / front_low
    ripple = 0.0
    for k in HARMONICS:
        amplitude, _ = phasor(zero[f"ripple_{k}c_v"], zero[f"ripple_{k}s_v"])
        ripple += amplitude * abs(biquad_response(k * F_LOW, *gm.values(), c))
    p["lo_feedthrough_uv"] = 1e6 * ripple

    # NOISE
    # The pair's .noise is referred to vrfp, half the differential input; the
    # square-wave LO folds it by pi/2 (the noise row's referral).
    p["noise_pair_nv"] = 2 * pair["noise_pair_nv"] * math.pi / 2
    p["noise_biquad_nv"] = bq["noise_biquad_nv"]
    p["noise_model_nv"] = math.hypot(p["noise_pair_nv"], p["noise_biquad_nv"] / front)

    # BIAS
    for k in ("ibpsd_ua", "ibu_ua", "ibf_ua", "ibg_ua", "vcmref_drop_v"):
        p[k] = bias[k]
    return p


def steering_voltage(pair):
    """Half-width of the switch pair's linear steering: the whole current over the
    slope at balance, 2 I_D/gm of one switch there."""
    return 2 * 1e-6 * pair["id_sw_ua"] / (1e-3 * pair["gm_sw_ms"])


# SIMULATIONS

PAIR_AC = ["gm_rf_ms", "id_rf_ua", "gm_sw_ms", "id_sw_ua", "r_unit_ohm", "rb_ohm", "out_cm_v",
           "gate_cm_v", "coupling_points", "noise_pair_nv"]
PAIR_TRAN = ["out_i_v", "out_q_v", "gate_c_v", "gate_s_v", "t_switch_ps"] + \
    [f"ripple_{k}{part}_v" for k in HARMONICS for part in "cs"]
BIQUAD = ["gm1_us", "gmq_us", "gm2_us", "gm3_us", "g1_us", "g2_us", "idd_biquad_ua", "gain_ac",
          "f90_hz", "noise_biquad_nv"]
DAC = ["dac_diff_15_ua", "dac_cm_ua", "dac_diff_16_ua"]
BIAS = ["ibpsd_ua", "ibu_ua", "ibf_ua", "ibg_ua", "ibg_q_ua", "vcmref_drop_v", "idd_bias_ua"]
CHANNEL = ["mag_gain", "idd_ma"]


def fill(template, fields):
    text = PLACEHOLDER.sub(lambda m: str(fields[m.group(1)]) if m.group(1) in fields else m.group(0), template)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise ModelError(f"deck fields not filled: {', '.join(left)}")
    return text


class Simulator:
    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        self.init = init if init.is_file() else None
        self.cpu = {}

    def run(self, name, deck):
        """Run one deck in its own folder; returns (folder, stdout)."""
        run_dir = self.folder / name
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "record.txt").unlink(missing_ok=True)
        (run_dir / "run.sp").write_text(deck)
        if self.init:
            shutil.copy(self.init, run_dir / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
        before = os.times()
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env, capture_output=True, text=True)
        after = os.times()
        self.cpu[name] = round(after.children_user + after.children_system
                               - before.children_user - before.children_system, 2)
        (run_dir / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ModelError(f"{name}: ngspice failed (exit {done.returncode}); see {run_dir / 'run.log'}")
        return run_dir, done.stdout

    def block(self, name, template, names, **fields):
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist)
        run_dir, _ = self.run(name, fill((DECKS / template).read_text(), fields))
        return read_record(run_dir / "record.txt", names)

    def channel(self):
        """The channel on transistors at 200 MHz, 20 mV, input phase 0 (benches/channel.sp)."""
        lines = CHANNEL_DECK.read_text().replace("{phase}", "0").splitlines()
        deck = "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"] + lines[1:]) + "\n"
        run_dir, out = self.run("channel", deck)
        printed = "\n".join(line for line in out.splitlines() if re.match(r"^\s*(mag_gain|idd_ma)\s*=", line))
        return parse_record(printed, CHANNEL, f"{run_dir / 'run.log'}")


def transient_fields(f, vin, phase, v_steer):
    period = 1 / f
    t0 = math.ceil(SETTLE * f) * period + period / 4
    t1 = t0 + round(WINDOW[f] * f) * period
    tmax = min(25e-12, period / 40)
    return {"F": f"{f:.6g}", "VIN": f"{vin:.6g}", "PHASE": f"{phase:g}", "T0": f"{t0:.6g}", "T1": f"{t1:.6g}",
            "TSTOP": f"{t1:.6g}", "TMAX": f"{tmax:.4g}", "TSTEP": f"{tmax:.4g}", "VSTEER": f"{v_steer:.5g}"}


def simulate(sim, net):
    rec = {}
    rec["bias"] = sim.block("bias", "bias.sp", BIAS)
    rec["pair_ac"] = sim.block(
        "pair_ac", "pair_ac.sp", PAIR_AC, RF_Q1=net["rf_q"][0], RF_Q2=net["rf_q"][1],
        SW_I1=net["switch_i"][0], SW_I2=net["switch_i"][1], UNIT_W=net["unit"][0], UNIT_L=net["unit"][1],
        RB_W=net["rb"][0], RB_L=net["rb"][1], UNIT_CURRENT=f"{UNIT_CURRENT:g}", RB_CURRENT=f"{RB_CURRENT:g}",
        F_START=f"{COUPLING_SPAN[0]:g}", F_STOP=f"{COUPLING_SPAN[1]:g}")
    pair = rec["pair_ac"]
    r_l = net["n_load_units"] * pair["r_unit_ohm"]
    rec["dac"] = sim.block("dac", "dac.sp", DAC, VOUT=f"{pair['out_cm_v']:.5g}")
    rec["biquad"] = sim.block("biquad", "biquad.sp", BIQUAD, VCM=f"{pair['out_cm_v']:.5g}", RL=f"{r_l:.5g}")
    v_steer = steering_voltage(pair)
    for label, f, vin, phase in (("pair_100m_zero", F_LOW, 0.0, 0), ("pair_100m_0", F_LOW, VIN, 0),
                                 ("pair_1g_zero", F_HIGH, 0.0, 0), ("pair_1g_0", F_HIGH, VIN, 0),
                                 ("pair_1g_90", F_HIGH, VIN, 90)):
        rec[label] = sim.block(label, "pair_tran.sp", PAIR_TRAN, **transient_fields(f, vin, phase, v_steer))
    return rec


def figures(p, mag_transistors):
    gain = magnitude_gain(GRID, p)
    out = {
        "model_err_pct": 100 * abs(p["mag_model"] - mag_transistors) / mag_transistors,
        "flatness_db": flatness_db(GRID, gain, BAND),
        "flatness_2g_db": flatness_db(GRID, gain, BAND_2G),
    }
    return out, gain


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"model: {exc.args[0]} is not set; run it as the sign-off's command bench", file=sys.stderr)
        return 2
    try:
        net = pair_netlist(Path(netlist).read_text())
        sim = Simulator(header, netlist, folder)
        rec = simulate(sim, net)
        p = parameters(net, rec)
        p["mag_model"] = float(magnitude_gain(F_CHANNEL, p))
        channel = sim.channel()
    except ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    result, gain = figures(p, channel["mag_gain"])
    result["mag_model"] = p["mag_model"]
    result["mag_transistors"] = channel["mag_gain"]
    result["idd_ma"] = channel["idd_ma"]
    corner = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("corner", "process", "vdd", "temp", "process_id")}
    Path(folder, "model.json").write_text(json.dumps({
        "corner": corner,
        "figures": result,
        "parameters": p,
        "cpu_s": sim.cpu,
        "curve": {"f_hz": GRID.tolist(), "mag_gain": gain.tolist()},
    }, indent=1) + "\n")
    for name, value in list(result.items()) + [(k, v) for k, v in p.items() if k not in result]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
