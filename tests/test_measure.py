import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
PERIOD = 1 / 1.024e6


# HELPERS

def idle_bits(theta, clocks, offset=0.0):
    """Bit stream of an ideal single-integration loop at zero input."""
    sigma = 1.0
    y, bits = offset, []
    for _ in range(clocks):
        bit = 1 if y > 0 else 0
        bits.append(bit)
        y += -sigma * (1 - theta) if bit else sigma * (1 + theta)
    return np.array(bits)


def walk(bits, up, down, start=0.0):
    y = [start]
    for bit in bits:
        y.append(y[-1] + (-down if bit else up))
    return np.array(y)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" " + "  ".join(f"{value:.9e}" for value in row) + "\n")


def step_waveforms(bits, up, down, reset_clocks=3, points=40):
    """A step-bench record: CLK falls at the middle of each period, y moves in PH2, sel holds."""
    clocks = reset_clocks + len(bits) + 1
    time = np.linspace(0, clocks * PERIOD, clocks * points + 1)
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    levels = np.concatenate([np.zeros(reset_clocks), walk(bits, up, down)])
    levels = np.concatenate([levels, np.full(clocks - len(levels) + 1, levels[-1])])
    index = np.floor(time / PERIOD - 0.75).astype(int) + 1
    y = levels[np.clip(index, 0, len(levels) - 1)]
    sel_bits = np.concatenate([np.zeros(reset_clocks), bits, np.zeros(3)])
    sel = VDD * sel_bits[np.clip(np.floor(time / PERIOD - 0.5).astype(int), 0, len(sel_bits) - 1)]
    int_rst = np.where(time < (reset_clocks - 0.25) * PERIOD, VDD, 0.0)
    return {"time": time, "clk": clk, "y": y, "sel": sel, "int_rst": int_rst}


def record(levels, sel_bits, reset_clocks=3, points=40, extra=None):
    """Bench record with CLK falling mid-period, y moving mid-PH2 and step-wise columns.

    levels[k] is y at sample k after reset, sel_bits[k] the bit of step k, and each extra
    column gives one value a step, applied from a quarter period into PH1.
    """
    clocks = reset_clocks + len(levels)
    time = np.linspace(0, clocks * PERIOD, clocks * points + 1)
    cycle = time / PERIOD
    clk = np.where(cycle % 1.0 < 0.5, VDD, 0.0)
    y_all = np.concatenate([np.zeros(reset_clocks), levels])
    y = y_all[np.clip(np.floor(cycle - 0.75).astype(int) + 1, 0, len(y_all) - 1)]
    bits_all = np.concatenate([np.zeros(reset_clocks), sel_bits, [0]])
    sel = VDD * bits_all[np.clip(np.floor(cycle - 0.5).astype(int), 0, len(bits_all) - 1)]
    int_rst = np.where(time < (reset_clocks - 0.25) * PERIOD, VDD, 0.0)
    table = {"time": time, "clk": clk, "y": y, "sel": sel, "int_rst": int_rst}
    for name, (before, values) in (extra or {}).items():
        column = np.concatenate([np.full(reset_clocks, before), values, [values[-1]]])
        table[name] = column[np.clip(np.floor(cycle - 0.25).astype(int), 0, len(column) - 1)]
    return table


# STEP AND THETA

def test_step_figures_known_answer():
    bits = np.array([0, 1] * 8)
    sigma, theta = measure.step_figures(walk(bits, 2.04e-3, 1.96e-3), bits)
    assert sigma == pytest.approx(2.0e-3, rel=1e-9)
    assert theta == pytest.approx(0.02, rel=1e-9)


def test_step_figures_scale_and_sign():
    bits = np.array([0, 1, 0, 1, 1, 0])
    sigma, theta = measure.step_figures(walk(bits, 4.08e-3, 3.92e-3), bits)
    assert sigma == pytest.approx(4.0e-3)
    assert theta == pytest.approx(0.02)
    sigma, theta = measure.step_figures(walk(bits, 1.96e-3, 2.04e-3), bits)
    assert theta == pytest.approx(-0.02)


