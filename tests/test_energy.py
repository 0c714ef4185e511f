import numpy as np
import pytest

from korspec.energy import average, by_domain, energy_per_bit, supply_power


def test_average_between_samples():
    t = np.array([0.0, 0.3, 1.1, 2.0, 2.2, 4.0])
    assert average(t, 3 * t, 0.5, 1.9) == pytest.approx(3 * 1.2)


def test_average_duty():
    t = np.linspace(0, 4e-9, 4001)
    x = np.where((t % 1e-9) < 0.25e-9, 8e-3, 0.0)
    assert average(t, x, 0.0, 4e-9) == pytest.approx(2e-3, rel=2e-3)


@pytest.mark.parametrize("t, x, start, stop", [
    ([0.0, 1.0], [0.0, 1.0], 0.5, 0.5),
    ([0.0, 1.0], [0.0, 1.0], 0.2, 1.5),
    ([0.0, 1.0], [0.0, np.nan], 0.2, 0.8),
    ([0.0, 1.0], [0.0, 1.0, 2.0], 0.2, 0.8),
    ([1.0, 0.0], [0.0, 1.0], 0.2, 0.8),
    ([], [], 0.0, 1.0),
])
def test_average_rejects(t, x, start, stop):
    with pytest.raises(ValueError):
        average(t, x, start, stop)


def test_supply_power_sign_and_value():
    t = np.linspace(0, 1e-9, 11)
    power = supply_power(t, {"vcc": np.full(11, -68e-3), "vdd": np.full(11, -8e-3), "vload": np.full(11, 1e-3)},
                         {"vcc": 2.5, "vdd": np.full(11, 1.2), "vload": 1.0}, 0.0, 1e-9)
    assert power["vcc"] == pytest.approx(0.170)
    assert power["vdd"] == pytest.approx(9.6e-3)
    assert power["vload"] == pytest.approx(-1e-3)


def test_supply_power_rejects():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        supply_power(t, {"vcc": np.zeros(11)}, {"vdd": 1.2}, 0.0, 1e-9)
    with pytest.raises(ValueError):
        supply_power(t, {}, {}, 0.0, 1e-9)


def test_domains():
    power = {"vcc_clk": 0.03, "vcc_data": 0.14, "vdd_tree": 0.01}
    totals = by_domain(power, {"vcc": ["vcc_clk", "vcc_data"], "vdd": ["vdd_tree"]})
    assert totals == pytest.approx({"vcc": 0.17, "vdd": 0.01})
    with pytest.raises(ValueError):
        by_domain(power, {"vcc": ["vcc_clk", "vcc_data"]})
    with pytest.raises(ValueError):
        by_domain(power, {"vcc": ["vcc_clk", "vcc_data"], "vdd": ["vdd_tree", "vcc_clk"]})
    with pytest.raises(ValueError):
        by_domain(power, {"vcc": ["vcc_clk", "vcc_data", "vcc_spare"], "vdd": ["vdd_tree"]})
    with pytest.raises(ValueError):
        by_domain(power, {"vcc": "vcc_clk"})


def test_energy_per_bit():
    assert energy_per_bit(0.1806, 16e9) == pytest.approx(11.2875e-12)
    with pytest.raises(ValueError):
        energy_per_bit(0.18, 0.0)
    with pytest.raises(ValueError):
        energy_per_bit(float("nan"), 16e9)
