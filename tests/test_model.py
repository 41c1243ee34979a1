import dataclasses
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import coder  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 1.024e6
SIGMA = 2e-3
F1, F2 = coder.BAND_HZ
THETA_NEAR = (1 + 2 * 320 / FS) / 49    # l = 49 family at 320 Hz and its harmonics up to 3200 Hz
THETA_HIGH = 0.0286                     # l = 35 family at 512 Hz
THETA_CLEAR = 1.01 / 49                 # l = 49 family at 5.1 kHz, out of band
RECORD = 2 ** 20


# HELPERS

def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def case(name):
    return os.path.join(CASES, name)


def budget(theta=None, **changes):
    p = coder.load(case("model_budget.json"))
    if theta is not None:
        changes["c_m2_f"] = 2 * p.c_p1_f / (1 + theta)
    return dataclasses.replace(p, **changes)


def ideal_loop(x, theta, comparator_noise=0.0, seed=1):
    """Noise-free integrator with steps SIGMA (1 +- theta), decoded by its own steps."""
    count = len(x)
    up, down = SIGMA * (1 + theta), SIGMA * (1 - theta)
    threshold = np.asarray(x, dtype=float) - comparator_noise * np.random.default_rng(seed).standard_normal(count)
    bits = coder.modulate(threshold, np.full(count, up), np.full(count, -down))
    return coder.decode(bits, up, down)


def tone_hz(line, theta):
    value = line * (1 - theta) / 2
    return abs(value - round(value)) * FS


def tone_power(line):
    return 2 * SIGMA ** 2 / (math.pi ** 2 * line ** 2)


def odd_nearest(value):
    below = 2 * math.floor((value - 1) / 2) + 1
    return below if value - below <= below + 2 - value else below + 2


def in_band_lines(theta, lines=20000):
    total = 0.0
    for line in range(1, lines):
        if F1 <= tone_hz(line, theta) <= F2:
            total += tone_power(line)
    return total


# IDLE TONES

@pytest.mark.parametrize("theta", [THETA_NEAR, THETA_HIGH])
def test_idle_tones_match_the_line_formulas(theta):
    freq, power = coder.spectrum(ideal_loop(np.zeros(2 ** 19), theta), FS)
    bin_hz = freq[1]
    family = odd_nearest(1 / theta)

    for line in (1, 2, 3, 4, 5, family, 2 * family, 3 * family):
        expected = tone_hz(line, theta)
        centre = int(round(expected / bin_hz))
        peak = centre - 3 + int(np.argmax(power[centre - 3:centre + 4]))
        assert abs(freq[peak] - expected) <= bin_hz, (line, freq[peak], expected)
        measured = power[peak - 5:peak + 6].sum()
        assert measured == near(tone_power(line), 0.2), line


@pytest.mark.parametrize("theta, budgeted", [(THETA_NEAR, 5.2e-10), (THETA_HIGH, 1.0e-9)])
def test_idle_tones_in_band_against_budget(theta, budgeted):
    measured = coder.band_power(ideal_loop(np.zeros(2 ** 19), theta), FS)
    assert measured == near(in_band_lines(theta), 0.05)
    assert measured == near(budgeted, 0.1)


# GRANULAR NOISE

def test_white_granular_error():
    # A white error of variance v puts v 2 (F2 - F1) / fs in the band. Uniform in
    # +-sigma (v = sigma^2 / 3) sits 70.1 dB below the 800 Hz full scale, and a
    # binary +-sigma error (v = sigma^2) three times higher.
    rng = np.random.default_rng(3)
    share = 2 * (F2 - F1) / FS
    full_scale = SIGMA * FS / (2 * math.pi * 800)

    uniform = coder.band_power(rng.uniform(-SIGMA, SIGMA, 2 ** 20), FS)
    assert uniform == near(SIGMA ** 2 / 3 * share, 0.08)
    assert 10 * math.log10(full_scale ** 2 / 2 / uniform) == pytest.approx(70.1, abs=0.3)

    binary = coder.band_power(SIGMA * rng.choice([-1.0, 1.0], 2 ** 20), FS)
    assert binary == near(SIGMA ** 2 * share, 0.08)


