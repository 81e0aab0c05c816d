import pytest

from otrank.devices import DeviceError, check_size


@pytest.mark.parametrize("model, w, l, ng, pcell", [
    ("sg13_hv_nmos", 1.0, 0.455, 1, "nmosHV"),
    ("sg13_hv_nmos", 0.9, 0.45, 3, "nmosHV"),
    ("sg13_hv_nmos", 0.30, 0.45, 1, "nmosHV"),
    ("sg13_hv_pmos", 0.30, 0.40, 1, "pmosHV"),
    ("sg13_hv_pmos", 1, 0.40, 2, "pmosHV"),
])
def test_on_grid(model, w, l, ng, pcell):
    assert check_size(model, w, l, ng) == pcell


@pytest.mark.parametrize("model, w, l, ng, message", [
    ("sg13_hv_nmos", 1.0, 0.4546, 1, "off the 5 nm grid"),
    ("sg13_hv_nmos", 1.0, 0.45, 3, "W/ng"),
    ("sg13_hv_nmos", 0.6, 0.445, 1, "below 0.45"),
    ("sg13_hv_pmos", 0.6, 0.395, 1, "below 0.4"),
    ("sg13_hv_pmos", 0.295, 0.40, 1, "below 0.3"),
    ("sg13_hv_nmos", 0.295, 0.45, 1, "below 0.3"),
    ("sg13_hv_nmos", 0.6, 0.45, 0, "whole number"),
    ("sg13_hv_nmos", 0.6, 0.45, True, "whole number"),
    ("sg13_hv_nmos", 0.6, 0.45, 1.0, "whole number"),
    ("sg13_hv_nmos", "0.6", 0.45, 1, "W must be a number"),
    ("sg13_hv_nmos", True, 0.45, 1, "W must be a number"),
    ("sg13_hv_pmos", 0.6, "0.40u", 1, "L must be a number"),
    ("sg13_lv_nmos", 0.6, 0.13, 1, "only sg13_hv"),
])
def test_refused(model, w, l, ng, message):
    with pytest.raises(DeviceError, match=message):
        check_size(model, w, l, ng)
