# ------------------------------------------------------------------
# cap.py   tdc_cap, the slice end cap and tap cell
# ------------------------------------------------------------------
from tapbank.drawing import Box, Cell, to_dbu
from tapbank.row import contact_column, draw_frame, draw_ties

NAME = "tdc_cap"

# Three sites keep the tap column short in the line's hop and leave room for the
# tie stripes between the pSD halves; no kit fill or decap cell is three sites wide.
WIDTH_SITES = 3

FEED_THROUGHS = (("T1", "VCTRL"), ("T2", "LINE"))


def draw(rules, spec):
    rule = rules.value
    site = to_dbu(spec.row.site_width)
    width = WIDTH_SITES * site
    cell = Cell(NAME, width, to_dbu(spec.row.height), site=spec.row.site, lef_class="CORE WELLTAP")

    # ------------------------------------------------------------------
    # tie stripes
    # ------------------------------------------------------------------
    # A substrate stripe rises from the VSS tie and an NWell stripe hangs from
    # the VDD tie, both in the middle of the cap, each with a contact column at
    # the least Cont space. They lower the well and substrate resistance of the
    # tap column beyond what the rail ties alone give.
    size       = to_dbu(rule("Cnt.a"))
    space      = to_dbu(rule("Cnt.b"))
    enclosure  = to_dbu(rule("Cnt.c"))
    centre     = width // 2
    half       = max(to_dbu(rule("Act.a")), size + 2 * enclosure) // 2
    nwell_edge = to_dbu(spec.nwell.y[0])
    vss_tie    = [to_dbu(y) for y in spec.ties.vss_activ_y]
    vdd_tie    = [to_dbu(y) for y in spec.ties.vdd_activ_y]
    vss_contact_top    = (vss_tie[0] + vss_tie[1] + size) // 2
    vdd_contact_bottom = (vdd_tie[0] + vdd_tie[1] - size) // 2

    psd_enclosure = to_dbu(rule("pSD.c1"))
    psd_band      = to_dbu(spec.psd_device.y[0])
    psd_top       = psd_band - to_dbu(rule("pSD.b"))
    substrate_top = min(nwell_edge - to_dbu(rule("NW.f")), psd_top - psd_enclosure)
    substrate_contacts = contact_column(centre, vss_contact_top + space, substrate_top - enclosure, size, space)
    substrate_top = substrate_contacts[-1].top + enclosure
    cell.add("Activ", Box(centre - half, vss_tie[0], centre + half, substrate_top))

    psd_half = max(half + psd_enclosure, -(-to_dbu(rule("pSD.a")) // 2))
    cell.add("pSD", Box(centre - psd_half, to_dbu(spec.psd_tie.y[0]), centre + psd_half, psd_top))

    nwell_bottom = nwell_edge + to_dbu(rule("NW.e"))
    nwell_contacts = contact_column(centre, nwell_bottom + enclosure, vdd_contact_bottom - space, size, space)
    shift = vdd_contact_bottom - space - nwell_contacts[-1].top
    nwell_contacts = [Box(b.left, b.bottom + shift, b.right, b.top + shift) for b in nwell_contacts]
    nwell_bottom = nwell_contacts[0].bottom - enclosure
    cell.add("Activ", Box(centre - half, nwell_bottom, centre + half, vdd_tie[1]))

    # Metal1 straps
    strap_half = max(to_dbu(rule("M1.a")), size + 2 * to_dbu(rule("M1.c"))) // 2
    endcap     = to_dbu(rule("M1.c1"))
    vss_rail_top    = to_dbu(spec.rails.vss_y[1])
    vdd_rail_bottom = to_dbu(spec.rails.vdd_y[0])
    cell.add("Metal1", Box(centre - strap_half, vss_rail_top, centre + strap_half, substrate_contacts[-1].top + endcap))
    cell.add("Metal1", Box(centre - strap_half, nwell_contacts[0].bottom - endcap, centre + strap_half, vdd_rail_bottom))
    for box in substrate_contacts + nwell_contacts:
        cell.add("Cont", box)

    # ------------------------------------------------------------------
    # rails, wells, pSD and rail ties
    # ------------------------------------------------------------------
    # The pSD over the PMOS band opens around the NWell stripe, which must stay N+.
    gap = half + to_dbu(rule("pSD.d1"))
    gap = max(gap, psd_half)
    draw_frame(cell, spec, psd_gaps=[(centre - gap, centre + gap)])
    draw_ties(cell, spec, rules)

    # ------------------------------------------------------------------
    # feed-throughs
    # ------------------------------------------------------------------
    half_track = to_dbu(rule("M3.a")) // 2
    for track_name, net in FEED_THROUGHS:
        y = to_dbu(spec.track[track_name].y)
        cell.add_pin(net, "INOUT", "Metal3", Box(0, y - half_track, width, y + half_track))
    return cell
