import math

import numpy as np
import pytest

from molpad import cm_loop, core_currents, mode_contributions

CORE = """\
.subckt output_stage gmp gmn gap gan dp dn vcas2 vss
X0 sp gmp vss vss sg13_lv_nmos w=2u l=0.13u
X1 vss gmn sn vss sg13_lv_nmos w=2u l=0.13u
X2 sp gap vss vss sg13_lv_nmos w=2u l=0.13u
X3 sn gan vss vss sg13_lv_nmos w=2u l=0.13u
X4 sp vcas2 dp vss sg13_hv_nmos w=10u l=0.45u
X5 dn vcas2 sn vss sg13_hv_nmos w=10u l=0.45u
X6 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X7 vss gmp dantenna l=0.78u w=0.78u
Cw0 gmp vss 1.5e-14
Cw1 gmn vss 1.4e-14
Cw2 gmn gmp 2e-15
.ends output_stage
"""


def test_devices_fall_into_their_groups():
    devices = core_currents.core_devices(CORE)
    assert [(name, group) for name, group, _ in devices] == [
        ("x0", "main_p"), ("x1", "main_n"), ("x2", "aux_p"), ("x3", "aux_n"), ("x4", "cas_p"), ("x5", "cas_n")]


def test_a_device_on_no_side_fails():
    with pytest.raises(core_currents.ProbeError):
        core_currents.core_devices(CORE.replace("X4 sp vcas2 dp", "X4 sp vcas2 sn"))


def test_a_missing_group_fails():
    with pytest.raises(core_currents.ProbeError, match="cas_n"):
        core_currents.core_devices(CORE.replace("X5 dn vcas2 sn vss sg13_hv_nmos w=10u l=0.45u\n", ""))


def test_probes_sit_in_series_with_every_pin():
    text = core_currents.probed(CORE)
    assert ".subckt output_stage gmp_pin gmn_pin gap_pin gan_pin dp_pin dn_pin vcas2_pin vss_pin" in text
    assert "vpin_vss vss_pin vss 0" in text


def test_probes_refuse_other_pins():
    with pytest.raises(core_currents.ProbeError):
        core_currents.probed(CORE.replace("vcas2 vss\n", "vss vcas2\n", 1))


def test_twin_groups():
    assert mode_contributions.orbit("gmn", "vss") == "gmp-vss / gmn-vss"
    assert mode_contributions.orbit("dp", "sn") == "dn-sp / dp-sn"
    assert mode_contributions.orbit("gmp", "gmn") == "gmn-gmp"


def test_wiring_capacitors_are_read_with_their_groups():
    found = mode_contributions.wiring(CORE.splitlines())
    assert [(group, farads) for _, group, _, farads in found] == [
        ("gmp-vss / gmn-vss", 1.5e-14), ("gmp-vss / gmn-vss", 1.4e-14), ("gmn-gmp", 2e-15)]


@pytest.mark.parametrize("line", ["Cw3 gmp 1e-15", "Cw3 gmp vss many", "Cw3 gmp sx 1e-15"])
def test_garbled_capacitor_fails(line):
    text = CORE.replace(".ends", line + "\n.ends")
    with pytest.raises(mode_contributions.ContributionError):
        mode_contributions.wiring(text.splitlines())


def test_molpad_body_lands_on_node_0():
    text = ".subckt molpad inp vdd vss\nr1 inp vss 1k\nc1 vdd vss 1p\n.ends molpad\n"
    assert cm_loop.flattened_top(text) == "r1 inp 0 1k\nc1 vdd 0 1p"


@pytest.mark.parametrize("text", [".subckt molpad inp vdd\nr1 inp vdd 1k\n.ends\n", ".subckt molpad inp vss\nr1 inp vss 1k\n"])
def test_molpad_without_vss_or_end_fails(text):
    with pytest.raises(cm_loop.LoopError):
        cm_loop.flattened_top(text)


def decaying(freq, tau, length=20e-9):
    time = np.arange(0, length, cm_loop.GRID)
    return time, 0.05 * np.exp(-time / tau) * np.sin(2 * math.pi * freq * time)


def test_ring_down_of_a_known_ring():
    time, response = decaying(1.1e9, 3e-9)
    result = cm_loop.ring_down(time, response, 1e-4, low_pass=True)
    assert result["decays"]
    assert result["freq_ghz"] == pytest.approx(1.1, abs=0.06)
    assert result["tau_ns"] == pytest.approx(3.0, rel=0.1)
    assert result["cycles_to_10pct"] == pytest.approx(1.1 * 3.0 * math.log(10), rel=0.15)


def test_ring_that_grows_does_not_decay():
    time, response = decaying(10.5e9, -8e-9)
    result = cm_loop.ring_down(time, response, 1e-4, low_pass=False)
    assert not result["decays"]


def test_interpolation_error_of_a_sine():
    time = np.arange(0, 2e-9, 1e-12)
    value = 0.1 * np.sin(2 * math.pi * 4.88e9 * time)
    error = cm_loop.interpolation_error(time, value, 0.0)
    assert error == pytest.approx(1e-24 / 8 * 0.1 * (2 * math.pi * 4.88e9) ** 2, rel=0.01)
