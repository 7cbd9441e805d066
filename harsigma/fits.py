# ----------------------------------------------------------------------------
# fits.py                      integrator fits and path ratios per corner
# ----------------------------------------------------------------------------
"""Runs the pole bench at every corner and at the highest-gain condition,
then repeats each run in its own folder with the local paths idle and with
halved tolerances, so that the fits with and without the paths share one
stimulus. Adds the path bench's ratios and writes the file that the solver
reads."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import post, solver

CONFIG = "signoff/harsigma.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLD_HIGH = {"temp": "-40", "vdd": "1.32"}
OUT = Path("build/signoff/fits")
LPCAPS = "spice/lpcaps.spice"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
AGREEMENT = 2e-6             # largest move of c when the tolerances are halved

# ----------------------------------------------------------------------------
# Deck variants
# ----------------------------------------------------------------------------

BASE_OPTIONS = "option reltol=5e-4 abstol=5e-12 vntol=5e-7 chgtol=5e-16"
FINE_OPTIONS = "option reltol=2.5e-4 abstol=2.5e-12 vntol=2.5e-7 chgtol=2.5e-16"
BASE_TRAN = "tran 0.2n 15.2u 0 1n uic"
RELAXED_TRAN = "tran 0.2n 15.2u 0 2n uic"

VARIANTS = {
    "bare":      {"paths": False, "options": BASE_OPTIONS, "tran": BASE_TRAN},
    "fine":      {"paths": True,  "options": FINE_OPTIONS, "tran": BASE_TRAN},
    "bare_fine": {"paths": False, "options": FINE_OPTIONS, "tran": BASE_TRAN},
    "relaxed":   {"paths": True,  "options": BASE_OPTIONS, "tran": RELAXED_TRAN},
}


def variant_deck(deck, name):
    """The signoff deck of one run with the paths idle, other tolerances or
    another step limit. Each edit must find its line exactly once, so a
    changed bench fails here rather than running the wrong deck."""
    settings = VARIANTS[name]
    edits = [(BASE_OPTIONS, settings["options"]), (BASE_TRAN, settings["tran"]),
             ("wrdata pole.txt", f"wrdata pole_{name}.txt")]
    if not settings["paths"]:
        edits.append((".param paths  = 1", ".param paths  = 0"))
    for old, new in edits:
        if deck.count(old) != 1:
            raise RuntimeError(f"pole deck: '{old}' found {deck.count(old)} times, once expected")
        deck = deck.replace(old, new)
    return deck


def run_variant(folder, name):
    (folder / f"{name}.sp").write_text(variant_deck((folder / "run.sp").read_text(), name))
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0 or not (folder / f"pole_{name}.txt").exists():
        raise RuntimeError(f"{folder}/{name}.log: ngspice failed")
    return name, post.pole_figures(folder, f"pole_{name}.txt")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def figures_of(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def signoff_sim(bench, corner, folder, extra=(), jobs=1):
    """signoff sim exits non-zero when a row is missed, which a pole above 1
    may be, so only the post logs decide."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--out", str(folder), *extra]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted((folder / "spec" / bench).glob("*/post.log"))
    if not logs:
        sys.stdout.write(done.stdout + done.stderr)
        raise RuntimeError(f"{bench} bench at {corner} left no post log")
    return logs


def path_ratios(corner):
    """Ratios at the corner itself and at the highest-gain condition."""
    ratios = {}
    conditions = {"plain": [], "cold_high": [f"--at={key}={value}" for key, value in COLD_HIGH.items()]}
    for condition, extra in conditions.items():
        log = signoff_sim("path", corner, OUT / f"path_{corner}_{condition}", extra)[0]
        found = figures_of(log)
        ratios[condition] = {stage: found.get(f"path{stage}_ratio") for stage in (1, 2)}
    return ratios


def accepted(base, fine, stage):
    moved = abs(base[f"c{stage}"] - fine[f"c{stage}"])
    return moved < AGREEMENT, moved


def row_of(folder, figures, ratios, units, jobs):
    """Bare and compensated fits of one run folder. A stage whose fit moves
    by AGREEMENT or more under halved tolerances is left as None."""
    names = ["bare", "fine", "bare_fine"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fits = dict(pool.map(lambda name: run_variant(folder, name), names))
    compensated = post.pole_figures(folder)
    row = {"corner": folder.name}
    for stage in (1, 2):
        bare_ok, bare_moved = accepted(fits["bare"], fits["bare_fine"], stage)
        compensated_ok, compensated_moved = accepted(compensated, fits["fine"], stage)
        row[f"b{stage}"] = fits["bare"][f"b{stage}"] if bare_ok else None
        row[f"c{stage}"] = fits["bare"][f"c{stage}"] if bare_ok else None
        row[f"c{stage}_compensated"] = compensated[f"c{stage}"] if compensated_ok else None
        row[f"c{stage}_bare_moved"] = bare_moved
        row[f"c{stage}_compensated_moved"] = compensated_moved
        row[f"c{stage}_printed"] = figures.get(f"c{stage}")
    for stage in (1, 2):
        row[f"path{stage}_ratio"] = ratios["cold_high" if "_temp_" in folder.name else "plain"][stage]
        row[f"shunt_units{stage}"] = units[stage]
    return row


def step_check(folder):
    """The tt run once more with the step limit doubled, printed at the
    digits of the bench."""
    _, relaxed = run_variant(folder, "relaxed")
    base = post.pole_figures(folder)
    digits = post.POLE_DIGITS
    return {key: {"limit_1n": f"{base[key]:.{digits}g}", "limit_2n": f"{relaxed[key]:.{digits}g}"}
            for key in base}


def main(argv=None):
    parser = argparse.ArgumentParser(description="collect integrator fits and path ratios")
    parser.add_argument("--out", default="data/integrator_fits.json")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    units = solver.present_units(LPCAPS)
    rows = []
    for corner in args.corners.split(","):
        ratios = path_ratios(corner)
        logs = signoff_sim("pole", corner, OUT / f"pole_{corner}", jobs=args.jobs)
        for log in logs:
            row = row_of(log.parent, figures_of(log), ratios, units, args.jobs)
            rows.append(row)
            print(json.dumps(row), flush=True)
        if corner == "tt":
            check = step_check(logs[0].parent)
            (OUT / "step_check.json").write_text(json.dumps(check, indent=1) + "\n")
            print(json.dumps({"step_check": check}), flush=True)
    Path(args.out).write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