# COMPARATOR NOISE

@pytest.mark.parametrize("noise, budgeted", [(150e-6, 2.1e-9), (80e-6, 1.1e-9)])
def test_comparator_noise_in_band(noise, budgeted):
    # At idle the decisions near the threshold lie on a lattice of pitch
    # 2 theta sigma, crossed once in 1/theta clocks. A decision at y that noise of
    # s rms flips makes a one-clock pulse of 2 sigma sign(y) in the decoded output,
    # and the pulses of one crossing add. Averaged over the lattice phase, each
    # clock carries a variance 4 sigma s I, with I = integral over t > 0 of
    # Q(t)(1 - Q(t)) = 1 / (2 sqrt(pi)). In band that gives
    # P = 4 sigma s (F2 - F1) / (sqrt(pi) fs), 1.37e-5 V2 a volt rms at 2 mV.
    p = budget(THETA_CLEAR, comparator_noise_v=noise)
    sigma = coder.step_mv(p) * 1e-3
    measured = coder.band_power(coder.simulate(p, np.zeros(RECORD), 1, {"comparator"}), FS)
    expected = 4 * sigma * noise * (F2 - F1) / (math.sqrt(math.pi) * FS)
    assert measured == near(expected, 0.1)
    assert measured == near(budgeted, 0.1)


# ACCUMULATED NOISE

def test_noise_terms_per_clock():
    p = budget()
    loop = coder.loop_terms(p)
    count = 2 ** 18
    kt = coder.BOLTZMANN * p.temp_k
    gain = 1 + p.c_vg_f / p.c_i_f

    def terms(source):
        streams = [np.random.default_rng(seed) for seed in (11, 12, 13, 14)]
        return coder.noise_terms(p, loop, count, streams, {source})

    ktc = terms("parcel_ktc")
    assert np.var(ktc.rise) == near(4 * kt * p.c_p1_f / p.c_i_f ** 2, 0.02)
    assert np.var(ktc.fall) == near(4 * kt * (p.c_p1_f + p.c_m2_f) / p.c_i_f ** 2, 0.02)
    assert not ktc.decision.any()

    white = terms("ota_white")
    assert np.var(white.rise) == near(p.ota_sampled_v2 * (p.c_p1_f / p.c_i_f) ** 2, 0.02)
    assert np.var(white.fall) == near(p.ota_sampled_v2 * ((p.c_p1_f + p.c_m2_f) / p.c_i_f) ** 2, 0.02)

    # 1/f enters integrated by the switched parcels and directly at the comparator
    slow = terms("ota_flicker")
    assert np.allclose(slow.rise * p.c_i_f / p.c_p1_f, slow.decision / gain)
    assert np.allclose(slow.fall * p.c_i_f / (p.c_p1_f + p.c_m2_f), slow.decision / gain)
    flicker = coder.flicker(np.random.default_rng(5), 2 ** 20, FS, p.ota_flicker_v2)
    assert coder.band_power(flicker, FS) == near(p.ota_flicker_v2 * math.log(F2 / F1), 0.05)

    comparator = terms("comparator")
    assert np.std(comparator.decision) == near(p.comparator_noise_v, 0.01)
    assert not comparator.rise.any()


# Noise charge is integrated once and never seen by the decoder, so a white
# variance q per clock gives q fs (1/F1 - 1/F2) / (2 pi^2) = 158 q in band.
# The noise is raised 100 times so that idle tones spread by it stay below 2%.

ACCUMULATION = FS * (1 / F1 - 1 / F2) / (2 * math.pi ** 2)


def accumulated(p, source, seeds=range(1, 7)):
    return np.mean([coder.band_power(coder.simulate(p, np.zeros(RECORD), seed, {source}), FS)
                    for seed in seeds])


def test_parcel_ktc_accumulates():
    p = budget(THETA_CLEAR, temp_k=100 * 358.15)
    ones = (1 + THETA_CLEAR) / 2
    per_clock = 4 * coder.BOLTZMANN * p.temp_k * (p.c_p1_f + ones * p.c_m2_f) / p.c_i_f ** 2
    assert ACCUMULATION == pytest.approx(158, abs=0.5)
    assert accumulated(p, "parcel_ktc") == near(ACCUMULATION * per_clock, 0.1)


