import dataclasses
import json
import math
import sys

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
BAND_HZ = (300.0, 3400.0)
TONE_HZ = 800.0
CLOCKS = 2 ** 22             # 4.1 s at 1.024 MHz, 0.24 Hz bins
TONE_GUARD_BINS = 8          # signal bins left out of the noise, window main lobe is 4

SOURCES = frozenset({"mismatch", "parcel_ktc", "ota_white", "ota_flicker", "comparator"})

POSITIVE = ("temp_k", "fs_hz", "vref_v", "c_p1_f", "c_m2_f", "c_i_f", "ota_gain",
            "step_transistor_mv")
NON_NEGATIVE = ("c_vg_f", "unit_mismatch", "ota_sampled_v2", "ota_flicker_v2",
                "comparator_noise_v")
SIGNED = ("theta_transistor_pct",)


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temp_k: float
    fs_hz: float
    vref_v: float
    c_p1_f: float
    c_m2_f: float
    c_i_f: float
    c_vg_f: float
    unit_mismatch: float
    ota_gain: float
    ota_sampled_v2: float
    ota_flicker_v2: float
    comparator_noise_v: float
    step_transistor_mv: float
    theta_transistor_pct: float


@dataclasses.dataclass(frozen=True)
class Loop:
    up: float                # y rise on a zero bit, V differential
    down: float              # y fall on a one bit
    keep_up: float           # fraction of y kept across a zero-bit transfer
    keep_down: float
    c_p1: float              # one side, mean of the two sides
    c_m2: float


# PARAMETER FILE

def load(path):
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected one JSON object")

    # Keys
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{path}: unknown {', '.join(unknown)}")

    # Values
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"{path}: corner must be a name")
    values = {"corner": data["corner"]}
    for name in POSITIVE + NON_NEGATIVE + SIGNED:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {value!r} is not a number")
        if name in POSITIVE and value <= 0:
            raise ValueError(f"{path}: {name} = {value} must be positive")
        if name in NON_NEGATIVE and value < 0:
            raise ValueError(f"{path}: {name} = {value} must not be negative")
        values[name] = float(value)

    if values["c_m2_f"] <= values["c_p1_f"]:
        raise ValueError(f"{path}: c_m2_f must exceed c_p1_f, or a one bit would not step down")
    return Parameters(**values)


# CHARGE TRANSFER

def loop_terms(p, rng=None):
    """Steps and leak of the integrator, with one mismatch draw of the units when rng is given."""
    units_p1, units_m2 = 25, 49
    if rng is None:
        p1_sides = np.full(2, p.c_p1_f)
        m2_sides = np.full(2, p.c_m2_f)
    else:
        p1_sides = p.c_p1_f / units_p1 * (1 + p.unit_mismatch * rng.standard_normal((2, units_p1))).sum(axis=1)
        m2_sides = p.c_m2_f / units_m2 * (1 + p.unit_mismatch * rng.standard_normal((2, units_m2))).sum(axis=1)
    c_p1 = p1_sides.mean()
    c_m2 = m2_sides.mean()

    # Charge balance at one virtual ground, which sits at -y/A. The parcels leave
    # with their share of it at the end of PH2, so y leaks and the step loses gain.
    held = p.c_i_f * (1 + 1 / p.ota_gain) + p.c_vg_f / p.ota_gain
    total_up = held + c_p1 / p.ota_gain
    total_down = held + (c_p1 + c_m2) / p.ota_gain

    return Loop(
        up=p1_sides.sum() * p.vref_v / total_up,
        down=(m2_sides.sum() - p1_sides.sum()) * p.vref_v / total_down,
        keep_up=held / total_up,
        keep_down=held / total_down,
        c_p1=c_p1,
        c_m2=c_m2,
    )


def step_mv(p):
    loop = loop_terms(p)
    return 1e3 * (loop.up + loop.down) / 2


def theta_pct(p):
    loop = loop_terms(p)
    return 100 * (loop.up - loop.down) / (loop.up + loop.down)


def full_scale_v(p):
    return step_mv(p) * 1e-3 * p.fs_hz / (2 * math.pi * TONE_HZ)


# LOOP AND DECODER

def modulate(threshold, rise, fall, keep_up=1.0, keep_down=1.0):
    """Bits of the loop: one when y exceeds threshold[n], then y steps by fall[n], else by rise[n]."""
    y = 0.0
    bits = bytearray(len(threshold))
    for n, (level, up, down) in enumerate(zip(threshold.tolist(), rise.tolist(), fall.tolist())):
        if y > level:
            bits[n] = 1
            y = y * keep_down + down
        else:
            y = y * keep_up + up
    return np.frombuffer(bytes(bits), dtype=np.uint8)


def decode(bits, up, down):
    steps = np.where(bits == 1, -down, up)
    return np.concatenate(([0.0], np.cumsum(steps)[:-1]))


