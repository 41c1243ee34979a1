import argparse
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
LOBE_BINS = 4                # half width of the window's main lobe
DRAWS = 30
DRAW_CLOCKS = 2 ** 20        # worst draw within a few tenths of a dB of 2^22 (doc/draw_record.txt)

SOURCES = frozenset({"mismatch", "ota_offset", "parcel_ktc", "ota_white", "ota_flicker", "comparator"})
STATIC = frozenset({"mismatch", "ota_offset"})

POSITIVE = ("temp_k", "fs_hz", "vref_v", "c_p1_f", "c_m2_f", "c_i_f", "ota_gain",
            "step_transistor_mv", "theta_transistor_pct")
NON_NEGATIVE = ("c_vg_f", "unit_mismatch", "ota_offset_v", "ota_sampled_v2", "ota_flicker_v2",
                "comparator_noise_v")
SIGNED = ("transfer_charge_c",)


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
    ota_offset_v: float          # sigma, input-referred, differential
    transfer_charge_c: float     # charge into C_I beyond the parcels, every transfer, both sides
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

def loop_terms(p, rng=None, offset_v=0.0):
    """Steps and leak of the integrator, with one mismatch draw of the units when rng is given
    and an OTA offset of offset_v (V, VGP - VGN)."""
    units_p1, units_m2 = 25, 49
    if rng is None:
        p1_sides = np.full(2, p.c_p1_f)
        m2_sides = np.full(2, p.c_m2_f)
    else:
        p1_sides = p.c_p1_f / units_p1 * (1 + p.unit_mismatch * rng.standard_normal((2, units_p1))).sum(axis=1)
        m2_sides = p.c_m2_f / units_m2 * (1 + p.unit_mismatch * rng.standard_normal((2, units_m2))).sum(axis=1)
    c_p1 = p1_sides.mean()
    c_m2 = m2_sides.mean()
    held, total_up, total_down = charge_totals(p, c_p1, c_m2)

    # Charge into C_I, both sides summed. A top plate leaves VCMI for a virtual
    # ground offset by v/2, so every parcel switched in takes C v/2 a side with it.
    p1_charge = p1_sides.sum() * (p.vref_v - offset_v / 2)
    m2_charge = m2_sides.sum() * (p.vref_v + offset_v / 2)

    return Loop(
        up=(p1_charge + p.transfer_charge_c) / total_up,
        down=(m2_charge - p1_charge - p.transfer_charge_c) / total_down,
        keep_up=held / total_up,
        keep_down=held / total_down,
        c_p1=c_p1,
        c_m2=c_m2,
    )


def charge_totals(p, c_p1, c_m2):
    """Capacitance that holds y through PH2, and the totals that share the charge on a zero and a
    one bit."""
    # Charge balance at one virtual ground, which sits at -y/A. The parcels leave
    # with their share of it at the end of PH2, so y leaks and the step loses gain.
    held = p.c_i_f * (1 + 1 / p.ota_gain) + p.c_vg_f / p.ota_gain
    return held, held + c_p1 / p.ota_gain, held + (c_p1 + c_m2) / p.ota_gain


def transfer_charge(p, up_v, down_v):
    """The charge each transfer adds beyond the parcels, such that the up step less the down step
    is the transistors' up_v - down_v.

    The charge is taken as one value of one sign for both bits, so that it moves θ and leaves the
    mean step to the parcels.
    """
    if not (up_v > 0 and down_v > 0):
        raise ValueError(f"steps of {up_v} and {down_v} V: both must be positive")
    parcels = loop_terms(dataclasses.replace(p, transfer_charge_c=0.0))
    _, total_up, total_down = charge_totals(p, p.c_p1_f, p.c_m2_f)
    excess = (up_v - down_v) - (parcels.up - parcels.down)
    return excess / (1 / total_up + 1 / total_down)


def step_mv(p):
    loop = loop_terms(p)
    return 1e3 * (loop.up + loop.down) / 2


def asymmetry_pct(loop):
    return 100 * (loop.up - loop.down) / (loop.up + loop.down)


def theta_pct(p):
    return asymmetry_pct(loop_terms(p))


def theta_error_pct(p):
    """The model's θ against the transistors', in % of the transistors'."""
    return 100 * abs(theta_pct(p) - p.theta_transistor_pct) / p.theta_transistor_pct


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


def drawn_loop(p, seed, sources=SOURCES):
    """Loop terms with the units' mismatch and the OTA's offset that seed draws, and the streams
    of the noise sources."""
    unknown = set(sources) - SOURCES
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}")
    mismatch_rng, *streams, offset_rng = [np.random.default_rng(child)
                                          for child in np.random.SeedSequence(seed).spawn(6)]
    offset = p.ota_offset_v * offset_rng.standard_normal() if "ota_offset" in sources else 0.0
    return loop_terms(p, mismatch_rng if "mismatch" in sources else None, offset), streams


