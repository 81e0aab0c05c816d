from otrank.template import GRID_UM, MIN_L_NMOS_UM, MIN_L_PMOS_UM, MIN_W_UM, on_grid

MODELS = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "min_l_um": MIN_L_NMOS_UM},
    "sg13_hv_pmos": {"pcell": "pmosHV", "min_l_um": MIN_L_PMOS_UM},
}


class DeviceError(ValueError):
    pass


def check_size(model, w_um, l_um, ng=1):
    """Refuse sizes that the nmosHV and pmosHV PCells would round down without a warning."""
    if model not in MODELS:
        raise DeviceError(f"{model}: only sg13_hv_nmos and sg13_hv_pmos are used")
    for name, value in (("W", w_um), ("L", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DeviceError(f"{model}: {name} must be a number in um, got {value!r}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise DeviceError(f"{model}: ng must be a whole number of fingers, got {ng!r}")
    if not on_grid(l_um, GRID_UM):
        raise DeviceError(f"{model}: L = {l_um} um is off the {GRID_UM * 1000:.0f} nm grid")
    finger = w_um / ng
    if not on_grid(finger, GRID_UM):
        raise DeviceError(f"{model}: W/ng = {finger:.5f} um is off the {GRID_UM * 1000:.0f} nm grid")
    if l_um < MODELS[model]["min_l_um"] - 1e-9:
        raise DeviceError(f"{model}: L = {l_um} um is below {MODELS[model]['min_l_um']} um")
    if finger < MIN_W_UM - 1e-9:
        raise DeviceError(f"{model}: W/ng = {finger} um is below {MIN_W_UM} um")
    return MODELS[model]["pcell"]