def flicker(rng, count, fs_hz, k_v2):
    """Seeded noise of one-sided density k_v2/f, shaped in the frequency domain."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    freq = np.fft.rfftfreq(count, 1 / fs_hz)
    shape = np.zeros_like(freq)
    shape[1:] = np.sqrt(fs_hz * k_v2 / (2 * freq[1:]))
    return np.fft.irfft(spectrum * shape, count)


@dataclasses.dataclass(frozen=True)
class Noise:
    rise: np.ndarray         # added to y on a zero bit, V
    fall: np.ndarray         # added to y on a one bit
    decision: np.ndarray     # added to y at the comparator


def noise_terms(p, loop, count, streams, sources):
    ktc_rng, white_rng, flicker_rng, comparator_rng = streams
    rise = np.zeros(count)
    fall = np.zeros(count)
    decision = np.zeros(count)

    # Parcel kT/C: each side samples twice a clock, and the -2 parcel only on one bits
    if "parcel_ktc" in sources:
        kt = BOLTZMANN * p.temp_k
        draw = ktc_rng.standard_normal(count)
        rise += math.sqrt(4 * kt * loop.c_p1) / p.c_i_f * draw
        fall += math.sqrt(4 * kt * (loop.c_p1 + loop.c_m2)) / p.c_i_f * draw

    # OTA noise at the virtual ground, carried into C_I by the parcels switched that clock
    ota = np.zeros(count)
    if "ota_white" in sources:
        ota += math.sqrt(p.ota_sampled_v2) * white_rng.standard_normal(count)
    if "ota_flicker" in sources:
        slow = flicker(flicker_rng, count, p.fs_hz, p.ota_flicker_v2)
        ota += slow

        # The 1/f part also stands at the output in PH1 as an offset would, with
        # the noise gain 1 + C_vg/C_I, so the comparator sees it directly. The
        # white part seen at the decision is left to comparator_noise_v (estimate).
        decision += (1 + p.c_vg_f / p.c_i_f) * slow
    rise += loop.c_p1 / p.c_i_f * ota
    fall += (loop.c_p1 + loop.c_m2) / p.c_i_f * ota

    if "comparator" in sources:
        decision += p.comparator_noise_v * comparator_rng.standard_normal(count)
    return Noise(rise, fall, decision)


def simulate(p, x, seed=1, sources=SOURCES):
    """Decoded output of the coder for input x (V differential), one sample a clock."""
    unknown = set(sources) - SOURCES
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}")
    mismatch_rng, *streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(5)]

    loop = loop_terms(p, mismatch_rng if "mismatch" in sources else None)
    noise = noise_terms(p, loop, len(x), streams, sources)
    bits = modulate(np.asarray(x, dtype=float) - noise.decision, loop.up + noise.rise, -loop.down + noise.fall,
                    loop.keep_up, loop.keep_down)
    return decode(bits, loop.up, loop.down)


# SPECTRUM

def spectrum(samples, fs_hz):
    """One-sided power in each bin, V2, so that a band's bins sum to its power."""
    count = len(samples)
    samples = signal.detrend(np.asarray(samples, dtype=float), type="linear")
    window = signal.windows.blackmanharris(count, sym=False)
    power = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (count * np.sum(window ** 2))
    return np.fft.rfftfreq(count, 1 / fs_hz), power


def band_power(samples, fs_hz, band=BAND_HZ):
    freq, power = spectrum(samples, fs_hz)
    inside = (freq >= band[0]) & (freq <= band[1])
    return power[inside].sum()


# FIGURES
# Estimates: the noise inputs come from .noise runs, the OTA gain is taken as
# constant over the swing, kT/C assumes full settling in both phases, and the OTA
# offset, C_I mismatch and comparator offset are left out. The 1/f sequence
# holds no power below one over the record.

def below_full_scale_db(p, power):
    """How far an in-band power lies below the 800 Hz full-scale sine, in dB."""
    return 10 * math.log10(full_scale_v(p) ** 2 / 2 / power)


def sine_snr_db(p, amplitude, seed=1):
    """In-band SNR of an 800 Hz sine of the given peak amplitude, V differential."""
    clock = np.arange(CLOCKS)
    decoded = simulate(p, amplitude * np.sin(2 * math.pi * TONE_HZ * clock / p.fs_hz), seed)
    freq, power = spectrum(decoded, p.fs_hz)
    tone = np.abs(freq - TONE_HZ) <= TONE_GUARD_BINS * freq[1]
    inside = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1]) & ~tone
    return 10 * math.log10(power[tone].sum() / power[inside].sum())


def figures(p, seed=1):
    sigma_mv = step_mv(p)
    idle = simulate(p, np.zeros(CLOCKS), seed)
    return {
        "idle_noise_db": below_full_scale_db(p, band_power(idle, p.fs_hz)),
        "snr_800_db": sine_snr_db(p, full_scale_v(p) / 2, seed),   # 6 dB below overload
        "step_mv": float(sigma_mv),
        "step_error_pct": float(100 * abs(sigma_mv - p.step_transistor_mv) / p.step_transistor_mv),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.coder parameters.json", file=sys.stderr)
        return 2
    try:
        result = figures(load(argv[1]))
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
