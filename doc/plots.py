#!/usr/bin/env python3

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib import ticker

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
from model import coder  # noqa: E402

FIGURE_SIZE = (6.4, 3.2)
DPI = 100
FS = 1.024e6


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSISTOR RUNS

def release_time(table, run):
    high = table["int_rst"] > table["int_rst"].max() / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0:
        raise measure.MeasureError(f"{run}: INT_RST never falls")
    return table["time"][falls[-1] + 1]


def step_plot(run, path, source):
    table = measure.read_table(os.path.join(run, "step.dat"), ["clk", "y", "sel", "int_rst"])
    start = release_time(table, run) - 2 / FS
    window = table["time"] >= start
    time = (table["time"][window] - start) * 1e6
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(time, table["y"][window] * 1e3, linewidth=0.8, label="y = OUTP - OUTN")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("y (mV)")
    # switching spikes of a few ns would set the scale, so it follows the settled levels
    low, high = np.percentile(table["y"][window] * 1e3, [2, 98])
    axis.set_ylim(low - 1, high + 1)
    select = axis.twinx()
    select.plot(time, table["sel"][window], color="tab:orange", linewidth=0.6, label="SEL_M2")
    select.plot(time, table["int_rst"][window], color="tab:gray", linewidth=0.6, label="INT_RST")
    select.set_ylabel("logic (V)")
    lines = axis.get_lines() + select.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], loc="center left", fontsize=7)
    axis.set_title("Open-loop step, SEL_M2 alternating", fontsize=9)
    save(figure, path, source)


def idle_plot(run, path, source, clocks=150):
    table = measure.read_table(os.path.join(run, "idle.dat"),
                               ["clk", "rst_n", "y", "x", "bit", "int_rst"])
    vdd = float(np.median(table["vsup"][-100:])) if "vsup" in table else 1.2
    instants, period = measure.clock_instants(table, vdd)
    first = measure.after_reset(table, instants, vdd)
    instants = instants[first:first + clocks]
    y = measure.sample(table["time"], table["y"], instants) * 1e3
    bits = measure.logic_level(measure.sample(table["time"], table["bit"], instants), vdd)
    clock = np.arange(len(instants))

    figure, (axis, lower) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    axis.step(clock, y, where="post", linewidth=0.8)
    axis.set_ylabel("y at the strobe (mV)")
    axis.set_title("Idle channel after INT_RST falls, input at VCM", fontsize=9)
    lower.step(clock, bits, where="post", color="tab:gray", linewidth=0.8)
    lower.set_ylabel("BIT")
    lower.set_yticks([0, 1])
    lower.set_xlabel("clock after INT_RST falls")
    save(figure, path, source)


# MODEL

def spectrum_plot(parameters, path, source):
    p = coder.load(parameters)
    idle = coder.simulate(p, np.zeros(coder.CLOCKS))
    freq, power = coder.spectrum(idle, p.fs_hz)
    full_scale = coder.full_scale_v(p) ** 2 / 2
    shown = (freq > 0) & (freq <= 100e3)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogx(freq[shown], 10 * np.log10(power[shown] / full_scale + 1e-30), linewidth=0.5)
    axis.axvspan(*coder.BAND_HZ, color="tab:green", alpha=0.15, label="300 to 3400 Hz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dB FS)")
    axis.set_ylim(-200, 0)
    axis.legend(loc="upper left", fontsize=7)
    in_band = -coder.below_full_scale_db(p, coder.band_power(idle, p.fs_hz))
    axis.set_title(f"Idle spectrum, model at {p.corner}, in band {in_band:.1f} dB FS", fontsize=9)
    save(figure, path, source)