def test_step_figures_swapped_bits_fail():
    bits = np.array([0, 1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.step_figures(walk(bits, 2e-3, 2e-3), 1 - bits)


def test_step_figures_length_mismatch_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_figures([0, 1, 2], [0, 1, 0])


@pytest.mark.parametrize("theta", [1 / 49, 0.0286, 0.013])
def test_theta_from_idle_stream(theta):
    bits = idle_bits(theta, 300, offset=0.37)
    assert measure.theta_from_double_ones(bits) == pytest.approx(theta, rel=0.08)


def test_theta_resolution_beats_counting():
    # 240 clocks of counting ones resolves theta only to 0.83%; spacing of double ones does better
    for offset in (0.05, 0.45, 0.85):
        bits = idle_bits(0.013, 300, offset=offset)
        assert measure.theta_from_double_ones(bits) == pytest.approx(0.013, abs=0.0015)


def test_theta_needs_two_double_ones():
    with pytest.raises(measure.MeasureError):
        measure.theta_from_double_ones([0, 1, 0, 1, 1, 0, 1, 0])


# START-UP AND TRACKING

def test_startup_counts_from_release():
    n = 40
    y = np.zeros(n)
    x = np.zeros(n)
    out_cm = np.full(n, 0.6)
    vg_cm = np.full(n, 0.3)
    out_cm[:9] = 0.65          # settles at sample 9
    vg_cm[:13] = 0.32          # settles at sample 13, the later of the two
    assert measure.startup_clocks(y, x, out_cm, 0.6, vg_cm, 0.3, release=2) == 11
    out_cm[:13] = 0.6
    vg_cm[:13] = 0.3
    out_cm[:13] = 0.65         # the other order
    vg_cm[:9] = 0.32
    assert measure.startup_clocks(y, x, out_cm, 0.6, vg_cm, 0.3, release=2) == 11


def test_startup_tracking_band():
    n = 30
    y = np.zeros(n)
    y[:20] = 6e-3              # 3 sigma off until sample 20
    assert measure.startup_clocks(y, np.zeros(n), np.full(n, 0.6), 0.6,
                                  np.full(n, 0.3), 0.3, release=0) == 20


def test_startup_never_settled_fails():
    n = 10
    with pytest.raises(measure.MeasureError):
        measure.startup_clocks(np.zeros(n), np.zeros(n), np.full(n, 0.7), 0.6,
                               np.full(n, 0.3), 0.3, release=0)


def test_tracking_error_picks_worst_in_both_orders():
    x = np.zeros(50)
    early = np.zeros(50)
    early[21], early[40] = 5e-3, -3e-3
    late = np.zeros(50)
    late[21], late[40] = 3e-3, -5e-3
    assert measure.tracking_error(early, x, 20, 45) == pytest.approx(2.5)
    assert measure.tracking_error(late, x, 20, 45) == pytest.approx(2.5)
    # outside the window does not count
    early[5] = 50e-3
    assert measure.tracking_error(early, x, 20, 45) == pytest.approx(2.5)


def test_tracking_window_must_fit():
    with pytest.raises(measure.MeasureError):
        measure.tracking_error(np.zeros(100), np.zeros(100), 20, 200)


# LINEARITY

def test_step_deviation_both_orders():
    bits = np.array([0, 1] * 4)
    low = (walk(bits, 2.00e-3, 2.00e-3, start=-0.45), bits)
    mid = (walk(bits, 2.02e-3, 1.98e-3, start=0.0), bits)
    high = (walk(bits, 2.03e-3, 2.01e-3, start=0.45), bits)
    forward, _, sigmas = measure.step_deviation([low, mid, high])
    backward, _, _ = measure.step_deviation([high, mid, low])
    assert forward == pytest.approx(1.0, rel=1e-6)
    assert backward == pytest.approx(1.0, rel=1e-6)
    assert sigmas[1] == pytest.approx(2.0e-3)


def test_step_deviation_needs_levels():
    bits = np.array([0, 1])
    with pytest.raises(measure.MeasureError):
        measure.step_deviation([(walk(bits, 2e-3, 2e-3), bits)])


# POWER

def test_average_known_answer():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average(time, value, 0.0, 4.0) == pytest.approx((1 + 2 + 2) / 4)
    assert measure.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 1.0, 5.0)


def test_supply_power_counts_sinking_references():
    time = np.linspace(0, 1e-3, 11)
    table = {"time": time, "vsup": np.full(11, 1.2), "isup": np.full(11, -60e-6),
             "irefp": np.full(11, -2e-6), "irefn": np.full(11, 2e-6),
             "icm": np.zeros(11), "icmi": np.full(11, 1e-6)}
    assert measure.supply_power(table, 0, 1e-3) == pytest.approx(1.2 * 65e-6)
    table["irefp"], table["irefn"] = table["irefn"], table["irefp"]
    assert measure.supply_power(table, 0, 1e-3) == pytest.approx(1.2 * 65e-6)


def test_linearity_bench_end_to_end():
    window = [0, 0, 0, 0, 1, 1, 1, 1]
    bits, vref, levels = [], [], [0.0]
    plan = [(window, 0.25), ([0] * 40, 1.2), (window, 0.25), ([1] * 80, 1.2), (window, 0.25)]
    gain = {0.25: 1.0, 1.2: 4.8}
    for index, (pattern, reference) in enumerate(plan):
        for bit in pattern:
            # the step grows 1% per 100 mV of output, so the windows differ by known amounts
            scale = gain[reference] * (1 + 0.1 * levels[-1])
            levels.append(levels[-1] + (-1.96e-3 if bit else 2.04e-3) * scale)
            bits.append(bit)
            vref.append(reference)
    table = record(np.array(levels), np.array(bits), extra={"vref": (0.25, np.array(vref))})
    figures = measure.bench_linearity(table, VDD)
    assert figures["levels"] == 3
    means = [figures[f"level{k}_mv"] * 1e-3 for k in range(3)]
    sigmas = [figures[f"sigma{k}_mv"] for k in range(3)]
    assert sigmas[0] == pytest.approx(2.0 * (1 + 0.1 * means[0]), rel=2e-3)
    expected = 100 * 0.1 * (max(means) - min(means)) / (1 + 0.1 * means[0])
    assert figures["step_dev_pct"] == pytest.approx(expected, rel=0.05)


def test_linearity_skips_walks():
    # a walk at the rails must never count as a measuring window
    bits = [0, 1] * 4 + [0] * 6 + [0, 1] * 4
    vref = [0.25] * 8 + [1.2] * 6 + [0.25] * 8
    levels = [0.0]
    for bit, reference in zip(bits, vref):
        levels.append(levels[-1] + (-2e-3 if bit else 2e-3) * reference / 0.25)
    table = record(np.array(levels), np.array(bits), extra={"vref": (0.25, np.array(vref))})
    figures = measure.bench_linearity(table, VDD)
    assert figures["levels"] == 2
    assert figures["step_dev_pct"] == pytest.approx(0.0, abs=1e-6)


def test_idle_bench_end_to_end():
    theta = 1 / 49
    bits = idle_bits(theta, 200, offset=0.3)
    levels = np.concatenate([[0.0], np.cumsum(np.where(bits == 1, -2e-3 * (1 - theta),
                                                        2e-3 * (1 + theta)))])
    table = record(levels[:-1], bits[:-1])
    n = len(table["time"])
    table["bit"] = np.roll(table["sel"], 10)
    table["x"] = np.zeros(n)
    table["rst_n"] = np.where(table["time"] > 0.6 * PERIOD, VDD, 0.0)
    table["out_cm"] = np.where(table["time"] < 9.6 * PERIOD, 0.66, 0.6)
    table["vg_cm"] = np.full(n, 0.3)
    table["vcm"] = np.full(n, 0.6)
    table["vcmi"] = np.full(n, 0.3)
    table["vsup"] = np.full(n, VDD)
    table.update(strobed(table["time"], table["int_rst"], lambda k: (-1) ** k * 1e-3,
                         lambda k: k % 2 == 0))
    figures, errors = measure.measure_bench(measure.BENCHES["idle"][0], table, VDD)
    assert errors == []
    assert figures["startup_clocks"] == 9
    assert figures["theta_pct"] == pytest.approx(100 * theta, rel=0.08)
    assert figures["int_rst_clocks"] == 2
    assert figures["wrong_decisions"] == 0


def test_idle_theta_ignores_ties_during_reset():
    # the loop is settled from release, but the ties decided while INT_RST holds y give ones
    theta = 1 / 49
    bits = idle_bits(theta, 200, offset=0.3)
    levels = np.concatenate([[0.0], np.cumsum(np.where(bits == 1, -2e-3 * (1 - theta),
                                                        2e-3 * (1 + theta)))])
    table = record(levels[:-1], bits[:-1], reset_clocks=12)
    n = len(table["time"])
    table["bit"] = np.where(table["time"] < 11 * PERIOD, VDD, np.roll(table["sel"], 10))
    table["x"] = np.zeros(n)
    table["y"] = np.where(table["time"] < 12 * PERIOD, 0.0, table["y"])
    table["rst_n"] = np.where(table["time"] > 0.6 * PERIOD, VDD, 0.0)
    for name, value in (("out_cm", 0.6), ("vg_cm", 0.3), ("vcm", 0.6), ("vcmi", 0.3)):
        table[name] = np.full(n, value)
    figures = measure.idle_loop(table, VDD)
    assert figures["startup_clocks"] == 0
    assert figures["theta_pct"] == pytest.approx(100 * theta, rel=0.08)


# OVERLOAD

def test_recovery_clocks_known_answer():
    x = np.concatenate([np.linspace(0, 0.6, 50), np.linspace(0.6, 0.0, 50), np.zeros(40)])
    y = np.minimum(x, 0.5)
    y[60:75] = 0.5                      # clipped for 15 clocks past the input's return
    back = int(np.nonzero(x[49:] <= 0.45)[0][0]) + 49
    clocks, clip = measure.recovery_clocks(y, x, 0.45)
    assert clocks == 75 - back
    assert clip == pytest.approx(0.5)


def test_recovery_clocks_failures():
    x = np.concatenate([np.linspace(0, 0.6, 50), np.linspace(0.6, 0.0, 50)])
    with pytest.raises(measure.MeasureError):
        measure.recovery_clocks(np.full_like(x, 0.5), x, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.recovery_clocks(x, x * 0.7, 0.45)


# DECISIONS AND RESET COUNT

def strobed(time, int_rst, preamp_of, high_of, points=40):
    """PHC rising 0.45 periods into each clock, the preamplifier output and CMP step-wise.

    Clock k strobes with preamp_of(k), and CMP takes high_of(k) 5 ns after the strobe. Away
    from the strobe the preamplifier reads the opposite sign, so a wrong edge is caught.
    """
    cycle = time / PERIOD
    phc = np.where((cycle % 1.0 >= 0.45) & (cycle % 1.0 < 0.5), VDD, 0.0)
    near = (cycle % 1.0 >= 0.3) & (cycle % 1.0 < 0.49)
    preamp = np.array([preamp_of(j) for j in np.floor(cycle).astype(int)]) * np.where(near, 1, -1)
    decided = np.floor(cycle - 0.45 - 5e-9 / PERIOD).astype(int)
    cmp = np.array([VDD if j >= 0 and high_of(j) else 0.0 for j in decided])
    return {"phc": phc, "preamp": preamp, "cmp": cmp}


def decision_record(clocks, preamp_of, high_of, reset_until=0.2):
    time = np.linspace(0, clocks * PERIOD, clocks * 400 + 1)
    int_rst = np.where(time < reset_until * PERIOD, VDD, 0.0)
    table = strobed(time, int_rst, preamp_of, high_of)
    return time, table["phc"], table["preamp"], table["cmp"], int_rst


def test_decisions_all_right():
    record_ = decision_record(20, lambda k: (-1) ** k * 2e-3, lambda k: k % 2 == 0)
    wrong, count, margin = measure.decisions(*record_, VDD)
    assert (wrong, count) == (0, 19)
    assert margin == pytest.approx(2e-3)


def test_decisions_swapped_sign_all_wrong():
    record_ = decision_record(20, lambda k: (-1) ** k * 2e-3, lambda k: k % 2 == 1)
    assert measure.decisions(*record_, VDD)[:2] == (19, 19)


def test_decisions_one_flip_counted_and_margin_is_smallest():
    record_ = decision_record(20, lambda k: 5e-6 if k == 7 else -1e-3, lambda k: False)
    wrong, count, margin = measure.decisions(*record_, VDD)
    assert (wrong, count) == (1, 19)
    assert margin == pytest.approx(5e-6)


def test_decisions_skip_reset():
    # clocks 0 to 4 are wrong but INT_RST is high at their strobes, and clock 5 is the tie
    # that the reset leaves
    record_ = decision_record(20, lambda k: 1e-3, lambda k: k >= 6, reset_until=5.0)
    assert measure.decisions(*record_, VDD)[:2] == (0, 14)
    record_ = decision_record(20, lambda k: 1e-3, lambda k: k >= 7, reset_until=5.0)
    assert measure.decisions(*record_, VDD)[:2] == (1, 14)


def test_decisions_need_strobes():
    time = np.linspace(0, 10 * PERIOD, 4001)
    zeros = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.decisions(time, zeros, zeros, zeros, zeros, VDD)


def reset_record(edges, rise_ns=2.0, dip=False, falls_at=None):
    """RST_N rises at 1 us, the clock starts 100 ns later, INT_RST falls 3 ns after edge falls_at."""
    period = PERIOD
    time = np.linspace(0, 1.1e-6 + (edges + 2) * period, 200001)
    cycle = (time - 1.1e-6) / period
    ramp = rise_ns * 1e-9 / period
    clk = np.where(cycle < 0, 0.0, VDD * np.clip(np.minimum((cycle % 1.0) / ramp,
                                                            (0.5 + ramp - cycle % 1.0) / ramp), 0, 1))
    rst_n = np.where(time > 1e-6, VDD, 0.0)
    fall = 1.1e-6 + ((falls_at or edges) - 1) * period + rise_ns * 0.5e-9 + 3e-9
    int_rst = np.where(time < fall, VDD, 0.0)
    if dip:
        int_rst[(time > 0.5e-6) & (time < 0.6e-6)] = 0.0
    return time, clk, rst_n, int_rst


@pytest.mark.parametrize("rise_ns", [2.0, 20.0])
def test_reset_clocks_counts_edges(rise_ns):
    time, clk, rst_n, int_rst = reset_record(12, rise_ns=rise_ns)
    assert measure.reset_clocks(time, clk, rst_n, int_rst, VDD, settled=0.2e-6) == 12
    time, clk, rst_n, int_rst = reset_record(12, rise_ns=rise_ns, falls_at=8)
    assert measure.reset_clocks(time, clk, rst_n, int_rst, VDD, settled=0.2e-6) == 8


def test_reset_clocks_fails_on_low_int_rst_in_reset():
    time, clk, rst_n, int_rst = reset_record(12, dip=True)
    with pytest.raises(measure.MeasureError):
        measure.reset_clocks(time, clk, rst_n, int_rst, VDD, settled=0.2e-6)


def test_reset_clocks_fails_without_fall():
    time, clk, rst_n, _ = reset_record(12)
    with pytest.raises(measure.MeasureError):
        measure.reset_clocks(time, clk, rst_n, np.full_like(time, VDD), VDD, settled=0.2e-6)


def test_unsettled_idle_keeps_other_figures():
    # a loop that never settles loses its start-up and theta, but not its decisions and reset
    n = 8001
    time = np.linspace(0, 40 * PERIOD, n)
    cycle = time / PERIOD
    table = {"time": time, "clk": np.where(cycle % 1.0 < 0.5, VDD, 0.0),
             "rst_n": np.where(time > 0.6 * PERIOD, VDD, 0.0),
             "int_rst": np.where(time < 2.75 * PERIOD, VDD, 0.0),
             "y": np.full(n, 0.1), "x": np.zeros(n), "bit": np.zeros(n),
             "out_cm": np.full(n, 0.6), "vg_cm": np.full(n, 0.3), "vcm": np.full(n, 0.6),
             "vcmi": np.full(n, 0.3), "vsup": np.full(n, VDD)}
    table.update(strobed(time, table["int_rst"], lambda k: 1e-3, lambda k: True))
    figures, errors = measure.measure_bench(measure.BENCHES["idle"][0], table, VDD)
    assert len(errors) == 1 and "not settled" in errors[0]
    assert "startup_clocks" not in figures and "theta_pct" not in figures
    assert figures["int_rst_clocks"] == 2
    assert figures["wrong_decisions"] == 0


# WAVEFORM FILES

def test_crossings_directions():
    time = np.linspace(0, 4, 4001)
    value = np.sin(2 * np.pi * time)
    rising = measure.crossings(time, value, 0.5, rising=True)
    falling = measure.crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(1 / 12, abs=1e-4)
    assert falling[0] == pytest.approx(5 / 12, abs=1e-4)
    assert len(rising) == len(falling) == 4


def test_step_bench_end_to_end(tmp_path):
    bits = np.array([0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1])
    write_table(tmp_path / "step.dat", step_waveforms(bits, 2.04e-3, 1.96e-3))
    figures = measure.bench_step(measure.read_table(str(tmp_path / "step.dat"),
                                                    ["clk", "y", "sel", "int_rst"]), VDD)
    assert figures["sigma_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["theta_pct"] == pytest.approx(2.0, rel=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    bits = np.array([0, 1] * 6)
    write_table(tmp_path / "step.dat", step_waveforms(bits, 2.1e-3, 1.9e-3))
    assert measure.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "sigma_mv = 2" in out
    assert "theta_pct = 5" in out


def test_missing_file_fails(tmp_path):
    assert measure.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["garbled_row.dat", "short_row.dat", "no_time.dat"])
def test_garbled_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["clk"])


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "step.dat", {"time": [0.0, 1.0], "clk": [0.0, 1.2]})
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "step.dat"), ["clk", "y"])


