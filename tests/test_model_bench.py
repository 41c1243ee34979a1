import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, coder  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "model_bench_netlist.spice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
UNIT = 9.775e-15


def case(name):
    return os.path.join(CASES, name)


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("2.5u", 2.5e-6), ("1.5E-15", 1.5e-15), ("100Meg", 1e8), ("0.45f", 0.45e-15),
    ("4.5e-16", 4.5e-16), ("10k", 1e4), ("3m", 3e-3), ("75um", 75e-6), (".5p", 0.5e-12)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2.5q5", "w=2u", "2.5.5"])
def test_spice_number_refuses(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


# NETLIST READER

def test_cmim_unit():
    assert bench.cmim_capacitance(2.5e-6, 2.5e-6) == pytest.approx(UNIT, rel=1e-9)


def test_cmim_corners_scale_area_only():
    area, perimeter = 9.375e-15, 0.4e-15
    assert bench.cmim_capacitance(2.5e-6, 2.5e-6, "wcs") == pytest.approx(1.1 * area + perimeter, rel=1e-9)
    assert bench.cmim_capacitance(2.5e-6, 2.5e-6, "bcs") == pytest.approx(0.9 * area + perimeter, rel=1e-9)


def test_cmim_temperature():
    hot = bench.cmim_capacitance(2.5e-6, 2.5e-6, temp=85)
    assert hot / UNIT == pytest.approx(1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2, rel=1e-12)


def test_integrator_capacitances():
    result = bench.integrator_capacitances(bench.read_netlist(NETLIST), "typ", 27)
    assert result["c_p1_f"] == pytest.approx(2 * UNIT + 0.45e-15, rel=1e-9)
    assert result["c_m2_f"] == pytest.approx(4 * UNIT, rel=1e-9)
    assert result["c_i_f"] == pytest.approx(152.6e-15, rel=1e-9)
    assert result["c_vg_wiring_f"] == pytest.approx(2.0e-15, rel=1e-9)
    assert result["unit_mismatch"] == pytest.approx(0.004, rel=1e-9)


def test_integrator_capacitances_at_a_corner():
    result = bench.integrator_capacitances(bench.read_netlist(NETLIST), "wcs", 27)
    assert result["c_m2_f"] == pytest.approx(4 * (1.1 * 9.375e-15 + 0.4e-15), rel=1e-9)
    assert result["c_p1_f"] == pytest.approx(2 * (1.1 * 9.375e-15 + 0.4e-15) + 0.45e-15, rel=1e-9)


def test_sampling_capacitance():
    assert bench.sampling_capacitance(bench.read_netlist(NETLIST), "typ", 27) == pytest.approx(
        24.64e-15, rel=1e-9)


@pytest.mark.parametrize("name", ["model_bench_open.spice", "model_bench_bad_width.spice",
                                  "model_bench_lopsided.spice", "no_such_netlist.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(bench.BenchError):
        bench.integrator_capacitances(bench.read_netlist(case(name)), "typ", 27)


def test_netlist_without_comparator_fails():
    with pytest.raises(bench.BenchError):
        bench.sampling_capacitance(bench.read_netlist(case("model_bench_lopsided.spice")), "typ", 27)


def test_unknown_cap_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.integrator_capacitances(bench.read_netlist(NETLIST), "slow", 27)


def test_model_card_of_the_kit():
    bench.check_model_card(PDK_ROOT)


def test_changed_model_card_fails(tmp_path):
    source = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    target = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    target.mkdir(parents=True)
    for name in ("capacitors_mod.lib", "cornerCAP.lib"):
        shutil.copy(os.path.join(source, name), target / name)
    card = (target / "capacitors_mod.lib").read_text()
    (target / "capacitors_mod.lib").write_text(card.replace("CJSW=40E-18", "CJSW=80E-18"))
    with pytest.raises(bench.BenchError):
        bench.check_model_card(str(tmp_path))


# DECKS

def test_deck_body_drops_title_and_own_cells():
    body = bench.deck_body(os.path.join(bench.ROOT, "benches", "integrator_step.spice"), False)
    assert not any("/spice/" in line for line in body if line.startswith(".include"))
    assert any(line == f".include {bench.ROOT}/benches/coder_refs.inc" for line in body)
    assert not body[0].startswith("Integrator step bench")


def test_deck_body_stops_at_control():
    body = bench.deck_body(os.path.join(bench.ROOT, "benches", "ota.spice"), True)
    assert not any(line.strip().lower().startswith((".control", ".endc", "op")) for line in body)
    assert any(line.startswith("XOTA ") for line in body)


def test_kit_cells_adds_only_missing_cells():
    body = ["XA y a vdd vss sg13g2_inv_4", "XB y a vdd vss", "+ sg13g2_buf_2",
            "XC p q cap_cmim w=1u l=1u", "XD y a vdd vss sg13g2_inv_1"]
    cells = bench.kit_cells(body, NETLIST, PDK_ROOT)
    names = [line.split()[1].lower() for line in cells if line.lower().startswith(".subckt")]
    assert sorted(names) == ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_inv_4"]


def test_printed_values():
    text = "noise\nota_gain = 3.0e4\nota_gain = 31000\ninput_cgg = 8.4e-13\n"
    assert bench.printed(text, ["ota_gain", "input_cgg"], "deck") == {"ota_gain": 31000, "input_cgg": 8.4e-13}
    with pytest.raises(bench.BenchError):
        bench.printed(text, ["share"], "deck")
    with pytest.raises(bench.BenchError):
        bench.printed("share = nan\n", ["share"], "deck")


def test_failed_simulation_is_caught(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nX1 a 0 no_such_cell\nR1 a 0 1k\n.op\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(str(tmp_path), "broken.sp", [])


def test_missing_output_is_caught(tmp_path):
    (tmp_path / "quiet.sp").write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(str(tmp_path), "quiet.sp", ["quiet.dat"])


# NOISE REDUCTION

def grid(low, high, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_flicker_fit_known_answer():
    frequency = grid(1, 1e6)
    flicker, white = bench.flicker_fit(frequency, 7e-12 / frequency + 2e-16)
    assert flicker == pytest.approx(7e-12, rel=1e-6)
    assert white == pytest.approx(2e-16, rel=1e-6)


def test_flicker_fit_refuses_a_rising_spectrum():
    frequency = grid(1, 1e6)
    with pytest.raises(bench.BenchError):
        bench.flicker_fit(frequency, 1e-20 * frequency)


def test_closed_loop_band_of_one_pole():
    frequency = grid(1, 1e9)
    loop = 1e7 / (1j * frequency)
    assert bench.closed_loop_band(frequency, loop) == pytest.approx(math.pi / 2 * 1e7, rel=0.01)


def test_closed_loop_band_needs_roll_off():
    frequency = grid(1, 1e7)
    with pytest.raises(bench.BenchError):
        bench.closed_loop_band(frequency, 1e7 / (1j * frequency))


def test_ota_noise_known_answer():
    frequency = grid(1, 1e9)
    inoise = np.sqrt(5e-12 / frequency + 1e-16)
    loop = 4e6 / (1j * frequency)
    figures = bench.ota_noise({"frequency": frequency, "inoise": inoise},
                              {"frequency": frequency, "t_re": loop.real, "t_im": loop.imag})
    assert figures["ota_flicker_v2"] == pytest.approx(5e-12, rel=1e-4)
    assert figures["ota_sampled_v2"] == pytest.approx(1e-16 * math.pi / 2 * 4e6, rel=0.01)


def comparator_spectra(total, switch=0.0, flicker=0.0):
    frequency = grid(10, 1e9)
    flat = np.ones_like(frequency)
    return {"frequency": frequency, "total": total * flat, "switch_p": switch * flat,
            "switch_n": switch * flat, "flicker_p": flicker * flat}


def test_comparator_noise_known_answer():
    band = 100e6 - 100
    total = math.sqrt((20e-6 * 10) ** 2 / band)     # 20 uV at the input with a gain of 10
    figures = bench.comparator_noise(comparator_spectra(total), 10, 10, 1.0, 1e-12, 300)
    ktc = math.sqrt(2 * bench.BOLTZMANN * 300 / 1e-12)
    assert figures["comparator_preamp_uv"] == pytest.approx(20, rel=1e-6)
    assert figures["comparator_ktc_uv"] == pytest.approx(ktc * 1e6, rel=1e-9)
    assert figures["comparator_noise_v"] == pytest.approx(math.hypot(20e-6, ktc), rel=1e-6)


def test_comparator_noise_parts():
    band = 100e6 - 100
    density = 1e-5 / math.sqrt(band)
    spectra = comparator_spectra(math.sqrt(3) * density, switch=math.sqrt(0.5) * density,
                                 flicker=math.sqrt(0.5) * density)
    # thermal 3 - 1 - 1 = 1 of density squared, settled to half at the strobe
    figures = bench.comparator_noise(spectra, 1, 0.5, 0.5, 2e-12, 300)
    thermal = 1e-5 * math.sqrt(0.75) / 0.5
    assert figures["comparator_preamp_uv"] == pytest.approx(math.hypot(thermal, 1e-5) * 1e6, rel=1e-6)
    assert figures["comparator_ktc_uv"] == pytest.approx(
        math.sqrt(2 * bench.BOLTZMANN * 300 / 1e-12) * 1e6, rel=1e-9)


def test_comparator_noise_refuses_negative_thermal():
    with pytest.raises(bench.BenchError):
        bench.comparator_noise(comparator_spectra(1e-9, switch=1e-9), 10, 10, 1.0, 1e-12, 300)


@pytest.mark.parametrize("gains", [(0, 1, 0.8), (10, 20, 0.8), (10, 5, 0), (10, 5, 1.5)])
def test_comparator_noise_refuses_bad_gains(gains):
    with pytest.raises(bench.BenchError):
        bench.comparator_noise(comparator_spectra(1e-8), *gains, 1e-12, 300)


@pytest.mark.parametrize("name", ["model_bench_garbled_noise.dat", "model_bench_time_noise.dat",
                                  "no_such_noise.dat"])
def test_bad_noise_files_fail(name):
    with pytest.raises(bench.BenchError):
        bench.read_frequency_table(case(name), ["inoise"])


def test_noise_file_without_column_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency total\n1 1\n10 1\n100 1\n1000 1\n")
    with pytest.raises(bench.BenchError):
        bench.read_frequency_table(str(path), ["total", "switch_p"])
    assert len(bench.read_frequency_table(str(path), ["total"])["total"]) == 4


def test_noise_deck_refuses_klu(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option klu\n")
    with pytest.raises(bench.BenchError):
        bench.write_deck(str(tmp_path / "noise.sp"), "noise deck", str(header), NETLIST, [], [], [], noise=True)
    header.write_text("* klu is left out here\n.temp 27\n")
    bench.write_deck(str(tmp_path / "noise.sp"), "noise deck", str(header), NETLIST, [], [], [], noise=True)


# OTA OFFSET

KIT = {"nmos": {"delvto": 3.9e-3, "factuo": 5e-3, "dw": 4e-9, "dl": 2e-9},
       "pmos": {"delvto": 2.2e-3, "factuo": 3.3e-3, "dw": 4e-9, "dl": 2e-9}}
THRESHOLD_ONLY = {kind: {"delvto": value["delvto"], "factuo": 0.0, "dw": 0.0, "dl": 0.0}
                  for kind, value in KIT.items()}


def test_offset_of_the_input_pair():
    # 2.2 mV over sqrt(100 um2) a device, sqrt(2) for the pair: 0.311 mV
    devices = {"input": ("pmos", 100e-6, 1e-6)}
    operating = {"input": {"gm": 3e-4, "id": 1.5e-5}}
    assert bench.offset_sigma(devices, operating, THRESHOLD_ONLY) == pytest.approx(
        math.sqrt(2) * 0.22e-3, rel=1e-9)


def test_offset_of_sinks_referred_by_gm():
    # sinks of 676 um2 at 0.15 mV a device, with twice the input's gm, add 0.30 mV a device
    devices = {"input": ("pmos", 100e-6, 1e-6), "sink": ("nmos", 104e-6, 6.5e-6)}
    operating = {"input": {"gm": 3e-4, "id": 1.5e-5}, "sink": {"gm": 6e-4, "id": 2e-5}}
    expected = math.sqrt(2 * (0.22e-3 ** 2 + (2 * 3.9e-3 / 26) ** 2))
    assert bench.offset_sigma(devices, operating, THRESHOLD_ONLY) == pytest.approx(expected, rel=1e-9)


def test_offset_of_the_current_factor():
    # 2 nm of length on 1 um is 0.2% of the current, 40 mV of Id/gm makes 80 uV a device
    kit = {"pmos": {"delvto": 0.0, "factuo": 0.0, "dw": 0.0, "dl": 2e-9}}
    devices = {"input": ("pmos", 200e-6, 1e-6)}
    operating = {"input": {"gm": 4e-4, "id": 1.6e-5}}
    assert bench.offset_sigma(devices, operating, kit) == pytest.approx(math.sqrt(2) * 80e-6, rel=1e-9)


@pytest.mark.parametrize("operating", [
    {"input": {"gm": 0.0, "id": 1.5e-5}},
    {"input": {"gm": 3e-4, "id": -1.5e-5}},
    {"input": {"gm": float("nan"), "id": 1.5e-5}}])
def test_offset_refuses_a_dead_operating_point(operating):
    with pytest.raises(bench.BenchError):
        bench.offset_sigma({"input": ("pmos", 100e-6, 1e-6)}, operating, KIT)


OTA_NETLIST = """* offset devices
.subckt ota vdd vss inp inn foldp foldn
XMINP foldn inp tail tail sg13_lv_pmos w=200u l=1u ng=20
XMINN foldp inn tail tail sg13_lv_pmos w=200u l=1u ng=20
XMSP foldp cmc vss vss sg13_lv_nmos w=104u l=6.5u ng=8
XMSN foldn cmc vss vss sg13_lv_nmos w=104u l=6.5u ng=8
XMLP ldp vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5
XMLN ldn vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5
.ends ota
"""


def test_offset_devices_from_the_netlist(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA_NETLIST)
    devices = bench.offset_devices(bench.read_netlist(str(path)))
    assert devices == {"input": ("pmos", pytest.approx(200e-6), pytest.approx(1e-6)),
                       "sink": ("nmos", pytest.approx(104e-6), pytest.approx(6.5e-6)),
                       "load": ("pmos", pytest.approx(50e-6), pytest.approx(2e-6))}


@pytest.mark.parametrize("old, new", [
    ("XMSN foldn cmc vss vss sg13_lv_nmos w=104u", "XMSN foldn cmc vss vss sg13_lv_nmos w=52u"),
    ("XMLN ldn vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5\n", ""),
    ("XMINN foldp inn tail tail sg13_lv_pmos w=200u l=1u ng=20", "XMINN foldp inn tail tail sg13_lv_pmos w=200u l=1u m=2"),
    ("XMINP foldn inp tail tail sg13_lv_pmos", "XMINP foldn inp tail tail sg13_hv_pmos"),
    ("l=6.5u ng=8\nXMSN", "ng=8\nXMSN")])
def test_bad_offset_devices_fail(tmp_path, old, new):
    assert old in OTA_NETLIST
    path = tmp_path / "ota.spice"
    path.write_text(OTA_NETLIST.replace(old, new))
    with pytest.raises(bench.BenchError):
        bench.offset_devices(bench.read_netlist(str(path)))


def kit_header(tmp_path, models):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    return str(header)


def test_kit_mismatch_of_the_kit(tmp_path):
    models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    assert bench.kit_mismatch(kit_header(tmp_path, models)) == {
        kind: {key: pytest.approx(value, rel=1e-12) for key, value in values.items()}
        for kind, values in KIT.items()}


def copied_models(tmp_path):
    source = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    target = tmp_path / "models"
    target.mkdir()
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        shutil.copy(os.path.join(source, name), target / name)
    return target


@pytest.mark.parametrize("name, old, new", [
    ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_pmos_delvto_mm"),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm", "* .param sg13g2_lv_nmos_dl_mm"),
    ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm  = two")])
def test_changed_kit_mismatch_fails(tmp_path, name, old, new):
    models = copied_models(tmp_path)
    text = (models / name).read_text()
    assert old in text
    (models / name).write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError):
        bench.kit_mismatch(kit_header(tmp_path, models))


def test_kit_mismatch_needs_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(bench.BenchError):
        bench.kit_mismatch(str(header))
    with pytest.raises(bench.BenchError):
        bench.kit_mismatch(str(tmp_path / "no_header.spice"))


# TRANSFER CHARGE

def corner_parameters():
    with open(case("model_budget.json")) as handle:
        parameters = json.load(handle)
    return parameters


def test_transfer_charge_from_the_step_run():
    # Steps with the model's own mean and a theta of 2.11%: the model's theta follows
    parameters = corner_parameters()
    p = coder.Parameters(**parameters)
    step = {"sigma_mv": coder.step_mv(p), "theta_pct": 2.11}
    charged = coder.Parameters(**{**parameters, "transfer_charge_c": bench.transfer_charge(parameters, step),
                                  "theta_transistor_pct": 2.11})
    assert coder.theta_pct(charged) == pytest.approx(2.11, rel=1e-6)
    assert coder.theta_error_pct(charged) == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("change", [{"step": {"sigma_mv": -2.0, "theta_pct": 2.1}},
                                    {"step": {"sigma_mv": 2.0, "theta_pct": 120.0}},
                                    {"drop": "c_i_f"}])
def test_transfer_charge_refuses(change):
    parameters = corner_parameters()
    step = change.get("step", {"sigma_mv": 2.0, "theta_pct": 2.1})
    if "drop" in change:
        del parameters[change["drop"]]
    with pytest.raises(bench.BenchError):
        bench.transfer_charge(parameters, step)
