"""Plots of the datasheet, from the folders that the benches leave.

    build/venv-plots/bin/python scripts/datasheet_plots.py --model build/records/tt/spec/model/tt ... \
        --offset build/signoff/eggdoc/spec/offset --out doc
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
import wakeup_error  # noqa: E402
from model import BenchError  # noqa: E402

CODES = ("0 dB", "6 dB", "12 dB", "18 dB")
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 90, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


def parameters(folder):
    text = Path(folder, "model_parameters.sv").read_text()
    found = dict(re.findall(r"stage\.(\w+) = ([-+0-9.eE]+);", text))
    if not found:
        raise BenchError(f"{folder}: no model parameters")
    return {name: float(value) for name, value in found.items()}


def model_level_db(freq, gain, natural_hz, quality, loop_hz, inner_hz):
    high_pass = model.loop_level_db(freq, loop_hz, inner_hz)
    return 20 * math.log10(gain) + model.pair_level_db(freq, natural_hz, quality) + high_pass


def gain_plot(folder, out):
    values = parameters(folder)
    figure, axes = plt.subplots()
    for code, label in enumerate(CODES):
        freqs, magnitudes = model.read_columns(Path(folder, f"model_ac_code{code}.txt"), 2)
        line, = axes.semilogx(freqs, magnitudes, label=f"{label}, extracted")
        levels = [model_level_db(f, values[f"GAIN_{code}"], values[f"POLE_{code}_HZ"], values[f"Q_{code}"],
                                 values["LOOP_SLOW_HZ"], values["INNER_SLOW_HZ"]) for f in freqs]
        axes.semilogx(freqs, levels, "--", color=line.get_color(), linewidth=0.8)
    axes.set_xlim(100, 1e9)
    axes.set_ylim(-20, 25)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain at each code, canceller slow, tt (dashed: model)")
    axes.legend(loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def wakeup_plot(folders, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]},
                                         figsize=(6.4, 4.4))
    names = ["time", "output", "pd", "cancel_en", "cancel_fast"]
    for corner, folder in folders.items():
        run = wakeup_error.read(Path(folder, "wakeup_analog.txt"), names)
        sweep = wakeup_error.read(Path(folder, "wakeup_reference.txt"), ["offset", "output"])
        settled = wakeup_error.settled(sweep["offset"], sweep["output"])[0]
        line, = top.plot([t * 1e6 for t in run["time"]], [1e3 * (v - settled) for v in run["output"]],
                         label=f"{corner}, extracted")
        model_times, vod = model.read_columns(Path(folder, "model_wakeup_fitted.txt"), 2)
        own = model.mean_between(model_times, vod, model_times[-1] - 5e3, model_times[-1])
        top.plot([t * 1e-3 for t in model_times], [1e3 * (v - own) for v in vod], "--",
                 color=line.get_color(), linewidth=0.8)
    top.axhspan(-10, 10, color="0.85", zorder=0)
    top.set_ylim(-40, 180)
    top.set_ylabel("Output offset error (mV)")
    top.set_title("Wake-up, 20 mV input offset, 18 dB (dashed: model with the sequencer's RTL)")
    top.legend(loc="upper right")
    run = wakeup_error.read(Path(next(iter(folders.values())), "wakeup_analog.txt"), names)
    times = [t * 1e6 for t in run["time"]]
    for name in ("pd", "cancel_en", "cancel_fast"):
        bottom.plot(times, run[name], label=name)
    bottom.set_ylabel("V")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, 7)
    bottom.legend(loc="center right", ncol=3)
    figure.tight_layout()
    figure.savefig(out)


def offset_plot(folder, out):
    values = []
    for log in sorted(Path(folder).glob("tt_sample_*/run.log")):
        found = re.findall(r"^vos_mv = ([-+0-9.eE]+)$", log.read_text(errors="replace"), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: vos_mv printed {len(found)} times")
        values.append(float(found[0]))
    if not values:
        raise BenchError(f"{folder}: no mismatch samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    figure, axes = plt.subplots()
    axes.hist(values, bins=12, edgecolor="black")
    axes.set_xlabel("Output offset, canceller settled, 18 dB (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(values)} mismatch samples at tt, extracted core: sigma {sigma:.2f} mV")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--model", nargs=3, required=True, metavar="FOLDER",
                        help="model bench run folders at tt, ss_cold and ff_hot")
    parser.add_argument("--offset", required=True, help="offset bench folder with the tt_sample_N runs")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    plt.rcParams.update(STYLE)
    folders = dict(zip(("tt", "ss_cold", "ff_hot"), arguments.model))
    out = Path(arguments.out)
    try:
        gain_plot(folders["tt"], out / "gain_vs_frequency.png")
        wakeup_plot(folders, out / "wakeup.png")
        offset_plot(arguments.offset, out / "offset_histogram.png")
    except (BenchError, wakeup_error.WakeupError, OSError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