def test_ota_sampled_noise_accumulates():
    p = budget(THETA_CLEAR, ota_sampled_v2=4e-6)
    ones = (1 + THETA_CLEAR) / 2
    gain_squared = ((1 - ones) * p.c_p1_f ** 2 + ones * (p.c_p1_f + p.c_m2_f) ** 2) / p.c_i_f ** 2
    expected = ACCUMULATION * p.ota_sampled_v2 * gain_squared
    assert accumulated(p, "ota_white") == near(expected, 0.1)


def test_ota_flicker_noise_in_band():
    # The 1/f noise enters twice: integrated, with the mean switched capacitance a
    # over C_I, and directly at the output with the gain g = 1 + C_vg/C_I. In band
    # K (g^2 ln(F2/F1) + (a fs / 2 pi)^2 (1/F1^2 - 1/F2^2) / 2) = 12.2 K at the
    # budget's capacitors. The budget's 9.6 K is the integrated term alone with
    # the -2 parcel on half the clocks (9.8 K here with 25/49).
    p = budget(THETA_CLEAR, ota_flicker_v2=2e-9)
    ones = (1 + THETA_CLEAR) / 2
    mean_gain = (p.c_p1_f + ones * p.c_m2_f) / p.c_i_f
    integrated = (mean_gain * FS / (2 * math.pi)) ** 2 * (1 / F1 ** 2 - 1 / F2 ** 2) / 2
    direct = (1 + p.c_vg_f / p.c_i_f) ** 2 * math.log(F2 / F1)
    assert integrated == pytest.approx(9.8, abs=0.1)
    assert integrated + direct == pytest.approx(12.2, abs=0.1)
    assert accumulated(p, "ota_flicker") == near(p.ota_flicker_v2 * (integrated + direct), 0.1)


# STEP AND OVERLOAD

def test_step_and_theta_from_the_capacitors():
    ideal = budget(ota_gain=1e12)
    assert coder.step_mv(ideal) == near(49 * 9.8e-15 * 0.25 / 60e-12 * 1e3, 1e-6)
    assert coder.theta_pct(ideal) == near(100 / 49, 1e-6)

    # Finite gain costs about (1 + (C_vg + C_P1 + C_M2/2) / C_I) / A of the step
    p = budget()
    loss = 1 - coder.step_mv(p) / coder.step_mv(ideal)
    expected = (1 + (p.c_vg_f + p.c_p1_f + p.c_m2_f / 2) / p.c_i_f) / p.ota_gain
    assert loss == near(expected, 0.01)


def test_leak_moves_theta_within_budget_at_full_swing():
    p = budget()
    loop = coder.loop_terms(p)
    swing = 0.45
    up = loop.up - (1 - loop.keep_up) * swing
    down = loop.down + (1 - loop.keep_down) * swing
    shift = 100 / 49 - 100 * (up - down) / (up + down)
    assert 0.05 < shift < 0.2
    assert 1 - loop.keep_down == near((p.c_p1_f + p.c_m2_f) / (p.ota_gain * p.c_i_f), 0.02)


def test_unit_mismatch_spreads_theta_as_budgeted():
    # theta = 2P/M - 1 with P the 50 units of the +1 parcels and M the 98 of the
    # -2 parcels, both sides, so sigma_theta = m sqrt(4*50/98^2 + 4*50^2*98/98^4),
    # 0.071 % at 0.4 % a unit.
    p = budget()
    thetas = []
    for seed in range(400):
        loop = coder.loop_terms(p, np.random.default_rng(seed))
        thetas.append(100 * (loop.up - loop.down) / (loop.up + loop.down))
    expected = 100 * p.unit_mismatch * math.sqrt(4 * 50 / 98 ** 2 + 4 * 50 ** 2 * 98 / 98 ** 4)
    assert expected == pytest.approx(0.071, abs=0.001)
    assert np.std(thetas) == near(expected, 0.15)
    assert np.mean(thetas) == pytest.approx(coder.theta_pct(p), abs=0.01)