def test_logic_level_rejects_midrail():
    with pytest.raises(measure.MeasureError):
        measure.logic_level(np.array([0.0, 0.6, 1.2]), VDD)


# POWER-DOWN AND WAKE-UP

def power_down_record(clocks=40, sleep=10.25, wake=15.6, awake=27.0, track_from=30, points=40):
    """A wake bench record: PD high from sleep to wake, INT_RST high through reset, power-down and
    the reset after it, and y equal to x except from sleep until track_from, where it is zero."""
    time = np.linspace(0, clocks * PERIOD, clocks * points + 1)
    cycles = time / PERIOD
    clk = np.where(cycles % 1.0 < 0.5, VDD, 0.0)
    pd = np.where((cycles >= sleep) & (cycles < wake), VDD, 0.0)
    int_rst = np.where((cycles < 2.0) | ((cycles >= sleep) & (cycles < awake + 0.02)), VDD, 0.0)
    x = np.full_like(time, 20e-3)
    y = np.where((cycles >= track_from) | (cycles < sleep), x, 0.0)
    strobes = (cycles % 1.0 > 0.05) & (cycles % 1.0 < 0.5) & (pd == 0)
    preamp = np.where(strobes, np.where(np.floor(cycles) % 2 == 0, 1e-3, -1e-3), 0.0)
    cmp = np.where(np.floor(cycles) % 2 == 0, VDD, 0.0)
    zeros = np.zeros_like(time)
    return {"time": time, "clk": clk, "pd": pd, "int_rst": int_rst, "x": x, "y": y,
            "bit": zeros, "ovl": zeros, "out_cm": zeros + 0.6, "vcm": zeros + 0.6,
            "vg_cm": zeros + 0.3, "vcmi": zeros + 0.3, "phc": np.where(strobes, VDD, 0.0),
            "preamp": preamp, "cmp": cmp}


