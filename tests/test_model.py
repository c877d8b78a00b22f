import math
import re
from pathlib import Path

import numpy as np
import pytest

from frolc import model

CASES = Path(__file__).parent / "cases"


# NETLIST READING

def test_spice_numbers():
    assert model.spice_number("4.54n") == pytest.approx(4.54e-9)
    assert model.spice_number("6.99") == pytest.approx(6.99)
    assert model.spice_number("500m") == pytest.approx(0.5)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(model.ModelError):
        model.spice_number("four")


def test_coil_reader():
    assert model.coil(CASES / "coil_lr.spice") == pytest.approx((2.5e-9, 0.5))


def test_coil_reader_refuses_other_elements():
    with pytest.raises(model.ModelError):
        model.coil(CASES / "coil_parallel.spice")


def test_coil_reader_needs_the_file():
    with pytest.raises(OSError):
        model.coil(CASES / "no_such_coil.spice")


def test_loads_leave_out_the_coil_and_meter_every_tank_pin():
    netlist, blocks = model.flat_vco()
    assert "xcoil" not in blocks and {"xcore", "xvar", "xbank"} <= set(blocks)
    lines = netlist.lower().splitlines()
    assert not any(line.startswith("xcoil") for line in lines)
    for block in blocks:
        assert any(line.startswith(f"vam_{block}_tp ") or line.startswith(f"vam_{block}_tn ") for line in lines)
    assert any(line.startswith("vam_xcore_vdd ") for line in lines)


# TANK EQUATIONS

def test_resonance_without_loss():
    assert model.resonance(1e-12, 4.54e-9, 0.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(4.54e-21)))


def test_resonance_with_series_resistance():
    # Q = wL/R = 10 lowers the frequency by the factor sqrt(1 - 1/Q^2) = 0.99499
    inductance, capacitance = 4.54e-9, 1e-12
    lossless = model.resonance(capacitance, inductance, 0.0)
    resistance = 2 * math.pi * lossless * inductance / 10
    assert model.resonance(capacitance, inductance, resistance) / lossless == pytest.approx(math.sqrt(0.99), rel=1e-9)


def test_resonance_refuses_no_tank():
    with pytest.raises(model.ModelError):
        model.resonance(1e-12, 1e-9, 1e3)
    with pytest.raises(model.ModelError):
        model.resonance(-1e-12, 1e-9, 0.0)


def test_coil_conductance_known_answer():
    # 5 ohm in series with 50 ohm of reactance: 5 / 2525 S
    frequency = 50 / (2 * math.pi * 1e-9)
    assert model.coil_conductance(frequency, 1e-9, 5.0) == pytest.approx(5 / 2525)


def test_harmonic_shift_known_answer():
    # Q 10, second harmonic at half the fundamental: -(4/3)(1/4) / 200 = -1/600
    assert model.harmonic_shift(10.0, {2: 0.5}) == pytest.approx(-1 / 600)
    assert model.harmonic_shift(10.0, {2: 0.5, 3: 0.2}) == pytest.approx(-1 / 600 - (9 / 8) * 0.04 / 200)
    assert model.harmonic_shift(20.0, {2: 0.5}) == pytest.approx(-1 / 2400)
    with pytest.raises(model.ModelError):
        model.harmonic_shift(0.0, {2: 0.5})


def test_phasor_known_answer():
    frequency = 2.44e9
    time = np.arange(0, 10 / frequency, 1 / frequency / 200)
    value = 0.3 * np.cos(2 * math.pi * frequency * time + 0.4) + 0.1 * np.cos(2 * math.pi * 2 * frequency * time)
    first = model.phasor(time, value, frequency)
    assert abs(first) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(first) == pytest.approx(0.4, abs=1e-3)
    assert abs(model.phasor(time, value, frequency, 2)) == pytest.approx(0.1, rel=1e-3)


def test_phasor_needs_cycles():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(model.ModelError):
        model.phasor(time, np.sin(time), 1e9)


def test_flat_pins_feed_the_flat_netlist():
    text = model.flat_pins(2, 0.9)
    lines = text.splitlines()
    assert not any(line.startswith("xv ") for line in lines)
    assert {f"vlink{bit} b{bit} band{bit} 0" for bit in range(3)} <= set(lines)
    assert any(line.startswith(".ic") for line in lines)
    assert not any(line.startswith(".ic") for line in model.flat_pins(2, 0.9, start=False).splitlines())


def test_flat_pins_on_another_supply():
    text = model.flat_pins(1, 0.3, supply=1.75)
    assert "vsup vdds 0 {1.7500}" in text and "{1*1.7500}" in text
    assert not [braces for braces in re.findall(r"\{[^}]*\}", text) if "vdd" in braces]
