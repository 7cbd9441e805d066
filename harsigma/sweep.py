# ----------------------------------------------------------------------------
# sweep.py                     loop model runs, spectrum and sweeps
# ----------------------------------------------------------------------------
"""Runs the Verilated loop model from a parameter file (JSON with the
parameter dict under "parameters").

    python -m harsigma.sweep model data/model/tt.json --corner tt
    python -m harsigma.sweep sweep data/model/tt.json --corner tt
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harsigma import model, spectrum
from harsigma.measure import MeasureError

CYCLES = 2 ** 18
AMPLITUDE = 0.35
AMPLITUDES_DBFS = np.arange(-100.0, 0.1, 5.0)

# c at zero output from 0.998 to 1.0005 brackets the pole acceptance window
# (0.9985 to 1) on both sides and reaches a little past 1, where the
# integrator alone is unstable.
POLES = np.linspace(0.998, 1.0005, 11)

WORKERS = 2


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no parameter dict under 'parameters' ({error})") from None
    return parameters


def measure_run(parameters, folder, amplitude_v=AMPLITUDE, cycles=CYCLES):
    tone = spectrum.coherent_bin(cycles)
    bits = model.run(parameters, folder, cycles, 0.0, amplitude_v, tone)
    result = spectrum.measure(bits, tone)
    result["offset_mv"] = float(bits.mean()) * model.FULL_SCALE * 1e3
    return result


def bare_pole(parameters, stage):
    """c of one integrator at zero output with k = 0."""
    table = np.asarray(parameters[f"gain{stage}"], float)
    gain = float(np.interp(0.0, table[:, 0], table[:, 1]))
    loading = 1.0 + parameters["rs1"] if stage == 1 else 1.0 + parameters["rs2"] + parameters["rd2"]
    return (1.0 + 1.0 / gain) / (1.0 + loading / gain)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.10g}" for value in row) + "\n")


def plot_spectrum(result, path, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    frequency, power = result["frequency_hz"][1:], result["power_dbfs"][1:]
    axes.semilogx(frequency, power, linewidth=0.5)
    axes.axvline(spectrum.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_ylim(-180, 5)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_sweep(x, sndr, xlabel, path, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.5))
    axes.plot(x, sndr, marker="o", markersize=3)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def run_model(parameters, corner, out):
    folder = out / "verilated"
    result = measure_run(parameters, folder)
    for name in ("sndr_db", "thd_dbc", "offset_mv", "signal_dbfs"):
        print(f"{name:<12} {result[name]:10.3f}")

    write_csv(out / f"spectrum_{corner}.csv", ["frequency_hz", "power_dbfs"],
              zip(result["frequency_hz"], result["power_dbfs"]))
    plot_spectrum(result, out / f"spectrum_{corner}.png",
                  f"{corner}, -6 dBFS, {CYCLES} cycles, SNDR {result['sndr_db']:.1f} dB")


def run_sweep(parameters, corner, out):
    folder = out / "verilated"
    model.build(folder)

    # input amplitude
    amplitudes = model.FULL_SCALE * 10.0 ** (AMPLITUDES_DBFS / 20.0)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda amplitude: measure_run(parameters, folder, amplitude), amplitudes))
    rows = [(level, amplitude, result["sndr_db"], result["thd_dbc"], result["signal_dbfs"])
            for level, amplitude, result in zip(AMPLITUDES_DBFS, amplitudes, results)]
    write_csv(out / f"sweep_amplitude_{corner}.csv",
              ["input_dbfs", "amplitude_v", "sndr_db", "thd_dbc", "signal_dbfs"], rows)
    plot_sweep(AMPLITUDES_DBFS, [row[2] for row in rows], "input (dBFS)",
               out / f"sweep_amplitude_{corner}.png", f"SNDR against input, {corner}")
    print(f"peak SNDR {max(row[2] for row in rows):.2f} dB")

    # integrator poles, through k
    for stage in (1, 2):
        bare = bare_pole(parameters, stage)
        cases = [dict(parameters, **{f"k{stage}": float(pole - bare)}) for pole in POLES]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda case: measure_run(case, folder), cases))
        rows = [(pole, pole - bare, result["sndr_db"]) for pole, result in zip(POLES, results)]
        write_csv(out / f"sweep_c{stage}_{corner}.csv", [f"c{stage}", f"k{stage}", "sndr_db"], rows)
        plot_sweep(POLES, [row[2] for row in rows], f"c{stage} at zero output",
                   out / f"sweep_c{stage}_{corner}.png", f"SNDR against c{stage}, {corner}, -6 dBFS")
        print(f"c{stage} sweep  SNDR {min(row[2] for row in rows):.2f} to {max(row[2] for row in rows):.2f} dB")


def collect(source, target, commit):
    """Copies each corner's parameters from the model bench's run folders."""
    target.mkdir(parents=True, exist_ok=True)
    written = 0
    for folder in sorted(Path(source).iterdir()):
        found = folder / "model_parameters.json"
        if not folder.is_dir() or "_sample_" in folder.name:
            continue
        # A corner whose bench failed would leave its older file standing.
        if not found.is_file():
            raise MeasureError(f"{folder} holds no model_parameters.json, so its bench failed")
        record = json.loads(found.read_text())
        record["generator"] = (f"the model bench's block simulations at {folder.name} on {commit}, copied "
                               f"from its run folder by harsigma/sweep.py collect (make model-data); do not edit")
        (target / f"{folder.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        written += 1
    if written == 0:
        raise MeasureError(f"no model_parameters.json under {source}")
    print(f"{written} corners written to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harsigma.sweep")
    parser.add_argument("command", choices=["model", "sweep", "collect"])
    parser.add_argument("parameters", help="JSON file with the model parameters under 'parameters', "
                        "or for collect the model bench's spec folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--commit", default="an unnamed commit")
    args = parser.parse_args(argv)
    if args.command == "collect":
        try:
            collect(Path(args.parameters), Path(args.out), args.commit)
        except (MeasureError, OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        parameters = load(args.parameters)
        if args.command == "model":
            run_model(parameters, args.corner, out)
        else:
            run_sweep(parameters, args.corner, out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