@pytest.mark.parametrize("ratio, tracks", [(0.95, True), (1.25, False)])
def test_slope_overload(ratio, tracks):
    full_scale = SIGMA * FS / (2 * math.pi * 800)
    x = ratio * full_scale * np.sin(2 * math.pi * 800 * np.arange(2560) / FS)
    error = np.max(np.abs(ideal_loop(x, 1 / 49) - x))
    if tracks:
        assert error < 3 * SIGMA
    else:
        assert error > 10 * SIGMA


# TRANSFER CHARGE AND OFFSET

def test_planted_transfer_charge_moves_theta_alone():
    # With an ideal OTA, up = (P + q)/C_I and down = (M - P - q)/C_I over the
    # parcels' charges P and M, so theta = (2P - M + 2q)/M and the mean step M/2C_I
    # is left alone. 0.1 fC raises theta by 2q/M = 0.0833 points.
    ideal = budget(ota_gain=1e12)
    charged = dataclasses.replace(ideal, transfer_charge_c=0.1e-15)
    parcels = 2 * ideal.c_m2_f * ideal.vref_v
    assert coder.theta_pct(charged) - coder.theta_pct(ideal) == near(100 * 2 * 0.1e-15 / parcels, 1e-6)
    assert 100 * 2 * 0.1e-15 / parcels == pytest.approx(0.0833, abs=1e-4)
    assert coder.step_mv(charged) == near(coder.step_mv(ideal), 1e-9)


def test_transfer_charge_from_the_steps():
    p = budget()
    sigma = coder.step_mv(p) * 1e-3

    # Steps of the model's own mean: theta comes out exactly
    q = coder.transfer_charge(p, sigma * 1.0211, sigma * 0.9789)
    charged = dataclasses.replace(p, transfer_charge_c=q, theta_transistor_pct=2.11)
    assert coder.theta_pct(charged) == near(2.11, 1e-6)
    assert coder.theta_error_pct(charged) == pytest.approx(0, abs=1e-6)
    assert q > 0

    # Transistor steps 1% larger: the difference of the steps is matched over the
    # model's own mean step, so theta reads 1% high
    q = coder.transfer_charge(p, 1.01 * sigma * 1.0211, 1.01 * sigma * 0.9789)
    charged = dataclasses.replace(p, transfer_charge_c=q, theta_transistor_pct=2.11)
    assert coder.theta_pct(charged) == near(2.11 * 1.01, 1e-6)
    assert coder.theta_error_pct(charged) == near(1.0, 1e-5)

    # A smaller transistor theta takes charge of the other sign
    assert coder.transfer_charge(p, sigma * 1.015, sigma * 0.985) < 0


@pytest.mark.parametrize("up, down", [(0.0, 2e-3), (2e-3, -1e-3), (float("nan"), 2e-3)])
def test_transfer_charge_refuses_bad_steps(up, down):
    with pytest.raises(ValueError):
        coder.transfer_charge(budget(), up, down)


def test_offset_moves_theta_as_budgeted():
    # An offset v takes (P + M/2) v from the up step less the down step and adds
    # M v/2 to their sum, both sides summed, so theta = ((2P - M) vref - (P + M/2) v)
    # / (M (vref + v/2)): 0.41 points lower per mV with the budget's parcels (0.40 in
    # design review D1).
    p = budget(ota_gain=1e12)
    charge_p1, charge_m2, vref, offset = 2 * p.c_p1_f, 2 * p.c_m2_f, p.vref_v, 1e-3
    expected = 100 * ((2 * charge_p1 - charge_m2) * vref - (charge_p1 + charge_m2 / 2) * offset) / (
        charge_m2 * (vref + offset / 2))
    shifted = coder.asymmetry_pct(coder.loop_terms(p, offset_v=offset))
    assert shifted == near(expected, 1e-6)
    assert shifted - coder.theta_pct(p) == pytest.approx(-0.407, abs=0.001)


