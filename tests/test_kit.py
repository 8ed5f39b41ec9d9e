# Kit and device lookup

import pytest

from hosprim.kit import KitError, find_device, find_kit


def test_installed_kit_is_found():
    assert find_kit("sky130A").name == "sky130A"


def test_kit_not_installed():
    with pytest.raises(KitError, match="kit 'nokit' is not installed"):
        find_kit("nokit")


def test_unknown_device():
    with pytest.raises(KitError, match="unknown device 'nfet_g5v0d10v5'"):
        find_device("nfet_g5v0d10v5")


def test_device_minimums():
    for name in ("nfet_01v8", "pfet_01v8"):
        device = find_device(name)
        assert (device.min_w, device.min_l) == (0.42, 0.15)
