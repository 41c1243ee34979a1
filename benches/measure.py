#!/usr/bin/env python3

import argparse
import os
import sys

import numpy as np

SIGMA = 2.0e-3          # nominal mean step, V differential
CM_TOLERANCE = 10e-3    # common-mode settling band, V
TRACK_BAND = 2.5        # tracking band for start-up, in units of SIGMA
REFERENCE = 0.250       # nominal VREFP - VREFN, V
SWING = 0.45            # specified input and output range, V differential
DECISION_DELAY = 100e-9 # CMP is read this long after the strobe, s


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_table(path, columns, scale="time"):
    """Read an ngspice wrdata file (single scale, vector names) and return the named columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first column is not {scale}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample instant lies outside the record")
    return np.interp(at, time, value)


def clock_instants(table, vdd):
    """Sample instants at the falling CLK edges, with the clock period.

    y is held from the end of PH2 until the strobe near the end of PH1, so the falling CLK edge
    is where the comparator looks at it.
    """
    time, clock = table["time"], table["clk"]
    falling = crossings(time, clock, vdd / 2, rising=False)
    if len(falling) < 3:
        raise MeasureError("fewer than three clock edges")
    period = float(np.median(np.diff(falling)))
    return falling, period


def logic_level(value, vdd):
    bits = value > vdd / 2
    unsure = np.abs(value - vdd / 2) < 0.4 * vdd
    if np.any(unsure):
        raise MeasureError("a logic sample lies between 10% and 90% of the supply")
    return bits.astype(int)


# FIGURES

def step_figures(y, bits):
    """Mean step and asymmetry from samples y[k] and the bit bits[k] that moved y[k] to y[k+1].

    A zero bit steps up by sigma (1 + theta) and a one bit down by sigma (1 - theta).
    """
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits)
    if len(y) != len(bits) + 1:
        raise MeasureError("need one more sample than bits")
    steps = np.diff(y)
    up = steps[bits == 0]
    down = -steps[bits == 1]
    if len(up) == 0 or len(down) == 0:
        raise MeasureError("need both up and down steps")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a step went the wrong way")
    up_mean, down_mean = float(np.mean(up)), float(np.mean(down))
    sigma = (up_mean + down_mean) / 2
    theta = (up_mean - down_mean) / (up_mean + down_mean)
    return sigma, theta


def theta_from_double_ones(bits):
    """theta = (n - 1) / (last - first) over the n double ones of an idle bit stream."""
    bits = np.asarray(bits)
    doubles = np.nonzero((bits[1:] == 1) & (bits[:-1] == 1))[0] + 1
    if len(doubles) < 2:
        raise MeasureError("fewer than two double ones in the idle stream")
    return (len(doubles) - 1) / float(doubles[-1] - doubles[0])


def startup_clocks(y, x, out_cm, vcm, vg_cm, vcmi, release):
    """Clocks from reset release to the first sample after which every later sample tracks
    within TRACK_BAND sigma and both common modes lie within CM_TOLERANCE."""
    good = ((np.abs(np.asarray(y) - np.asarray(x)) <= TRACK_BAND * SIGMA)
            & (np.abs(np.asarray(out_cm) - np.asarray(vcm)) <= CM_TOLERANCE)
            & (np.abs(np.asarray(vg_cm) - np.asarray(vcmi)) <= CM_TOLERANCE))
    if not good[-1]:
        raise MeasureError("the loop has not settled by the end of the record")
    bad = np.nonzero(~good[release:])[0]
    return 0 if len(bad) == 0 else int(bad[-1] + 1)


def tracking_error(y, x, first, last):
    """Largest |y - x| over samples first to last, in units of SIGMA."""
    if last > len(y) or first >= last:
        raise MeasureError(f"window {first} to {last} does not fit {len(y)} samples")
    error = np.asarray(y[first:last]) - np.asarray(x[first:last])
    return float(np.max(np.abs(error)) / SIGMA)


def average(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the simulator's points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the averaging window does not fit the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def supply_power(table, start, stop):
    """Supply power with each reference and common-mode source charged at the supply voltage.

    The bias currents are drawn from the supply node, so the supply current already holds them.
    """
    vsup = average(table["time"], table["vsup"], start, stop)
    currents = [abs(average(table["time"], table[name], start, stop))
                for name in ("isup", "irefp", "irefn", "icm", "icmi")]
    return vsup * sum(currents)


def step_deviation(segments):
    """Peak-to-peak spread of the mean step over output levels, in % of the step nearest zero.

    Each segment is (y samples, bits) taken at one output level.
    """
    if len(segments) < 2:
        raise MeasureError("need at least two output levels")
    levels, sigmas = [], []
    for y, bits in segments:
        sigma, _ = step_figures(y, bits)
        levels.append(float(np.mean(y)))
        sigmas.append(sigma)
    centre = sigmas[int(np.argmin(np.abs(levels)))]
    return 100.0 * (max(sigmas) - min(sigmas)) / centre, levels, sigmas


def decisions(time, phc, preamp, cmp, int_rst, vdd):
    """Count the comparator decisions that disagree with the preamplifier's sign at the strobe.

    Each rising PHC edge is a decision. CMP must be high where the preamplifier output is
    positive (y above x) and low where it is negative. Strobes before INT_RST's last fall, in
    power-up and reset, are not counted, nor is the first one after it: the reset leaves y at
    zero with the input at zero, a tie by construction. Returns the wrong count, the count of
    decisions and the smallest |preamp| seen.
    """
    released = crossings(time, int_rst, vdd / 2, rising=False)
    if len(released) == 0:
        raise MeasureError("INT_RST never falls")
    strobes = crossings(time, phc, vdd / 2, rising=True)
    strobes = strobes[(strobes > released[-1]) & (strobes + DECISION_DELAY <= time[-1])][1:]
    if len(strobes) < 2:
        raise MeasureError("fewer than two strobes after reset")
    margin = float(np.min(np.abs(sample(time, preamp, strobes))))
    return wrong_decisions(time, preamp, cmp, strobes, vdd), len(strobes), margin


def wrong_decisions(time, preamp, cmp, strobes, vdd):
    """Strobes at which CMP, read DECISION_DELAY later, disagrees with the preamplifier's sign."""
    sign = sample(time, preamp, strobes) > 0
    decided = logic_level(sample(time, cmp, strobes + DECISION_DELAY), vdd) == 1
    return int(np.sum(sign != decided))


