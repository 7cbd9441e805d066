# ----------------------------------------------------------------------------
# benches.py                   model and modulator command benches
# ----------------------------------------------------------------------------
"""Command benches, run by signoff in the project root with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner set. Each prints
'name = value' lines, or a line starting with 'Error:' and exits 1 when a
simulator stops or a figure cannot be computed."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, post, report, spectrum

ROOT = Path(__file__).resolve().parents[1]
MODULATOR_DECK = ROOT / "benches" / "modulator.sp"
MODULATOR_LIMIT = 3 * 3600   # s

TONE_CYCLES_OF = spectrum.coherent_bin
SPECTRUM_CYCLES = 2 ** 18
AMPLITUDE = 0.35             # V differential, -6 dBFS of 0.70 V
HALF_SCALE_INPUT = 0.35      # V differential, the modulator bench's input
COUNTED = 256


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def model_bench(folder):
    parameters, figures = blocks.parameters(folder / "blocks")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    parameters["mismatch_seed"] = int(seed)
    parameters["noise_seed"] = int(seed)

    tone = TONE_CYCLES_OF(SPECTRUM_CYCLES)
    bits = model.run(parameters, folder / "model", SPECTRUM_CYCLES, 0.0, AMPLITUDE, tone)
    result = spectrum.measure(bits, tone)
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters, "figures": figures,
         "sndr_db": result["sndr_db"], "thd_dbc": result["thd_dbc"]}, indent=1))

    print("* every figure below comes from the model and its block simulations")
    return {
        "sndr_db": result["sndr_db"],
        "thd_dbc": result["thd_dbc"],
        "offset_mv": float(bits.mean()) * (parameters["u1_plus"] - parameters["u1_minus"]) / 2 * 1e3,
        **figures,
    }


# ----------------------------------------------------------------------------
# Modulator bench
# ----------------------------------------------------------------------------

def modulator_bench(folder):
    """The transistor run, and in the unseeded runs the model from the
    transistor states at cycle 32 with the same input and no noise."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    (folder / "run.sp").write_text(blocks.assemble(MODULATOR_DECK, header, netlist))
    with open(folder / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=MODULATOR_LIMIT).returncode
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"the modulator run went past {MODULATOR_LIMIT} s") from None
    if status != 0:
        raise measure.MeasureError(f"ngspice exited with {status} on the modulator deck")
    problem = blocks.log_problem((folder / "run.log").read_text(errors="replace"))
    if problem:
        raise measure.MeasureError(f"modulator deck: {problem}")
    figures, bits, state1, state2 = post.modulator_run(folder)

    if os.environ.get("SIGNOFF_SEED"):
        print("* mean_agreement_pct is not run in a mismatch sample, because the model holds no "
              "transistor mismatch and model_agreement reads the unseeded corners only")
        return figures

    # The transistor figures are printed before the model runs, so that a
    # failed block simulation leaves them standing.
    report.print_figures(figures)
    parameters, _ = blocks.parameters(folder / "blocks")
    for name in ("noise1_rms_v", "noise2_rms_v", "sigma_cs1", "sigma_cf1", "sigma_cs2", "sigma_cd2", "sigma_cf2"):
        parameters[name] = 0.0
    model_bits = model.run(parameters, folder / "model", COUNTED, HALF_SCALE_INPUT, 0.0, 0,
                           v1_0=state1, v2_0=state2)
    print("* mean_agreement_pct compares the model's bitstream mean with the transistors'")
    return {
        "model_bit_mean": float(model_bits.mean()),
        "mean_agreement_pct": abs(float(model_bits.mean()) - float(bits.mean())) * 100.0,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

BENCHES = {"model": model_bench, "modulator": modulator_bench}


def main(argv=None):
    return report.dispatch("benches", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
