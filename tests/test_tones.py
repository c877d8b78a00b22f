import cmath
import math

import numpy as np
import pytest

from frolc import measure, tones

CARRIER = 200e6
OMEGA = 2 * math.pi * tones.TONE
SETTLING = 300e-9


def oscillator(deviation=0.0, angle=0.0, level=0.0, level_angle=0.0, stop=1.7e-6, step=0.1e-9):
    """Saved nodes of a VCO whose frequency and tank common mode answer a current
    sin(w t) with deviation sin(w t + angle) and level sin(w t + level_angle), on top
    of a settling that the reference run shares."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * (CARRIER * time + 2e6 * SETTLING * (1 - np.exp(-time / SETTLING))
                           + deviation * (math.cos(angle) - np.cos(OMEGA * time + angle)) / OMEGA)
    common = 0.95 - 0.02 * np.exp(-time / SETTLING) + level * np.sin(OMEGA * time + level_angle)
    node = {name: np.full_like(time, 0.6) for name in tones.SAVED}
    node["tp"] = common + 0.5 * np.cos(phase)
    node["tn"] = common - 0.5 * np.cos(phase)
    node["xv.xvar.gp"] = 1.2 + 2 * (common - 0.95)
    node["xv.xvar.gn"] = 1.2 + 0.1 * np.cos(phase)
    return time, node


# CURRENT AND ARITHMETIC

def test_current_phasor_is_that_of_a_sine():
    time = np.linspace(0.0, 1e-6, 2001)
    fitted = measure.tone_phasor(time, 3e-6 * np.sin(OMEGA * time), tones.TONE)
    assert tones.current_phasor(3e-6) == pytest.approx(-3e-6j, abs=1e-15)
    assert fitted == pytest.approx(tones.current_phasor(3e-6), abs=1e-12)


def test_resistive_node_gives_a_real_positive_transfer():
    # v = R i with i = A sin(w t) has the phasor -j R A
    amplitude, resistance = 2e-6, 4.8e3
    tone = {name: -1j * resistance * amplitude for name in tones.QUANTITIES}
    reference = {name: 0j for name in tones.QUANTITIES}
    found = tones.transfers(tone, reference, amplitude)
    assert found["vbp"] == pytest.approx(resistance, rel=1e-12)
    assert found["vbp"].imag == pytest.approx(0.0, abs=1e-9)


def test_lagging_response_keeps_its_phase():
    # v = R A sin(w t - 0.5) = Re(-j R A exp(-0.5 j) exp(j w t))
    amplitude, resistance = 1e-6, 250.0
    tone = {name: -1j * resistance * amplitude * cmath.exp(-0.5j) for name in tones.QUANTITIES}
    found = tones.transfers(tone, {name: 0j for name in tones.QUANTITIES}, amplitude)
    assert abs(found["tank"]) == pytest.approx(resistance, rel=1e-12)
    assert cmath.phase(found["tank"]) == pytest.approx(-0.5, abs=1e-12)


def test_reference_run_is_taken_off():
    amplitude = 1e-6
    tone = {name: 5.0 - 1j * 100.0 * amplitude for name in tones.QUANTITIES}
    reference = {name: 5.0 + 0j for name in tones.QUANTITIES}
    found = tones.transfers(tone, reference, amplitude)
    assert found["frequency"] == pytest.approx(100.0, rel=1e-9)
    flipped = tones.transfers(reference, tone, amplitude)
    assert flipped["frequency"] == pytest.approx(-100.0, rel=1e-9)


def test_transfer_needs_every_quantity_and_a_current():
    tone = {name: 1j for name in tones.QUANTITIES}
    with pytest.raises(tones.ToneError):
        tones.transfers(tone, {"frequency": 0j}, 1e-6)
    with pytest.raises(tones.ToneError):
        tones.transfers(tone, tone, 0.0)


# DECKS

def test_pair_takes_half_the_total_each():
    lines = tones.sources("tank", 20e-6)
    assert [line.split()[1:3] for line in lines] == [["0", "tp"], ["0", "tn"]]
    assert all("sin(0 1e-05 1e+06)" in line for line in lines)
    assert len({line.split()[0] for line in lines}) == 2


def test_single_node_takes_the_whole_current_into_it():
    (line,) = tones.sources("vbp", 1e-6)
    assert line.split()[1:3] == ["0", "xv.vbp"]
    assert line.endswith("sin(0 1e-06 1e+06)")
    with pytest.raises(tones.ToneError):
        tones.sources("vdd")


def test_reference_deck_has_no_source():
    assert " sin(" not in tones.netlist(2, 0.9)
    assert tones.netlist(2, 0.9, "gates").count(" sin(") == 2


# FIT OF SYNTHETIC RUNS

def test_fit_reads_known_frequency_and_level_transfers():
    amplitude = 2e-6
    hz_per_amp, ohm = 212e9, 400.0
    time, tone_nodes = oscillator(hz_per_amp * amplitude, -0.6, ohm * amplitude, 2.1)
    reference = tones.phasors(*oscillator())
    found = tones.transfers(tones.phasors(time, tone_nodes), reference, amplitude)
    assert abs(found["frequency"]) == pytest.approx(hz_per_amp, rel=2e-3)
    assert cmath.phase(found["frequency"]) == pytest.approx(-0.6, abs=2e-3)
    assert abs(found["tank"]) == pytest.approx(ohm, rel=2e-3)
    assert cmath.phase(found["tank"]) == pytest.approx(2.1, abs=2e-3)
    # the gate common mode moves with the tank's, half of it through gp alone
    assert found["gates"] == pytest.approx(found["tank"], rel=2e-3)
    assert abs(found["vbn"]) < 1e-6 * ohm


def test_fit_without_the_reference_reads_the_settling():
    amplitude = 2e-6
    time, tone_nodes = oscillator(212e9 * amplitude, -0.6)
    alone = tones.transfers(tones.phasors(time, tone_nodes), {name: 0j for name in tones.QUANTITIES}, amplitude)
    assert abs(alone["frequency"] - 212e9 * cmath.exp(-0.6j)) > 0.01 * 212e9


def test_fit_fails_on_a_short_run():
    time, node = oscillator(stop=0.6e-6)
    with pytest.raises(measure.MeasurementError):
        tones.phasors(time, node)


# TABLE

def table():
    transfers = {injection: {quantity: complex(index + 1, -(number + 1) * 1e3)
                             for number, quantity in enumerate(tones.QUANTITIES)}
                 for index, injection in enumerate(tones.TARGETS)}
    return tones.Tones("ss_hot", 2, 0.8712, transfers)


def test_table_round_trip(tmp_path):
    path = tmp_path / "tones.csv"
    tones.write_table(path, table())
    found = tones.read_table(path)
    assert (found.corner, found.code, found.vtune) == ("ss_hot", 2, pytest.approx(0.8712))
    assert found.transfers["gates"]["vcm"] == complex(4, -7e3)
    assert found.transfers == table().transfers


def test_table_missing_file(tmp_path):
    with pytest.raises(tones.ToneError):
        tones.read_table(tmp_path / "tones.csv")


def garbled(tmp_path, change):
    path = tmp_path / "tones.csv"
    tones.write_table(path, table())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [],
    lambda lines: lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:5] + [lines[5].replace(",", ";")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",abc"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("ss_hot", "tt")] + lines[6:],
    lambda lines: lines[:1] + [lines[1].replace("frequency", "phase")] + lines[2:],
], ids=["empty", "no header", "row missing", "row twice", "wrong separator", "field missing",
        "not a number", "not finite", "two corners", "unknown quantity"])
def test_table_garbled(tmp_path, change):
    with pytest.raises(tones.ToneError):
        tones.read_table(garbled(tmp_path, change))


# CHECK AGAINST THE FM MODEL

def recorded(values):
    return tones.Tones("tt", 2, 0.9, {key: dict(quantities) for key, quantities in values.items()})


def test_compare_known_differences():
    found = recorded({"vbn": {"frequency": 2e11 + 1e11j, "tank": 400.0}, "vt": {"frequency": -3e11, "tank": 30j}})
    model = {"vbn": {"frequency": 2 * (2e11 + 1e11j), "tank": 400.0}, "vt": {"frequency": 1.5e11, "tank": 60.0}}
    differences, worst = tones.compare(found, model)
    assert differences[("vbn", "frequency")] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert differences[("vbn", "tank")] == pytest.approx(0.0, abs=1e-9)
    assert differences[("vt", "frequency")] == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert differences[("vt", "tank")] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert worst in (("vbn", "frequency"), ("vt", "frequency"), ("vt", "tank"))


def test_compare_picks_the_largest_magnitude_in_both_orders():
    found = recorded({"vbn": {"frequency": 1.0, "tank": 1.0}})
    low_first = {"vbn": {"frequency": 0.5, "tank": 1.5}}
    high_first = {"vbn": {"tank": 1.5, "frequency": 0.5}}
    for model in (low_first, high_first):
        differences, worst = tones.compare(found, model)
        assert worst == ("vbn", "frequency")
        assert differences[worst] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    _, worst = tones.compare(found, {"vbn": {"frequency": 1.1, "tank": 0.5}})
    assert worst == ("vbn", "tank")


def test_compare_fails_on_missing_or_zero_input():
    found = recorded({"vbn": {"frequency": 1.0, "tank": 1.0}})
    with pytest.raises(tones.ToneError):
        tones.compare(found, {"vbp": {"frequency": 1.0}})
    with pytest.raises(tones.ToneError):
        tones.compare(found, {"vbn": {"frequency": 0.0}})
    with pytest.raises(tones.ToneError):
        tones.compare(found, {"vbn": {"frequency": complex("nan")}})
    with pytest.raises(tones.ToneError):
        tones.compare(found, {})