def clocks_to_release(time, clk, int_rst, vdd, start):
    """Rising CLK edges from start to the single fall of INT_RST after it."""
    falls = crossings(time, int_rst, vdd / 2, rising=False)
    falls = falls[falls > start]
    if len(falls) != 1:
        raise MeasureError(f"INT_RST falls {len(falls)} times after release, not once")
    edges = crossings(time, clk, vdd / 2, rising=True)
    return int(np.sum((edges > start) & (edges < falls[0])))


def held_wrong(table, window, vdd, high, low):
    """Signals out of their held state in window: those named in high that dip below 90% of the
    supply, and those named in low that rise above 10%."""
    return (sum(int(np.any(table[name][window] < 0.9 * vdd)) for name in high)
            + sum(int(np.any(table[name][window] > 0.1 * vdd)) for name in low))


def reset_clocks(time, clk, rst_n, int_rst, vdd, settled):
    """Rising CLK edges from RST_N rising to INT_RST falling.

    INT_RST must be high from settled (the supply up) until RST_N rises.
    """
    release = crossings(time, rst_n, vdd / 2, rising=True)
    if len(release) != 1:
        raise MeasureError("RST_N must rise exactly once")
    during = (time >= settled) & (time <= release[0])
    if not np.any(during):
        raise MeasureError("no record between the supply settling and reset release")
    if np.any(int_rst[during] < 0.9 * vdd):
        raise MeasureError("INT_RST is not high throughout reset")
    return clocks_to_release(time, clk, int_rst, vdd, release[0])


def decision_figures(table, vdd):
    wrong, count, margin = decisions(table["time"], table["phc"], table["preamp"], table["cmp"],
                                     table["int_rst"], vdd)
    return {"wrong_decisions": wrong, "decisions": count, "decision_margin_uv": margin * 1e6}


# BENCHES

def after_reset(table, instants, vdd):
    """Index of the first sample instant at which INT_RST is low and stays low."""
    reset = logic_level(sample(table["time"], table["int_rst"], instants), vdd)
    high = np.nonzero(reset == 1)[0]
    if len(high) == 0:
        raise MeasureError("INT_RST never asserted")
    first = int(high[-1] + 1)
    if first >= len(instants) - 2:
        raise MeasureError("INT_RST does not fall before the end of the record")
    return first


