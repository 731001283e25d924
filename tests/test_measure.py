# Measurement checks against known answers

import math

import numpy as np
import pytest

from sizing import measure
from sizing.measure import MeasureError
from sizing.ngspice_pool import SimulationError, parse_printed


def sweep(start=1.0, stop=1e9, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * per_decade) + 1)


def poles(freq, gain, *corners):
    s = 1j * freq
    response = gain * np.ones_like(s)
    for corner in corners:
        response = response / (1 + s / corner)
    return response


# Loop gain

def test_two_pole_loop_crossing_at_second_pole():
    # With |T| = 1 exactly at p2, the margin is 180 - 45 - atan(p2 / p1)
    p1, p2 = 1e3, 1e6
    gain = math.sqrt(2) * math.sqrt(1 + (p2 / p1) ** 2)
    freq = sweep()
    loop = poles(freq, gain, p1, p2)

    expected = 180 - 45 - math.degrees(math.atan(p2 / p1))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)
    assert measure.unity_gain_frequency(freq, loop) == pytest.approx(p2, rel=0.002)
    assert measure.dc_gain_db(freq, loop) == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_three_pole_loop_margins():
    # Three equal poles reach -180 deg at sqrt(3) p, where |T| = gain / 8
    p = 1e5
    freq = sweep()
    loop = poles(freq, 4.0, p, p, p)

    crossing = math.sqrt(4 ** (2 / 3) - 1)
    expected_pm = 180 - 3 * math.degrees(math.atan(crossing))
    margins = measure.loop_margins(freq, loop)
    assert margins["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert margins["pm_deg"] == pytest.approx(expected_pm, abs=0.05)
    assert margins["ugf_hz"] == pytest.approx(crossing * p, rel=0.002)


def test_phase_taken_from_near_zero_at_dc():
    # An extra turn in the raw phase must not move the margin
    p1, p2 = 1e3, 1e6
    gain = math.sqrt(2) * math.sqrt(1 + (p2 / p1) ** 2)
    freq = sweep()
    loop = poles(freq, gain, p1, p2)
    turned = loop * np.exp(1j * 2 * np.pi)
    assert measure.phase_margin(freq, turned) == pytest.approx(measure.phase_margin(freq, loop), abs=1e-9)


def test_no_phase_crossing_raises_or_returns_what_the_caller_chose():
    freq = sweep()
    loop = poles(freq, 1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.gain_margin(freq, loop)
    assert measure.gain_margin(freq, loop, missing=-1.0) == -1.0


def test_no_unity_crossing_raises():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, poles(freq, 0.5, 1e3))
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(freq, poles(freq, 1e6, 1e3, 1e4)[:300])


def test_magnitude_at_pole_and_decade_above():
    freq = sweep()
    response = poles(freq, 1.0, 1e4)
    assert measure.magnitude_db_at(freq, response, 1e4) == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert measure.magnitude_db_at(freq, response, 1e5) == pytest.approx(-10 * math.log10(101), abs=0.01)
    with pytest.raises(MeasureError):
        measure.magnitude_db_at(freq, response, 1e10)


# Transient

def test_first_order_settling():
    tau, start = 1e-6, 1e-6
    time = np.linspace(0, 20e-6, 20001)
    signal = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    settled = measure.settling_time(time, signal, start, 0.02, final=1.0)
    assert settled == pytest.approx(tau * math.log(50), rel=0.002)


def test_settling_takes_the_last_exit():
    # Enters the band at 2 s, leaves it from 3 s to 4 s, and stays in from 4 s on
    time = np.arange(0, 10.001, 0.01)
    signal = np.clip(time / 2, 0, 1)
    bump = (time > 3) & (time < 4)
    signal[bump] = 1.1
    settled = measure.settling_time(time, signal, 0.0, 0.02, final=1.0)
    assert settled == pytest.approx(4.0, abs=0.011)


def test_settling_outside_band_at_end_raises():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time, 0.0, 0.02, final=0.5)


def test_second_order_overshoot():
    # Damping 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2))
    zeta, omega = 0.5, 2 * np.pi * 1e5
    time = np.linspace(0, 200e-6, 200001)
    damped = omega * math.sqrt(1 - zeta**2)
    signal = 1 - np.exp(-zeta * omega * time) * (
        np.cos(damped * time) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * time)
    )
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(time, signal, 0.0, final=1.0) == pytest.approx(expected, abs=0.01)

    first_order = 1 - np.exp(-time / 10e-6)
    assert measure.overshoot_pct(time, first_order, 0.0, final=1.0) == 0.0


def test_sine_mean_and_peak_to_peak():
    time = np.linspace(0, 10e-6, 10007)
    signal = 2.8 + 0.03 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.window_mean(time, signal, 2e-6, 7e-6) == pytest.approx(2.8, abs=1e-6)
    assert measure.peak_to_peak(time, signal, 2e-6, 7e-6) == pytest.approx(0.06, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.window_mean(time, signal, 5e-6, 11e-6)


def test_supply_current_is_positive_draw():
    time = np.linspace(0, 1e-6, 1001)
    branch = -50e-6 + 20e-6 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.supply_current(time, branch, 0.0, 1e-6) == pytest.approx(50e-6, rel=1e-4)


# Results read back from ngspice

def test_wrdata_complex_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e+01 2.0e+00 -1.0e+00\n 1.0e+02 1.0e+00 -2.0e+00\n")
    scale, (vector,) = measure.read_wrdata(path, 1, complex_values=True)
    assert list(scale) == [10.0, 100.0]
    assert vector[1] == complex(1.0, -2.0)


def test_missing_wrdata_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "ac.txt", 1)


@pytest.mark.parametrize(
    "text",
    ["", " 1.0e+01 2.0e+0x\n", " 1.0e+01 nan\n", " 1.0e+01 2.0e+00 3.0e+00\n"],
    ids=["empty", "garbled", "nan", "short"],
)
def test_bad_wrdata_file_raises(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 1)


def test_printed_values_parse():
    text = "ngspice 5 -> print v(out)\nv(out) = 1.5837488368e+00\nidd              =  2.0e-05\nv(d)[0] = 1.0e+00,-2.0e+00\n"
    printed = parse_printed(text)
    assert printed["v(out)"] == pytest.approx(1.5837488368)
    assert printed["idd"] == pytest.approx(2e-5)
    assert printed["v(d)[0]"] == complex(1.0, -2.0)


@pytest.mark.parametrize("line", ["vout = 1.2e+0x", "vout = nan", "vout = failed", "vout = 1,2,3"])
def test_garbled_printed_value_raises(line):
    with pytest.raises(SimulationError):
        parse_printed(f"ngspice 3 -> print vout\n{line}\n")


def test_missing_printed_value_raises():
    printed = parse_printed("vout = 1.0\n")
    assert measure.require(printed, "VOUT") == 1.0
    with pytest.raises(MeasureError):
        measure.require(printed, "gain_db")
