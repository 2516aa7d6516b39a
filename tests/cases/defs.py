# Placed-row cases for the row checks

WIDTHS = {"hc_tap_1": 2, "hc_fill_1": 1, "hc_fill_2": 2, "hc_fill_4": 4, "hc_inv_1": 4, "gap": 1}


def row_def(cells, sites=None, reverse=False):
    """A DEF with one row holding cells from its left edge; sites defaults to their sum."""
    total = sum(WIDTHS[master] if count is None else count for master, count in cells)
    sites = sites if sites is not None else total
    lines = ["VERSION 5.8 ;", "DESIGN probe ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {sites * 480 + 9600} 16380 ) ;",
             f"ROW ROW_0 hc_site 4800 5460 N DO {sites} BY 1 STEP 480 0 ;"]
    components, x = [], 4800
    for index, (master, count) in enumerate(cells):
        width = WIDTHS[master] if count is None else count
        if master != "gap":
            components.append(f"    - c{index} {master} + PLACED ( {x} 5460 ) N ;")
        x += width * 480
    if reverse:
        components.reverse()
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def tapped_row(fill_sites):
    """Taps at both ends with fill_sites of fill between them."""
    cells = [("hc_tap_1", None)]
    cells += [("hc_fill_4", None)] * (fill_sites // 4) + [("hc_fill_1", None)] * (fill_sites % 4)
    return cells + [("hc_tap_1", None)]
