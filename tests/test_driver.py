# Driver bench measurement tests

import math

import numpy as np
import pytest

from lunba import driver, mixedmode
from lunba.measure import MeasureError


def test_source_delivers_its_available_power():
    print("the antiphase halves deliver the stated power into a matched 100 ohm load")
    for dbm in (-25.0, 0.0, 7.5):
        emf = driver.emf_amplitude(dbm)
        # matched: half the differential EMF across 100 ohm
        power = (2 * emf / 2) ** 2 / (2 * driver.SOURCE_OHMS)
        assert 10 * math.log10(power / 1e-3) == pytest.approx(dbm, abs=1e-9)


@pytest.mark.parametrize("phase", driver.PHASES_DEG)
def test_mismatch_loads_are_three_to_one(phase):
    print(f"the load at {phase} deg reflects 0.5, a VSWR of 3")
    impedance = driver.load_impedance(phase)
    gamma = (impedance - driver.LOAD_OHMS) / (impedance + driver.LOAD_OHMS)
    assert abs(gamma) == pytest.approx(0.5)
    assert (1 + abs(gamma)) / (1 - abs(gamma)) == pytest.approx(3.0)
    assert math.degrees(np.angle(gamma)) % 360 == pytest.approx(phase % 360, abs=1e-9)


@pytest.mark.parametrize("phase", driver.PHASES_DEG)
def test_load_lines_give_the_impedance(phase):
    print("the series R and L or C of each load give its impedance at 2.45 GHz")
    impedance = driver.load_impedance(phase)
    values = {}
    for line in driver.load_lines(impedance):
        name, _, _, value = line.split()
        values[name[0]] = float(value)
    omega = 2 * math.pi * driver.FREQUENCY
    reactance = 0.0
    if "L" in values:
        reactance = omega * values["L"]
    if "C" in values:
        reactance = -1 / (omega * values["C"])
    assert complex(values["R"], reactance) == pytest.approx(impedance, rel=1e-6)


def write_wave(path, amplitude, second, third, current, nodes=None):
    period = 1 / driver.FREQUENCY
    time = np.arange(0, (driver.SETTLE_PERIODS + 2 * driver.WINDOW_PERIODS) * period, period / 256)
    omega = 2 * math.pi * driver.FREQUENCY
    output = (amplitude * np.sin(omega * time) + second * np.sin(2 * omega * time)
              + third * np.sin(3 * omega * time))
    columns = {"v(rfout)": output, "i(vsupply)": -current * np.ones_like(time)}
    for device, (drain, gate, source) in driver.RATED_DEVICES.items():
        for node in (drain, gate, source):
            if node != "0":
                columns.setdefault(f"v({node})", 0.5 * np.ones_like(time))
    columns.update(nodes or {})
    names = ["time", *columns]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return time


def test_level_figures_from_known_tones(tmp_path):
    print("a sine with known harmonics into 50 ohm gives its power, harmonics and efficiency")
    path = tmp_path / "driver_wave.txt"
    write_wave(path, 1.0, 0.01, 0.1, 0.030)
    level = driver.Level("known", 0.0)
    figures = driver.level_figures(path, level, 1.2)
    pout = 1.0 ** 2 / (2 * 50)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=1e-3)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=1e-2)
    assert figures["h3_dbc"] == pytest.approx(-20.0, abs=1e-2)
    supply = 1.2 * (0.030 + driver.REFERENCE_A)
    assert figures["pae_pct"] == pytest.approx(100 * (pout - 1e-3) / supply, rel=1e-3)
    assert figures["settled_db"] < 1e-6
    assert figures["rating_v"] == pytest.approx(0.5)


def test_rating_takes_the_largest_terminal_difference(tmp_path):
    print("a drain that swings to 1.9 V above its gate sets the rating figure")
    path = tmp_path / "driver_wave.txt"
    period = 1 / driver.FREQUENCY
    time = np.arange(0, (driver.SETTLE_PERIODS + 2 * driver.WINDOW_PERIODS) * period, period / 256)
    drain, gate, _ = driver.RATED_DEVICES["M2n"]
    swing = 1.2 + 1.1 * np.sin(2 * math.pi * driver.FREQUENCY * time)
    write_wave(path, 1.0, 0.0, 0.0, 0.03, {f"v({drain})": swing, f"v({gate})": 0.4 * np.ones_like(time)})
    figures = driver.level_figures(path, driver.Level("rated", 0.0), 1.2)
    assert figures["rating_v"] == pytest.approx(2.3 - 0.4, abs=1e-3)
    assert figures["rating_device"] == "M2n"


def test_unsettled_output_shows(tmp_path):
    print("an output that still grows between the two windows is reported")
    path = tmp_path / "driver_wave.txt"
    period = 1 / driver.FREQUENCY
    time = np.arange(0, (driver.SETTLE_PERIODS + 2 * driver.WINDOW_PERIODS) * period, period / 256)
    growing = (1 + time / time[-1]) * np.sin(2 * math.pi * driver.FREQUENCY * time)
    write_wave(path, 0.0, 0.0, 0.0, 0.03, {"v(rfout)": growing})
    figures = driver.level_figures(path, driver.Level("growing", 0.0), 1.2)
    assert figures["settled_db"] > 0.5


def test_crossing_interpolates_between_bracketing_levels():
    print("the 1 dB point lies where the linear interpolation of the compression says")
    levels = [{"pin_dbm": -10.0, "gain_db": 12.0}, {"pin_dbm": -4.0, "gain_db": 11.5},
              {"pin_dbm": -1.0, "gain_db": 10.5}, {"pin_dbm": 2.0, "gain_db": 9.0}]
    assert driver.crossing(levels, 12.0, 1.0) == pytest.approx(-4.0 + 3.0 * 0.5 / 1.0)
    assert driver.crossing(levels, 12.0, 3.0) == pytest.approx(2.0)
    assert driver.crossing(levels, 12.0, 4.0) is None


def test_two_port_of_a_known_network():
    print("an ideal differential-to-single network of gain g gives |S21| = g, K and match as built")
    frequency = np.array([2.45e9])
    gain = 0.5
    # Port 3 sees the differential voltage of ports 1 and 2
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 2, 0] = gain / math.sqrt(2)
    s[0, 2, 1] = -gain / math.sqrt(2)
    s[0, 0, 2] = 0.01 / math.sqrt(2)
    s[0, 1, 2] = -0.01 / math.sqrt(2)
    two = driver.driver_two_port(mixedmode.network(frequency, s).s)
    assert abs(two[0, 1, 0]) == pytest.approx(gain)
    assert abs(two[0, 0, 1]) == pytest.approx(0.01)
    assert abs(two[0, 0, 0]) == pytest.approx(0.0, abs=1e-12)
    k, _ = mixedmode.rollett(two)
    product = gain * 0.01
    assert k[0] == pytest.approx((1 + product ** 2) / (2 * product))


def test_sweep_that_misses_its_span_fails(tmp_path):
    print("a band sweep that stops short of 2.50 GHz is refused")
    frequency = np.linspace(2.40e9, 2.45e9, 11)
    s = np.tile(np.eye(3, dtype=complex) * 0.1, (len(frequency), 1, 1))
    mixedmode.write_wrdata(tmp_path / "driver_sp_band.txt", frequency, s)
    with pytest.raises(MeasureError):
        driver.load_sweep(tmp_path, "driver_sp_band", driver.BAND_HZ)