def test_wake_counts_clocks_from_pd_falling_to_tracking():
    figures = measure.bench_wake(power_down_record(), VDD)
    # samples fall at k + 0.5, so 16.5 is the first after PD falls and 29.5 the last off track
    assert figures["wake_reset_clocks"] == 12
    assert figures["wake_clocks"] == 14
    assert figures["pd_outputs_wrong"] == 0


def test_wake_sees_an_output_left_high_in_power_down():
    table = power_down_record()
    table["bit"] = np.where(table["pd"] > 0, VDD, 0.0)
    assert measure.bench_wake(table, VDD)["pd_outputs_wrong"] == 1


def test_wake_decisions_skip_reset_and_power_down():
    figures = measure.wake_decisions(power_down_record(), VDD)
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_before"] == 8 and figures["decisions_after"] == 12
    table = power_down_record()
    table["cmp"] = VDD - table["cmp"]
    assert measure.wake_decisions(table, VDD)["wrong_decisions"] == 20


def test_power_down_must_rise_once():
    table = power_down_record()
    table["pd"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.bench_wake(table, VDD)


def test_power_down_current_adds_the_pins_in_magnitude():
    time = np.linspace(0, 30 * PERIOD, 30 * 40 + 1)
    clk = np.where((time / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    zeros = np.zeros_like(time)
    table = {"time": time, "clk": clk, "isup": zeros + 30e-9, "irefp": zeros - 5e-9,
             "irefn": zeros + 5e-9, "icm": zeros - 10e-9, "icmi": zeros, "int_rst": zeros + VDD}
    for name in ("bit", "ovl", "gclk", "ph1", "ph2", "ph1e", "ph2e", "phc"):
        table[name] = zeros
    figures = measure.bench_powerdown(table, VDD)
    assert figures["current_na"] == pytest.approx(50.0)
    assert figures["pins_na"] == pytest.approx(20.0)
    assert figures["held_wrong"] == 0
    table["ph2"] = np.where(time > 20 * PERIOD, VDD, 0.0)
    assert measure.bench_powerdown(table, VDD)["held_wrong"] == 1


def test_overload_ovl_reads_the_slope_where_ovl_first_rises():
    time = np.linspace(0, 40 * PERIOD, 40 * 40 + 1)
    cycles = time / PERIOD
    clk = np.where(cycles % 1.0 < 0.5, VDD, 0.0)
    int_rst = np.where(cycles < 2.0, VDD, 0.0)
    x = np.where(cycles > 10, 1.5e-3 * (cycles - 10), 0.0)
    ovl = np.where(cycles > 20.2, VDD, 0.0)
    figures = measure.overload_ovl({"time": time, "clk": clk, "int_rst": int_rst, "x": x,
                                    "ovl": ovl}, VDD)
    assert figures["ovl_slope_sigma_fs"] == pytest.approx(0.75)