def bits_between(table, instants, period, vdd, name="sel"):
    """The bit applied in each PH2, read a quarter period after each sample instant."""
    return logic_level(sample(table["time"], table[name], instants[:-1] + period / 4), vdd)


def bench_step(table, vdd):
    instants, period = clock_instants(table, vdd)
    first = after_reset(table, instants, vdd)
    instants = instants[first:]
    y = sample(table["time"], table["y"], instants)
    bits = bits_between(table, instants, period, vdd)
    sigma, theta = step_figures(y, bits)
    return {"sigma_mv": sigma * 1e3, "theta_pct": theta * 100, "step_clocks": len(bits)}


def bench_linearity(table, vdd):
    instants, period = clock_instants(table, vdd)
    first = after_reset(table, instants, vdd)
    instants = instants[first:]
    time = table["time"]
    y = sample(time, table["y"], instants)
    bits = bits_between(table, instants, period, vdd)

    # a step counts where the reference is nominal from one sample to the next
    nominal = np.abs(table["vref"] - REFERENCE) < 0.01
    quiet = np.array([bool(np.all(nominal[(time >= start) & (time <= stop)]))
                      for start, stop in zip(instants[:-1], instants[1:])])
    segments, k = [], 0
    while k < len(quiet):
        if not quiet[k]:
            k += 1
            continue
        end = k
        while end < len(quiet) and quiet[end]:
            end += 1
        if end - k >= 4:
            segments.append((y[k:end + 1], bits[k:end]))
        k = end
    deviation, levels, sigmas = step_deviation(segments)
    figures = {"step_dev_pct": deviation, "levels": len(levels)}
    for index, (level, sigma) in enumerate(zip(levels, sigmas)):
        figures[f"level{index}_mv"] = level * 1e3
        figures[f"sigma{index}_mv"] = sigma * 1e3
    return figures


def loop_samples(table, vdd):
    instants, period = clock_instants(table, vdd)
    time = table["time"]
    release = crossings(time, table["rst_n"], vdd / 2, rising=True)
    if len(release) != 1:
        raise MeasureError("RST_N must rise exactly once")
    start = int(np.searchsorted(instants, release[0]))
    y = sample(time, table["y"], instants)
    x = sample(time, table["x"], instants)
    return instants, period, start, y, x


def idle_loop(table, vdd):
    instants, period, start, y, x = loop_samples(table, vdd)
    time = table["time"]
    out_cm = sample(time, table["out_cm"], instants)
    vg_cm = sample(time, table["vg_cm"], instants)
    vcm = sample(time, table["vcm"], instants)
    vcmi = sample(time, table["vcmi"], instants)
    clocks = startup_clocks(y, x, out_cm, vcm, vg_cm, vcmi, start)
    bits = logic_level(sample(time, table["bit"], instants), vdd)

    # While INT_RST holds y at zero the comparator decides ties, whose double ones say nothing
    # of theta, so theta waits for the release as well as for start-up.
    first = max(start + clocks, after_reset(table, instants, vdd))
    theta = theta_from_double_ones(bits[first:])
    return {"startup_clocks": clocks, "theta_pct": theta * 100,
            "idle_clocks": len(bits) - start - clocks}


def idle_reset(table, vdd):
    time = table["time"]
    settled = time[np.argmax(table["vsup"] >= 0.99 * vdd)]
    return {"int_rst_clocks": reset_clocks(time, table["clk"], table["rst_n"],
                                           table["int_rst"], vdd, settled)}


def bench_tracking(table, vdd, first, last):
    instants, period = clock_instants(table, vdd)
    begin = after_reset(table, instants, vdd)
    instants = instants[begin:]
    time = table["time"]
    y = sample(time, table["y"], instants)
    x = sample(time, table["x"], instants)
    return {"track_error_sigma": tracking_error(y, x, first, last), "track_clocks": last - first}, instants


