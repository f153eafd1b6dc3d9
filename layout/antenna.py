#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
KIT_PYTHON = os.environ.get("KIT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"


class AntennaError(ValueError):
    pass


# DRAWN CELLS
def drawn_cells(root=ROOT):
    """Cell name -> GDS path of every cell that a configuration in signoff/ gives a layout."""
    found = {}
    for config in sorted((Path(root) / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(config.read_text())
        library = data.get("library", {})
        own = {cell["name"]: cell for cell in data.get("cell", [])}
        names = list(library.get("cells", [])) + [name for name in own if name not in library.get("cells", [])]
        for name in names:
            layout = own.get(name, {}).get("layout", library.get("layout", ""))
            if not layout:
                continue
            path = layout.replace("{cell}", name)
            if not path.endswith(".gds"):
                raise AntennaError(f"{config}: {name} is drawn as {path}, and the kit's deck reads GDS")
            if found.setdefault(name, path) != path:
                raise AntennaError(f"{name} has two layouts: {found[name]} and {path}")
    return found


# REPORT
def count(report, cell=None):
    """Errors per rule in a KLayout report database; a report that can't be read raises."""
    path = Path(report)
    if not path.is_file():
        raise AntennaError(f"no report {path}")
    try:
        database = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise AntennaError(f"{path} is not a report database: {err}") from None
    if database.tag != "report-database":
        raise AntennaError(f"{path} is not a report database: its root is <{database.tag}>")
    top = (database.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        raise AntennaError(f"{path} checked cell {top!r}, not {cell!r}")
    items = database.find("items")
    if items is None:
        raise AntennaError(f"{path} has no list of items")
    rules = {}
    for item in items:
        category = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or not category:
            raise AntennaError(f"{path} holds an item without a rule")
        rules[category] = rules.get(category, 0) + 1
    return rules


# KIT DECK
def run_deck(cell, gds, folder):
    """The kit's antenna rules alone, one thread, into a fresh folder; returns the deck's exit code."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [KIT_PYTHON, str(DECK), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}",
               "--mp=1", "--density_thr=1", "--no_density", "--antenna_only"]
    # the deck writes a timestamped log into its working folder, so it runs inside ours
    with open(folder / "deck.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.returncode


def check(cell, gds, folder):
    gds = Path(gds) if Path(gds).is_absolute() else ROOT / gds
    if not gds.is_file():
        raise AntennaError(f"no layout {gds} for {cell} (make layout)")
    code = run_deck(cell, gds, folder)
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck exited {code} and wrote {len(reports)} reports for {cell}"
                           f" (log {folder / 'deck.log'})")
    rules = count(reports[0], cell)
    errors = sum(rules.values())
    # the deck exits 1 on errors; any other code, or 1 with a clean report, is a crash
    if code != (1 if errors else 0):
        raise AntennaError(f"the deck exited {code} with {errors} errors in its report for {cell}"
                           f" (log {folder / 'deck.log'})")
    return rules


def main(argv):
    parser = argparse.ArgumentParser(description="the kit's antenna rules on every drawn cell")
    parser.add_argument("--count", metavar="REPORT", help="print the error count of one report and stop")
    parser.add_argument("--build", default=str(ROOT / "build" / "antenna"), help="run folders, one a cell")
    args = parser.parse_args(argv[1:])

    if args.count:
        try:
            rules = count(args.count)
        except AntennaError as err:
            print(f"antenna: {err}", file=sys.stderr)
            return 1
        print(f"antenna: {sum(rules.values())} errors in {args.count}")
        return 1 if rules else 0

    try:
        cells = drawn_cells()
        if not cells:
            raise AntennaError("no configuration in signoff/ draws a cell")
        failed = 0
        for cell, gds in cells.items():
            rules = check(cell, gds, Path(args.build) / cell)
            detail = ", ".join(f"{rule} {n}" for rule, n in sorted(rules.items()))
            print(f"antenna: {cell}: {sum(rules.values())} errors" + (f" ({detail})" if detail else ""))
            failed += bool(rules)
    except (AntennaError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"antenna: {err}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"antenna: CPU {used.ru_utime + used.ru_stime:.1f} s (user {used.ru_utime:.1f} s,"
              f" system {used.ru_stime:.1f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
