# ------------------------------------------------------------------
# row.py   rails, wells, pSD and ties of a row cell
# ------------------------------------------------------------------
from tapbank.drawing import Box, to_dbu
from tapbank.errors import DrawError


def draw_frame(cell, spec, psd_gaps=()):
    """Rails as VDD and VSS pins, NWell and pSD at the spec's abutting edges.

    psd_gaps are (left, right) spans cut out of the pSD over the PMOS, for an NWell tie.
    """
    width = cell.width
    vss_bottom, vss_top = spec.rails.vss_y
    vdd_bottom, vdd_top = spec.rails.vdd_y
    cell.add_pin("VSS", "INOUT", "Metal1", Box(0, to_dbu(vss_bottom), width, to_dbu(vss_top)), use="GROUND")
    cell.add_pin("VDD", "INOUT", "Metal1", Box(0, to_dbu(vdd_bottom), width, to_dbu(vdd_top)), use="POWER")

    for layer, band, gaps in (
        ("NWell", spec.nwell,      ()),
        ("pSD",   spec.psd_device, psd_gaps),
        ("pSD",   spec.psd_tie,    ()),
    ):
        overhang = to_dbu(band.overhang)
        bottom, top = (to_dbu(y) for y in band.y)
        edges = [-overhang] + [x for gap in sorted(gaps) for x in gap] + [width + overhang]
        for left, right in zip(edges[0::2], edges[1::2]):
            cell.add(layer, Box(left, bottom, right, top))


def draw_ties(cell, spec, rules):
    """Tie Activ under both rails, one contact centred in each site.

    Rows that share a rail overlay their tie contacts, so every cell keeps the
    kit's raster of one contact in the middle of each site.
    """
    site  = to_dbu(spec.row.site_width)
    size  = to_dbu(rules.value("Cnt.a"))
    space = to_dbu(rules.value("Cnt.b"))
    if site - size < space:
        raise DrawError(f"{cell.name}: a contact a site breaks Cnt.b at a {site} nm site")
    if cell.width % site:
        raise DrawError(f"{cell.name}: width {cell.width} nm is not a whole number of sites")

    for low, high in (spec.ties.vss_activ_y, spec.ties.vdd_activ_y):
        bottom, top = to_dbu(low), to_dbu(high)
        cell.add("Activ", Box(0, bottom, cell.width, top))
        contact_bottom = (bottom + top - size) // 2
        for left in range((site - size) // 2, cell.width, site):
            cell.add("Cont", Box(left, contact_bottom, left + size, contact_bottom + size))


def contact_column(x_centre, low, high, size, space):
    """Contacts at the least space, from low upward, that fit below high."""
    boxes = []
    bottom = low
    while bottom + size <= high:
        boxes.append(Box(x_centre - size // 2, bottom, x_centre - size // 2 + size, bottom + size))
        bottom += size + space
    return boxes