def test_offset_draws_spread_theta():
    p = budget(ota_gain=1e12, unit_mismatch=0.0, ota_offset_v=0.5e-3)
    thetas = [coder.asymmetry_pct(coder.drawn_loop(p, seed)[0]) for seed in range(1, 401)]
    assert np.std(thetas) == near(0.407 * 0.5, 0.1)
    assert np.mean(thetas) == pytest.approx(coder.theta_pct(p), abs=0.02)

    # The offset has its own stream, so the units draw alike with it on or off
    with_offset = coder.drawn_loop(budget(), 3)[0]
    without = coder.drawn_loop(budget(), 3, coder.SOURCES - {"ota_offset"})[0]
    assert with_offset.c_p1 == without.c_p1 and with_offset.c_m2 == without.c_m2
    assert with_offset.up != without.up


def test_unknown_source_fails():
    with pytest.raises(ValueError):
        coder.drawn_loop(budget(), 1, {"mismatch", "offset"})


# MISMATCH DRAWS

@pytest.mark.parametrize("values, worst", [([78.2, 77.1, 79.0], 1), ([79.0, 77.1, 78.2], 1),
                                           ([77.1, 78.2], 0), ([78.2, 77.1], 1), ([80.0], 0)])
def test_worst_draw(values, worst):
    assert coder.worst_draw(values) == worst


@pytest.mark.parametrize("values", [[], [78.0, float("nan")], [float("inf"), 78.0]])
def test_worst_draw_refuses(values):
    with pytest.raises(ValueError):
        coder.worst_draw(values)


@pytest.mark.parametrize("amplitudes", [(1e-3, 0.3e-3), (0.3e-3, 1e-3)])
def test_largest_line(amplitudes):
    clock = np.arange(2 ** 18)
    x = sum(a * np.sin(2 * math.pi * f * clock / FS + 0.3)
            for a, f in zip(amplitudes, (1013.0, 2477.0)))
    x += 5e-3 * np.sin(2 * math.pi * 9000.0 * clock / FS)      # out of band
    assert coder.largest_line(x, FS) == near(max(amplitudes) ** 2 / 2, 0.01)


def test_draw_figures_pick_the_worst(monkeypatch):
    # Seed s gives a white floor of variance v_s and, with the noise off, a line of
    # amplitude a_s, so each worst figure and its seed are known.
    p = budget()
    variance = {1: 1e-7, 2: 4e-7, 3: 2e-7}
    amplitude = {1: 2e-4, 2: 1e-4, 3: 5e-4}
    clocks = 2 ** 18

    def fake(p, x, seed=1, sources=coder.SOURCES):
        if set(sources) == coder.STATIC:
            return amplitude[seed] * np.sin(2 * math.pi * 1013.0 * np.arange(len(x)) / FS)
        return np.random.default_rng(seed).normal(0, math.sqrt(variance[seed]), len(x))

    monkeypatch.setattr(coder, "simulate", fake)
    result = coder.draw_figures(p, 3, clocks)
    full_scale = coder.full_scale_v(p) ** 2 / 2
    assert result["idle_noise_worst_seed"] == 2
    assert result["idle_noise_worst_db"] == pytest.approx(
        10 * math.log10(full_scale / (4e-7 * 2 * (F2 - F1) / FS)), abs=0.2)
    assert result["idle_tone_worst_seed"] == 3
    assert result["idle_tone_worst_db"] == pytest.approx(10 * math.log10(full_scale / (5e-4 ** 2 / 2)), abs=0.05)


def test_draws_include_the_mismatch_of_each_seed():
    p = budget()
    result = coder.draw_figures(p, 4, 2 ** 16)
    thetas = [coder.asymmetry_pct(coder.drawn_loop(p, seed)[0]) for seed in range(1, 5)]
    assert result["theta_draw_min_pct"] == min(thetas)
    assert result["theta_draw_max_pct"] == max(thetas)
    assert result["theta_draw_min_pct"] < coder.theta_pct(p) < result["theta_draw_max_pct"]


# OVERLOAD CURVE