def recovery_clocks(y, x, swing):
    """Clocks from the input's return within the swing, after its peak, until the loop tracks
    within TRACK_BAND sigma for the rest of the record. Also returns the largest |y|."""
    y, x = np.asarray(y), np.asarray(x)
    peak = int(np.argmax(np.abs(x)))
    if abs(x[peak]) <= swing:
        raise MeasureError("the input never leaves the swing")
    inside = np.nonzero(np.abs(x[peak:]) <= swing)[0]
    if len(inside) == 0:
        raise MeasureError("the input does not return within the swing")
    back = peak + int(inside[0])
    good = np.abs(y - x) <= TRACK_BAND * SIGMA
    if not good[-1]:
        raise MeasureError("the loop has not recovered by the end of the record")
    bad = np.nonzero(~good[back:])[0]
    return (0 if len(bad) == 0 else int(bad[-1] + 1)), float(np.max(np.abs(y)))


def bench_overload(table, vdd):
    instants, period = clock_instants(table, vdd)
    begin = after_reset(table, instants, vdd)
    instants = instants[begin:]
    y = sample(table["time"], table["y"], instants)
    x = sample(table["time"], table["x"], instants)
    clocks, clip = recovery_clocks(y, x, SWING)
    return {"recovery_clocks": clocks, "clip_v": clip}


def bench_ramp(table, vdd):
    return bench_tracking(table, vdd, 20, 200)[0]


def bench_sine(table, vdd):
    figures, instants = bench_tracking(table, vdd, 20, 320)
    figures["power_uw"] = supply_power(table, instants[20], instants[320 - 1]) * 1e6
    return figures


def high_clocks(table, instants, vdd, name):
    """Count of sample instants at which a logic output is high."""
    return int(np.sum(logic_level(sample(table["time"], table[name], instants), vdd) == 1))


def sine_ovl(table, vdd):
    instants = bench_tracking(table, vdd, 20, 320)[1]
    return {"ovl_clocks": high_clocks(table, instants[20:320], vdd, "ovl")}


def overload_ovl(table, vdd):
    """Where OVL first rises, as the input's slope in units of sigma fs, the slope limit."""
    instants, period = clock_instants(table, vdd)
    instants = instants[after_reset(table, instants, vdd):]
    ovl = logic_level(sample(table["time"], table["ovl"], instants), vdd)
    high = np.nonzero(ovl == 1)[0]
    if len(high) == 0:
        raise MeasureError("OVL never rises")
    x = sample(table["time"], table["x"], instants)
    slope = np.gradient(x)
    first = int(high[0])
    return {"ovl_first_clock": first, "ovl_slope_sigma_fs": float(abs(slope[first]) / SIGMA),
            "ovl_clocks": len(high)}


# POWER-DOWN

def power_down_edges(table, vdd):
    """PD's single rise and the single fall after it."""
    time = table["time"]
    sleep = crossings(time, table["pd"], vdd / 2, rising=True)
    wake = crossings(time, table["pd"], vdd / 2, rising=False)
    if len(sleep) != 1 or len(wake) != 1 or wake[0] <= sleep[0]:
        raise MeasureError("PD must rise once and fall once after it")
    return sleep[0], wake[0]


def bench_wake(table, vdd):
    """Clocks from PD's fall until the loop tracks, the reset clocks after it, and the outputs
    held in power-down (INT_RST high, BIT and OVL low, counted where they are not)."""
    time = table["time"]
    sleep, wake = power_down_edges(table, vdd)
    instants, period = clock_instants(table, vdd)
    release = int(np.searchsorted(instants, wake))
    columns = {name: sample(time, table[name], instants)
               for name in ("y", "x", "out_cm", "vcm", "vg_cm", "vcmi")}
    clocks = startup_clocks(columns["y"], columns["x"], columns["out_cm"], columns["vcm"],
                            columns["vg_cm"], columns["vcmi"], release)

    reset = clocks_to_release(time, table["clk"], table["int_rst"], vdd, wake)

    held = (time >= sleep + 100e-9) & (time <= wake)
    if not np.any(held):
        raise MeasureError("no record in power-down")
    wrong = held_wrong(table, held, vdd, ["int_rst"], ["bit", "ovl"])
    return {"wake_clocks": clocks, "wake_reset_clocks": reset, "pd_outputs_wrong": wrong,
            "ovl_clocks": high_clocks(table, instants, vdd, "ovl")}


