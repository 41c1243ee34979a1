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


def test_command_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "model.coder", case("model_garbled.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
