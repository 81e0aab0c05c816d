from row import Cell, main


def draw():
    # Rails, NWell, pSD, ThickGateOx and DigiBnd come from the row, so one site needs nothing more.
    return Cell("ot_hv_fill_1", sites=1)


main(draw)
