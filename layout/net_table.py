#!/usr/bin/env python3
"""Corresponding nets of the I and Q cells in the merged extraction of the
detector pair: the total wiring capacitance of each net and its coupling to
the switching nets, with the Q side's LO nets mapped back onto the I side's.

  python3 layout/net_table.py build/merged/lockin_psd_pair.spice

A pair misses when either figure differs by more than 2 %; a miss is printed,
and only a netlist that can't be read, or lacks a net of the table, fails.
The gates gp and gn, shared by both cells, are no pair; their totals follow
the table on a line of their own.
"""
import re
import sys
from pathlib import Path

PAIRS = [("LOIP", "LOQP"), ("LOIN", "LOQN"), ("IOP", "QOP"), ("ION", "QON"),
         ("ai", "aq"), ("bi", "bq"), ("si1", "sq1"), ("si2", "sq2")]
SWITCHING = ["LOIP", "LOIN", "LOQP", "LOQN", "gp", "gn", "RFP", "RFN"]
GATES = ["gp", "gn"]
SWAP = {"loip": "loqp", "loqp": "loip", "loin": "loqn", "loqn": "loin"}
LIMIT_PCT = 2.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class TableError(ValueError):
    pass


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise TableError(f"not a capacitance: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def capacitors(text):
    """Every two-terminal capacitor of the one subcircuit, nets in lower case
    (SPICE names are not case sensitive, and Magic writes some in lower case)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise TableError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    opened = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise TableError("expected exactly one .subckt ... .ends")

    found = []
    for line in lines[opened[0] + 1:closed[0]]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise TableError(f"capacitor line is not NAME N1 N2 VALUE: {line!r}")
        value = number(words[3])
        if value < 0:
            raise TableError(f"negative capacitor: {line!r}")
        found.append((words[1].lower(), words[2].lower(), value))
    if not found:
        raise TableError("no capacitor in the netlist")
    return found


def couplings(caps):
    table = {}
    for a, b, value in caps:
        if a == b:
            continue
        table.setdefault(a, {})
        table.setdefault(b, {})
        table[a][b] = table[a].get(b, 0.0) + value
        table[b][a] = table[b].get(a, 0.0) + value
    return table


def difference_pct(a, b):
    mean = (a + b) / 2
    return 0.0 if mean == 0 else 100.0 * (a - b) / mean


def rows(caps):
    table = couplings(caps)
    switching = [s.lower() for s in SWITCHING]
    out = []
    for net_i, net_q in PAIRS:
        i, q = net_i.lower(), net_q.lower()
        for net in (i, q):
            if net not in table:
                raise TableError(f"net {net} has no capacitor in the netlist")
        total_i, total_q = sum(table[i].values()), sum(table[q].values())

        # each switching net of I against its image on the Q side
        spread, sw_i, sw_q = 0.0, 0.0, 0.0
        for s in switching:
            if s == i:
                continue
            c_i = table[i].get(s, 0.0)
            c_q = table[q].get(SWAP.get(s, s), 0.0)
            sw_i += c_i
            sw_q += c_q
            spread += abs(c_i - c_q)
        mean_sw = (sw_i + sw_q) / 2
        coupling_pct = 0.0 if mean_sw == 0 else 100.0 * spread / mean_sw
        total_pct = difference_pct(total_i, total_q)
        met = abs(total_pct) <= LIMIT_PCT and coupling_pct <= LIMIT_PCT
        out.append({"pair": f"{net_i}/{net_q}", "total": (total_i, total_q), "total_pct": total_pct,
                    "switching": (sw_i, sw_q), "coupling_pct": coupling_pct, "met": met})
    return out


def gate_totals(caps):
    table = couplings(caps)
    totals = {}
    for gate in GATES:
        net = gate.lower()
        if net not in table:
            raise TableError(f"net {net} has no capacitor in the netlist")
        totals[gate] = sum(table[net].values())
    return totals


def render_gates(totals):
    return "gates of both cells: " + ", ".join("%s %.2f fF" % (gate, value * 1e15) for gate, value in totals.items())


def render(found):
    lines = ["| pair | C total I, fF | C total Q, fF | diff % | to switching I, fF | to switching Q, fF "
             "| mapped diff % | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in found:
        lines.append("| %s | %.2f | %.2f | %+.2f | %.3f | %.3f | %.2f | %s |" % (
            row["pair"], row["total"][0] * 1e15, row["total"][1] * 1e15, row["total_pct"],
            row["switching"][0] * 1e15, row["switching"][1] * 1e15, row["coupling_pct"],
            "met" if row["met"] else "MISS (2 %)"))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: net_table.py MERGED_NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        caps = capacitors(path.read_text())
        found, gates = rows(caps), gate_totals(caps)
    except (OSError, UnicodeDecodeError, TableError) as err:
        print(f"net_table: {path}: {err}", file=sys.stderr)
        return 1
    print(f"corresponding nets of {path} (mapped diff: sum of |C(I,s) - C(Q,s')| over switching nets s,"
          f" LO nets mapped I<->Q, over the mean of the two sums)")
    print(render(found))
    print(render_gates(gates))
    misses = sum(not row["met"] for row in found)
    print("net_table: %d of %d pairs within %.0f %%" % (len(found) - misses, len(found), LIMIT_PCT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
