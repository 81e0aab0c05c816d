from row import Cell, main


def draw():
    # The tap has no pSD over its NWell tie, so the pSD band stops at both sides of the cell.
    cell = Cell("ot_hv_tap", sites=3, psd_band=False)
    low, high = cell.template.nmos_band_um
    cell.ptap(0.33, low, 0.78, high - low)
    low, high = cell.template.pmos_band_um
    cell.ntap(0.33, low, 0.78, high - low)

    # TIES TO RAILS
    cell.box("Metal1", 0.47, 0, 0.97, cell.template.nmos_band_um[1] - 0.09)
    cell.box("Metal1", 0.47, cell.template.pmos_band_um[0] + 0.09, 0.97, cell.height)
    return cell


main(draw)