def snr_plot(parameters, path, source, levels_db=range(-60, 1, 5)):
    p = coder.load(parameters)
    snr = [coder.sine_snr_db(p, coder.full_scale_v(p) * 10 ** (level / 20)) for level in levels_db]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(list(levels_db), snr, marker="o", markersize=3)
    axis.set_xlabel("800 Hz input level (dB below overload)")
    axis.set_ylabel("SNR in 300 to 3400 Hz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"SNR against level, model at {p.corner}", fontsize=9)
    save(figure, path, source)


def overload_plot(parameters, path, source):
    p = coder.load(parameters)
    freq = np.geomspace(100, 4000, 31)
    largest = [coder.largest_sine_v(p, f) for f in freq]
    slope = coder.step_mv(p) * 1e-3 * p.fs_hz / (2 * np.pi * freq)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.loglog(freq, largest, marker="o", markersize=3, linewidth=0.8, label="model, tracking within 2.5σ")
    axis.loglog(freq, np.minimum(slope, coder.SWING_V), color="tab:gray", linestyle="--", linewidth=0.8,
                label="σ fs / 2πf within the ±0.45 V swing")
    axis.axvspan(*coder.BAND_HZ, color="tab:green", alpha=0.15, label="300 to 3400 Hz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("largest sine (V peak, differential)")
    axis.set_yticks([0.1, 0.2, 0.3, 0.45])
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%.2f"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.xaxis.set_major_formatter(ticker.FormatStrFormatter("%.0f"))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7)
    axis.set_title(f"Largest sine against frequency, model at {p.corner}", fontsize=9)
    save(figure, path, source)


def draw_record(folder, corners, source):
    """Worst of the mismatch draws with the draws' record and with the full record."""
    lines = [f"Generated by doc/plots.py --draw-record from {source}; edit nothing here.",
             f"Worst of {coder.DRAWS} seeded mismatch draws, dB below the 800 Hz full scale, model.", ""]
    header = f"{'corner':<9}{'figure':<22}{'clocks':>10}{'worst':>9}{'seed':>6}"
    lines.append(header)
    loaded = [coder.load(os.path.join(folder, "spec", "model", corner, "parameters.json")) for corner in corners]
    for corner, p in zip(corners, loaded):
        results = {clocks: coder.draw_figures(p, coder.DRAWS, clocks) for clocks in (coder.DRAW_CLOCKS, coder.CLOCKS)}
        for figure in ("idle_noise", "idle_tone"):
            for clocks, result in results.items():
                lines.append(f"{corner:<9}{figure:<22}{clocks:>10}{result[figure + '_worst_db']:>9.2f}"
                             f"{result[figure + '_worst_seed']:>6}")
            difference = results[coder.DRAW_CLOCKS][figure + "_worst_db"] - results[coder.CLOCKS][figure + "_worst_db"]
            lines.append(f"{corner:<9}{figure:<22}{'difference':>10}{difference:>9.2f}")
    return "\n".join(lines) + "\n"


def noise_budget(folder, corners, source):
    """In-band idle power of the loop alone and with one noise source at a time, then with all."""
    cases = [("loop alone", frozenset())] + [(name, frozenset({name})) for name in sorted(coder.SOURCES)]
    cases.append(("all sources", coder.SOURCES))
    lines = [f"Generated by doc/plots.py --budget from {source}; edit nothing here.",
             "In-band idle power in V2, and in dB below the 800 Hz full scale, model, seed 1.",
             "Each source runs with the loop's own pattern, so the rows do not add up.", ""]
    lines.append(f"{'case':<14}" + "".join(f"{corner:>22}" for corner in corners))
    loaded = [coder.load(os.path.join(folder, "spec", "model", corner, "parameters.json"))
              for corner in corners]
    for name, sources in cases:
        row = f"{name:<14}"
        for p in loaded:
            power = coder.band_power(coder.simulate(p, np.zeros(coder.CLOCKS), 1, sources), p.fs_hz)
            below = coder.below_full_scale_db(p, power)
            row += f"{power:>14.2e} {below:>6.1f} dB"
        lines.append(row)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a run folder of signoff sim")
    parser.add_argument("--budget", metavar="FILE", help="write the noise budget of the model's corners")
    parser.add_argument("--draw-record", metavar="FILE",
                        help="write the worst mismatch draw at the draws' record and at the full record")
    parser.add_argument("--overload", metavar="FILE", help="draw the largest sine against frequency alone")
    parser.add_argument("--runs", help="signoff sim --out folder with step and idle at tt")
    parser.add_argument("--model", required=True, help="signoff sim --out folder with the model at tt")
    parser.add_argument("--source", required=True, help="the run named under each plot")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    parameters = os.path.join(arguments.model, "spec", "model", "tt", "parameters.json")
    for path, record in ((arguments.budget, noise_budget), (arguments.draw_record, draw_record)):
        if not path:
            continue
        try:
            text = record(arguments.model, ["tt", "ss_cold", "ff_hot"], arguments.source)
        except (OSError, ValueError) as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
        return 0
    if arguments.overload:
        try:
            overload_plot(parameters, arguments.overload, arguments.source)
        except (OSError, ValueError) as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.runs:
        parser.error("--runs is needed for the plots")
    try:
        step_plot(os.path.join(arguments.runs, "spec", "step", "tt"),
                  os.path.join(arguments.out, "step_tt.png"), arguments.source)
        idle_plot(os.path.join(arguments.runs, "spec", "idle", "tt"),
                  os.path.join(arguments.out, "idle_tt.png"), arguments.source)
        spectrum_plot(parameters, os.path.join(arguments.out, "idle_spectrum_tt.png"), arguments.source)
        snr_plot(parameters, os.path.join(arguments.out, "snr_800_tt.png"), arguments.source)
        overload_plot(parameters, os.path.join(arguments.out, "overload_curve_tt.png"), arguments.source)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