@pytest.mark.parametrize("freq", [1600.0, 3400.0])
def test_largest_sine_follows_the_slope(freq):
    # Above the swing's corner a sine overloads at sigma fs/(2 pi f), set by the
    # down step sigma (1 - theta), which the 2.5 sigma tracking margin lifts a little.
    p = budget(ota_gain=1e12)
    sigma = coder.step_mv(p) * 1e-3
    limit = sigma * FS / (2 * math.pi * freq)
    assert coder.largest_sine_v(p, freq) / limit == pytest.approx(1.0, abs=0.1)


def test_largest_sine_is_the_swing_at_low_frequency():
    p = budget(ota_gain=1e12)
    assert coder.largest_sine_v(p, 300.0) == coder.SWING_V


@pytest.mark.parametrize("freq", [0.0, -100.0, float("nan")])
def test_largest_sine_refuses_bad_frequency(freq):
    with pytest.raises(ValueError):
        coder.largest_sine_v(budget(), freq)


# PARAMETER FILES AND COMMAND

@pytest.mark.parametrize("name", ["model_missing_key.json", "model_unknown_key.json", "model_garbled.json",
                                  "model_text_value.json", "model_negative_gain.json"])
def test_bad_parameter_file_raises(name):
    with pytest.raises(ValueError):
        coder.load(case(name))


def test_figures_against_a_white_floor(monkeypatch):
    # With the loop replaced by the input plus a white floor of variance v, idle
    # noise is the full scale power over v 2 (F2 - F1) / fs, and the 800 Hz SNR
    # is a quarter of that power over the floor outside the tone's guard bins.
    p = budget()
    variance = 1e-6
    monkeypatch.setattr(coder, "simulate", lambda p, x, seed=1: x + np.random.default_rng(seed).normal(
        0, math.sqrt(variance), len(x)))
    result = coder.figures(p)

    full_scale = coder.step_mv(p) * 1e-3 * FS / (2 * math.pi * 800)
    guard_hz = (2 * coder.TONE_GUARD_BINS + 1) * FS / coder.CLOCKS
    idle = 10 * math.log10(full_scale ** 2 / 2 / (variance * 2 * (F2 - F1) / FS))
    snr = 10 * math.log10((full_scale / 2) ** 2 / 2 / (variance * 2 * (F2 - F1 - guard_hz) / FS))
    assert result["idle_noise_db"] == pytest.approx(idle, abs=0.3)
    assert result["snr_800_db"] == pytest.approx(snr, abs=0.3)


def test_command_prints_the_figures():
    result = subprocess.run([sys.executable, "-m", "model.coder", case("model_budget.json")],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["idle_noise_db", "snr_800_db", "step_mv", "step_error_pct"]
    assert float(figures["step_mv"]) == pytest.approx(1.9998, abs=1e-4)
    assert float(figures["step_error_pct"]) == pytest.approx(0.0097, abs=1e-3)


def test_command_prints_the_draws(tmp_path, monkeypatch):
    p = coder.load(case("model_budget.json"))
    result = subprocess.run([sys.executable, "-c",
                             "import sys; from model import coder; coder.DRAW_CLOCKS = 2 ** 16; "
                             "sys.exit(coder.main(sys.argv))", case("model_budget.json"), "--draws", "3"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures)[:4] == ["idle_noise_db", "snr_800_db", "step_mv", "step_error_pct"]
    assert float(figures["theta_pct"]) == pytest.approx(coder.theta_pct(p), abs=1e-4)
    assert float(figures["theta_error_pct"]) == pytest.approx(coder.theta_error_pct(p), abs=1e-4)
    for name in ("idle_noise_worst_db", "idle_tone_worst_db"):
        assert 40 < float(figures[name]) < 120
    assert float(figures["idle_noise_worst_seed"]) in (1, 2, 3)


@pytest.mark.parametrize("arguments", [["--draws", "-1"], ["--draws", "three"]])
def test_command_refuses_bad_draws(arguments):
    result = subprocess.run([sys.executable, "-m", "model.coder", case("model_budget.json")] + arguments,
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "model.coder", case("model_garbled.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