def wake_decisions(table, vdd):
    """Wrong decisions outside reset and power-down, before PD rises and after the wake-up.

    A strobe counts where INT_RST and PD are low at the strobe and when CMP is read, except the
    first after each fall of INT_RST, a tie by construction as in decisions().
    """
    time = table["time"]
    sleep, wake = power_down_edges(table, vdd)
    strobes = crossings(time, table["phc"], vdd / 2, rising=True)
    strobes = strobes[strobes + DECISION_DELAY <= time[-1]]
    quiet = np.ones(len(strobes), dtype=bool)
    for at in (strobes, strobes + DECISION_DELAY):
        quiet &= sample(time, table["int_rst"], at) < vdd / 2
        quiet &= sample(time, table["pd"], at) < vdd / 2
    for fall in crossings(time, table["int_rst"], vdd / 2, rising=False):
        later = np.nonzero(strobes > fall)[0]
        if len(later):
            quiet[later[0]] = False
    before = int(np.sum(quiet & (strobes < sleep)))
    after = int(np.sum(quiet & (strobes > wake)))
    if before < 5 or after < 5:
        raise MeasureError(f"{before} decisions before power-down and {after} after, fewer than 5")
    wrong = wrong_decisions(time, table["preamp"], table["cmp"], strobes[quiet], vdd)
    return {"wrong_decisions": wrong, "decisions_before": before, "decisions_after": after}


def bench_powerdown(table, vdd):
    """Coder current over the last 20 clocks with PD high from power-up, the supply pin and the
    reference and common-mode pins added in magnitude, and the held state counted where wrong."""
    time = table["time"]
    instants, period = clock_instants(table, vdd)
    if len(instants) < 21:
        raise MeasureError("fewer than 21 clocks in power-down")
    start, stop = instants[-21], instants[-1]
    currents = {name: abs(average(time, table[name], start, stop))
                for name in ("isup", "irefp", "irefn", "icm", "icmi")}
    window = (time >= start) & (time <= stop)
    wrong = held_wrong(table, window, vdd, ["int_rst"],
                       ["bit", "ovl", "gclk", "ph1", "ph2", "ph1e", "ph2e", "phc"])
    return {"current_na": sum(currents.values()) * 1e9, "supply_na": currents["isup"] * 1e9,
            "pins_na": (sum(currents.values()) - currents["isup"]) * 1e9, "held_wrong": wrong}


LOOP = ["phc", "preamp", "cmp", "int_rst"]

# Each bench's figures come in independent parts, so that one figure that can't be measured
# leaves the others standing. Its row then fails for want of a value.
BENCHES = {
    "step": ([bench_step], ["clk", "y", "sel", "int_rst"]),
    "linearity": ([bench_linearity], ["clk", "y", "sel", "int_rst", "vref"]),
    "idle": ([idle_loop, idle_reset, decision_figures],
             ["clk", "y", "x", "bit", "rst_n", "out_cm", "vg_cm", "vcm", "vcmi", "vsup"] + LOOP),
    "ramp": ([bench_ramp, decision_figures], ["clk", "y", "x"] + LOOP),
    "overload": ([bench_overload, overload_ovl, decision_figures], ["clk", "y", "x", "ovl"] + LOOP),
    "sine": ([bench_sine, sine_ovl, decision_figures],
             ["clk", "y", "x", "vsup", "isup", "irefp", "irefn", "icm", "icmi", "ovl"] + LOOP),
    "onset": ([overload_ovl, decision_figures], ["clk", "y", "x", "ovl"] + LOOP),
    "wake": ([bench_wake, wake_decisions],
             ["clk", "pd", "y", "x", "bit", "ovl", "out_cm", "vg_cm", "vcm", "vcmi"] + LOOP),
    "powerdown": ([bench_powerdown],
                  ["clk", "isup", "irefp", "irefn", "icm", "icmi", "int_rst", "bit", "ovl", "gclk",
                   "ph1", "ph2", "ph1e", "ph2e", "phc"]),
}


def measure_bench(parts, table, vdd):
    """Figures of every part that can be measured, and the errors of those that can't."""
    figures, errors = {}, []
    for part in parts:
        try:
            figures.update(part(table, vdd))
        except MeasureError as error:
            errors.append(f"{part.__name__}: {error}")
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a transient bench from BENCH.dat")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)
    vdd = arguments.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("measure: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
            return 1
        vdd = float(os.environ["SIGNOFF_VDD"])
    parts, columns = BENCHES[arguments.bench]
    try:
        table = read_table(os.path.join(arguments.dir, arguments.bench + ".dat"), columns)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    figures, errors = measure_bench(parts, table, vdd)
    for error in errors:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
