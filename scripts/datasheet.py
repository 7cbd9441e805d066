# ----------------------------------------------------------------------------
# datasheet.py                 typical-curve plots of the datasheet
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harsigma import fits, measure, model, post, spectrum, sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PLOTS = ("spectrum.png", "sndr_amplitude.png", "poles.png", "settle.png")
SIZE = (5.0, 3.0)
DPI = 90


def figure():
    return plt.subplots(figsize=SIZE)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------

def corner_records(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise measure.MeasureError(f"no model parameters {path}; run make model-data")
        records[corner] = json.loads(path.read_text())
    return records


def spectrum_plot(records, work, out):
    worst = min(records, key=lambda corner: records[corner]["sndr_db"])
    result = sweep.measure_run(records[worst]["parameters"], work)
    fig, axes = figure()
    axes.semilogx(result["frequency_hz"][1:], result["power_dbfs"][1:], linewidth=0.4)
    axes.axvline(spectrum.BAND, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlim(10, 2.56e6)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model, {worst}, -6 dBFS, SNDR {result['sndr_db']:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(fig, out / "spectrum.png")
    return worst, result


def amplitude_plot(records, corner, work, out):
    levels = np.arange(-100.0, 0.1, 5.0)
    amplitudes = model.FULL_SCALE * 10.0 ** (levels / 20.0)
    sndr = [sweep.measure_run(records[corner]["parameters"], work, amplitude)["sndr_db"]
            for amplitude in amplitudes]
    fig, axes = figure()
    axes.plot(levels, sndr, marker="o", markersize=3)
    axes.axhline(80, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"model, {corner}, 1 kHz tone, 20 kHz band", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(fig, out / "sndr_amplitude.png")
    return list(zip(levels.tolist(), sndr))


# ----------------------------------------------------------------------------
# Transistor curves
# ----------------------------------------------------------------------------

def pole_plot(records, spec, out):
    fig, axes = figure()
    places = np.arange(len(CORNERS))
    for stage, marker in ((1, "o"), (2, "s")):
        fitted = []
        for corner in CORNERS:
            found = fits.figures_of(Path(spec) / "pole" / corner / "post.log")
            if f"c{stage}" not in found:
                raise measure.MeasureError(f"no c{stage} in the pole bench's log at {corner}")
            fitted.append(found[f"c{stage}"])
        modelled = [records[corner]["figures"][f"c{stage}"] for corner in CORNERS]
        axes.plot(places, fitted, marker=marker, linestyle="-",
                  label=f"c{stage}, pole bench (extracted integ1)")
        axes.plot(places, modelled, marker=marker, linestyle=":", fillstyle="none",
                  label=f"c{stage}, model (OTA gain and path k)")
    axes.axhline(1.0, color="k", linewidth=0.6, linestyle="--")
    axes.set_ylim(0.99975, 1.00005)
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("pole c with the local path")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=6)
    axes.grid(True, linewidth=0.3)
    save(fig, out / "poles.png")


def settle_plot(spec, corner, out):
    data = measure.read_wrdata(Path(spec) / "settle" / corner / "settle.txt", ["ph2", "v1p", "v1n"])
    time, phase = data["time"], data["ph2"]
    vdd = float(phase.max())
    starts = measure.crossings(time, phase, vdd / 2, True)
    starts = starts[starts > post.SETTLE_FIRST - 5e-9]
    begin = starts[post.SETTLE_STEPS[0]]
    end = measure.first_after(measure.crossings(time, phase, vdd / 2, False), begin)
    window = (time >= begin - 5e-9) & (time <= end)
    differential = data["v1p"][window] - data["v1n"][window]
    final = float(np.interp(end - 0.5e-9, time, data["v1p"] - data["v1n"]))
    fig, axes = figure()
    axes.plot((time[window] - begin) * 1e9, differential, linewidth=0.8)
    for bound in (final * 1.001, final * 0.999):
        axes.axhline(bound, color="k", linewidth=0.4, linestyle="--")
    axes.axvline(90, color="r", linewidth=0.6)
    axes.set_xlabel("time from PH2 (ns)")
    axes.set_ylabel("v1 differential (V)")
    axes.set_title(f"int1 full-scale step, extracted integ1, {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(fig, out / "settle.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/datasheet.py")
    parser.add_argument("spec", help="spec folder of a signoff run of harsigma.toml")
    parser.add_argument("--model", default="data/model")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--work", default="build/datasheet")
    args = parser.parse_args(argv)
    out, work = Path(args.out), Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    # A failed step must not leave an older plot standing.
    for name in PLOTS:
        (out / name).unlink(missing_ok=True)
    try:
        records = corner_records(args.model)
        worst, result = spectrum_plot(records, work, out)
        curve = amplitude_plot(records, worst, work, out)
        pole_plot(records, args.spec, out)
        settle_plot(args.spec, "ss_cold", out)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (work / "curves.json").write_text(json.dumps({"worst": worst, "sndr_db": result["sndr_db"],
                                                  "amplitude": curve}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