def simulate(p, x, seed=1, sources=SOURCES):
    """Decoded output of the coder for input x (V differential), one sample a clock."""
    loop, streams = drawn_loop(p, seed, sources)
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


def largest_line(samples, fs_hz, band=BAND_HZ):
    """Power of the strongest line in band, the window's main lobe summed around each bin."""
    freq, power = spectrum(samples, fs_hz)
    lobe = np.convolve(power, np.ones(2 * LOBE_BINS + 1), mode="same")
    inside = (freq >= band[0]) & (freq <= band[1])
    return lobe[inside].max()


# FIGURES
# Estimates: the noise inputs come from .noise runs, the OTA gain is taken as
# constant over the swing, kT/C assumes full settling in both phases, and C_I
# mismatch and the comparator's offset are left out. The OTA offset is drawn from
# the kit's device mismatch and the transistors' operating point, with the
# systematic part in the transfer charge. The 1/f sequence holds no power below
# one over the record.

def below_full_scale_db(p, power):
    """How far an in-band power lies below the 800 Hz full-scale sine, in dB."""
    if not power > 0:
        raise ValueError(f"an in-band power of {power} V2 has no level")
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


def theta_figures(p):
    return {"theta_pct": theta_pct(p), "theta_error_pct": theta_error_pct(p)}


# MISMATCH DRAWS

def worst_draw(below_db):
    """Index of the draw whose level lies least far below full scale."""
    if len(below_db) == 0:
        raise ValueError("no draws")
    if not all(math.isfinite(value) for value in below_db):
        raise ValueError("a draw has no finite level")
    return int(np.argmin(below_db))


def draw_figures(p, count=DRAWS, clocks=DRAW_CLOCKS):
    """Idle noise and the strongest in-band idle line over seeded draws of unit mismatch and OTA
    offset, seeds 1 to count, each draw also with its own noise."""
    noise, lines, thetas = [], [], []
    for seed in range(1, count + 1):
        idle = simulate(p, np.zeros(clocks), seed)
        noise.append(below_full_scale_db(p, band_power(idle, p.fs_hz)))

        # Lines are read with the noise sources off, which would only dither them, so
        # the figure bounds the draw's tones and does not depend on the bin width.
        quiet = simulate(p, np.zeros(clocks), seed, STATIC)
        lines.append(below_full_scale_db(p, largest_line(quiet, p.fs_hz)))
        thetas.append(asymmetry_pct(drawn_loop(p, seed)[0]))

    worst = worst_draw(noise)
    return {
        "idle_noise_worst_db": noise[worst],
        "idle_noise_worst_seed": worst + 1,
        "idle_tone_worst_db": lines[worst_draw(lines)],
        "idle_tone_worst_seed": worst_draw(lines) + 1,
        "theta_draw_min_pct": min(thetas),
        "theta_draw_max_pct": max(thetas),
    }


# OVERLOAD

SWING_V = 0.45               # output swing, differential peak
TRACK_LIMIT = 2.5            # tracking error in steps, as the sine_track row


def tracks(p, amplitude, freq_hz, periods=2, seed=1):
    clock = np.arange(int(periods * p.fs_hz / freq_hz))
    x = amplitude * np.sin(2 * math.pi * freq_hz * clock / p.fs_hz)
    error = np.max(np.abs(simulate(p, x, seed) - x))
    return error <= TRACK_LIMIT * step_mv(p) * 1e-3


def largest_sine_v(p, freq_hz, swing_v=SWING_V, resolution=1e-3):
    """Largest sine amplitude, V differential peak, that the loop tracks at freq_hz within the swing."""
    if not freq_hz > 0:
        raise ValueError(f"frequency {freq_hz} Hz must be positive")
    if tracks(p, swing_v, freq_hz):
        return swing_v
    low, high = 0.0, swing_v
    while high - low > resolution * swing_v:
        middle = (low + high) / 2
        if tracks(p, middle, freq_hz):
            low = middle
        else:
            high = middle
    return low


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.coder", description="Figures of the coder's model")
    parser.add_argument("parameters", help="parameter file of one corner (JSON)")
    parser.add_argument("--draws", type=int, default=0, metavar="N",
                        help="also print θ against the transistors and the worst of N mismatch draws")
    arguments = parser.parse_args(argv[1:])
    if arguments.draws < 0:
        parser.error("--draws must not be negative")
    try:
        p = load(arguments.parameters)
        result = figures(p)
        if arguments.draws:
            result.update(theta_figures(p))
            result.update(draw_figures(p, arguments.draws))
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
