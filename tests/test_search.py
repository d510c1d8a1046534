import math

import numpy as np
import pytest

from dunlin import devices, search

OMEGA = 2 * math.pi * 2.44e9


def test_noise_factor_without_losses():
    # equal inductors and gamma of one: F = 1 + 1/2
    assert search.noise_factor(0.0, 0.0, 1.0, 1.0) == pytest.approx(1.5, rel=1e-12)


def test_noise_factor_with_losses():
    # 1 + 5/50 + 2/50 + 1.2 / 3 * (57/50)^2
    assert search.noise_factor(5.0, 2.0, 2.0, 1.2) == pytest.approx(1.65984, rel=1e-9)


def test_required_gm_without_losses_is_equation_6():
    # 50 / (0.8 (omega 10 nH)^2)
    gm = search.required_gm(1.8, 10e-9, 1.0, quality=1e12)
    assert gm == pytest.approx(2.65914e-3, rel=1e-4)


def test_required_gm_with_quality_10():
    gm = search.required_gm(1.8, 10e-9, 1.0, quality=10.0)
    assert gm == pytest.approx(7.3612e-3, rel=1e-4)


@pytest.mark.parametrize("target, total, gamma", [(1.8, 10e-9, 1.0), (2.2, 6e-9, 1.4)])
def test_required_gm_meets_its_noise_factor(target, total, gamma):
    gm = search.required_gm(target, total, gamma)

    # matched: Ls = z0 Cgs / gm with Cgs = 1 / (omega^2 Ltot)
    source = 50.0 / (gm * OMEGA ** 2 * total)
    gate = total - source
    factor = search.noise_factor(OMEGA * gate / 10, OMEGA * source / 10, gate / source, gamma)
    assert factor == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (1.2, 10e-9, 1.0),            # below the inductor loss floor
    (1.8, -10e-9, 1.0),
    (1.8, 10e-9, 0.0),
    (float("nan"), 10e-9, 1.0),
])
def test_required_gm_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        search.required_gm(*arguments)


@pytest.mark.parametrize("arguments", [
    (-1.0, 0.0, 1.0, 1.0),
    (0.0, 0.0, -0.5, 1.0),
    (0.0, 0.0, 1.0, 0.0),
    (0.0, float("inf"), 1.0, 1.0),
])
def test_noise_factor_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        search.noise_factor(*arguments)


def ideal_devices(gm, cgs):
    """A bare transconductor with Cgs as the nmos, and no pmos, per um of width."""
    capacitance = 1j * OMEGA * cgs
    terminal = np.array([[capacitance, 0, -capacitance],
                         [gm, 0, -gm],
                         [-gm - capacitance, 0, gm + capacitance]]) / search.FINGER_WIDTH
    nmos = dict(density=10e-6 / search.FINGER_WIDTH, gm=gm / search.FINGER_WIDTH,
                cgs=cgs / search.FINGER_WIDTH, admittance=terminal, gamma=1.0)
    zero = lambda density: np.zeros(np.shape(density))
    pmos = dict(gm=zero, cgs=zero, gamma=1.0,
                admittance=lambda density: np.zeros(np.shape(density) + (3, 3), complex))
    return nmos, pmos


def test_network_input_matches_equation_3(monkeypatch):
    for name in ("PAD", "ESD_TO_VSS", "ESD_TO_VDD", "GATE_WIRE", "BOTTOM_PLATE_FRACTION",
                 "MIRROR_OUTPUT_RESISTANCE"):
        monkeypatch.setattr(search, name, 0.0)
    monkeypatch.setattr(search, "COUPLING", 1e-9)
    monkeypatch.setattr(search, "NMOS_BIAS_RESISTANCE", 1e15)
    monkeypatch.setattr(search, "PMOS_FEEDBACK_RESISTANCE", 1e15)
    monkeypatch.setattr(search, "QUALITY", 1e12)

    gm, cgs, source = 20e-3, 200e-15, 1e-9
    total = 1 / (OMEGA ** 2 * cgs)
    nmos, pmos = ideal_devices(gm, cgs)
    network = search.Network([1], [100.0], [total - source], [source], [1e-9],
                             nmos=nmos, pmos=pmos, temperature=300.0)
    impedance = network.input_impedance(2.44e9)[0]

    # equation (3): Re(Zin) = gm Ls / Cgs = 100 ohm, and resonance at 2.44 GHz
    assert impedance.real == pytest.approx(100.0, rel=1e-3)
    assert abs(impedance.imag) < 0.1


def test_parallel_inductors():
    assert search.parallel(2e-9, 2e-9) == pytest.approx(1e-9)
    assert search.parallel(1e-9, 3e-9) == pytest.approx(0.75e-9)


def test_density_outside_the_sweep_fails():
    figures = {"density": np.array([1e-6, 2e-6, 4e-6]), "gm": np.array([1.0, 2.0, 3.0])}
    assert devices.at_density(figures, 3e-6)["gm"] == pytest.approx(2.5)
    with pytest.raises(ValueError):
        devices.at_density(figures, 8e-6)
