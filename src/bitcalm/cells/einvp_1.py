from bitcalm.draw import CellLayout

NAME = "bcr_einvp_1"
PORTS = ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 5


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    r = cell.rules
    h = cell.height
    gate_l = r.poly.width
    cut = r.licon.size
    cut_pitch = cut + r.licon.spacing
    to_gate = r.licon.gate_spacing
    li_gap = r.li1.spacing
    li_end = r.li1.licon_enclosure_one_direction
    poly_gap = r.poly.spacing

    # rows: the TE inverter is 0.42 um wide, the stack 0.65 um (n) and 1.0 um (p)
    n_bottom = r.poly.endcap + poly_gap // 2
    n_short, n_tall = n_bottom + 420, n_bottom + 650
    p_top = h - n_bottom
    p_short, p_tall = p_top - 420, p_top - 1000

    # columns, left to right: teb | TE inverter gate | rails | enable gate | middle | A gate | Z
    teb_x = r.diff.spacing // 2 + r.licon.diff_enclosure
    inv_gate = teb_x + cut + to_gate
    rail_x = inv_gate + gate_l + to_gate
    n_step = inv_gate + gate_l + r.poly.diff_spacing
    en_n = n_step + r.poly.diff_extension
    # the p enable gate takes its contact beside the end of the TE route to the n enable gate
    en_p = en_n + gate_l + poly_gap
    rail_p_x = en_p - to_gate - cut
    p_step = rail_p_x - r.licon.diff_enclosure
    en_pad = (en_p, en_p + cut + 2 * r.licon.poly_enclosure)
    a_gate = en_pad[1] + poly_gap
    z_x = a_gate + gate_l + to_gate
    right = z_x + cut + r.licon.diff_enclosure
    left = r.diff.spacing // 2
    assert right + r.diff.spacing // 2 <= cell.width

    # diffusion and gates
    cell.diff("n", left, n_bottom, right, n_short)
    cell.diff("n", n_step, n_bottom, right, n_tall)
    cell.diff("p", left, p_short, right, p_top)
    cell.diff("p", p_step, p_tall, right, p_top)
    cell.gate("n", inv_gate, n_bottom, n_short)
    cell.gate("p", inv_gate, p_short, p_top)
    cell.gate("n", en_n, n_bottom, n_tall)
    cell.gate("p", en_p, p_tall, p_top)
    cell.gate("n", a_gate, n_bottom, n_tall)
    cell.gate("p", a_gate, p_tall, p_top)

    # poly: gate ends, the TE route and the three pads
    low, high = n_bottom - r.poly.endcap, p_top + r.poly.endcap
    te_route = (n_tall + r.poly.diff_spacing, n_tall + r.poly.diff_spacing + gate_l)
    cell.poly(inv_gate, low, inv_gate + gate_l, n_bottom)
    cell.poly(inv_gate, n_short, inv_gate + gate_l, p_short)
    cell.poly(inv_gate, p_top, inv_gate + gate_l, high)
    cell.poly(inv_gate, te_route[0], en_n + gate_l, te_route[1])
    cell.poly(en_n, low, en_n + gate_l, n_bottom)
    cell.poly(en_n, n_tall, en_n + gate_l, te_route[1])
    cell.poly(en_p, p_top, en_p + gate_l, high)
    cell.poly(a_gate, low, a_gate + gate_l, n_bottom)
    cell.poly(a_gate, n_tall, a_gate + gate_l, p_tall)
    cell.poly(a_gate, p_top, a_gate + gate_l, high)

    pad_y = n_tall + r.licon.poly_diff_spacing
    pad_enc, pad_end = r.licon.poly_enclosure, r.licon.poly_enclosure_one_direction
    cell.poly(en_pad[0], pad_y - pad_end, en_pad[1], pad_y + cut + pad_end)
    cell.poly(en_p, pad_y + cut + pad_end, en_p + gate_l, p_tall)
    en_cut = en_p + pad_enc
    cell.poly_contact(en_cut, pad_y)

    # the teb route runs at the level of the enable pad, TE's pin just above it
    teb_route = (pad_y, pad_y + cut)
    te_cut = (p_step - r.licon.poly_pdiff_spacing - cut, teb_route[1] + li_gap + li_end)
    cell.poly(inv_gate, te_cut[1] - pad_end, te_cut[0] + cut + pad_enc, te_cut[1] + cut + pad_end)
    cell.poly_contact(*te_cut)

    # Z wraps round the A pad, which sits under the Z contacts between the rows
    z_strip = (en_cut + cut + li_gap, en_cut + 2 * cut + li_gap)
    a_cut = (z_strip[1] + li_gap, p_tall - r.licon.poly_pdiff_spacing - cut)
    cell.poly(a_gate + gate_l, a_cut[1] - pad_end, a_cut[0] + cut + pad_enc, a_cut[1] + cut + pad_end)
    cell.poly_contact(*a_cut)

    # nitride poly cut across the cell, as the kit's cells draw it, so that it merges with a neighbour's
    npc = r.licon.npc_enclosure
    cell.hint("NPC", [(0, pad_y - npc, cell.width, a_cut[1] + cut + npc),
                      (0, pad_y - npc, te_cut[0] + cut + npc, te_cut[1] + cut + npc)])

    # diffusion contacts
    n_cut = n_bottom + r.licon.diff_enclosure_one_direction
    p_cut = p_top - r.licon.diff_enclosure_one_direction - cut
    cell.diff_contacts("n", teb_x, [n_cut])
    cell.diff_contacts("p", teb_x, [p_short + r.licon.diff_enclosure_one_direction])
    cell.diff_contacts("n", rail_x, [n_cut])
    cell.diff_contacts("p", rail_x, [p_short + r.licon.diff_enclosure_one_direction])
    cell.diff_contacts("p", rail_p_x, [p_cut - cut_pitch, p_cut])
    cell.diff_contacts("n", z_x, [n_cut, n_cut + cut_pitch])
    z_p_cuts = [p_tall + r.licon.diff_enclosure_one_direction + k * cut_pitch for k in range(3)]
    cell.diff_contacts("p", z_x, z_p_cuts)

    # li1: teb
    p_short_cut = p_short + r.licon.diff_enclosure_one_direction
    cell.li(teb_x - li_end, n_cut, teb_x + cut + li_end, n_cut + cut)
    cell.li(teb_x, n_cut, teb_x + cut, p_short_cut + cut + li_end)
    cell.li(teb_x, teb_route[0], en_cut + cut, teb_route[1])
    cell.li(en_cut, pad_y - li_end, en_cut + cut, pad_y + cut + li_end)

    # li1: rails
    cell.li(rail_x, 0, rail_x + cut, n_cut + cut + li_end)
    cell.li(rail_x, p_short_cut - li_end, rail_x + cut, h)
    cell.li(rail_p_x, p_cut - cut_pitch - li_end, rail_p_x + cut, h)

    # li1: TE pin
    landing = cell.li1_tracks()[1] + r.mcon.size // 2
    te_pin = cell.li(te_cut[0], te_cut[1] - li_end, landing, te_cut[1] + cut + li_end)
    cell.pin("TE", te_pin, "input")

    # li1: Z
    z_top = (z_strip[0], z_p_cuts[0], z_x + cut + li_end, z_p_cuts[-1] + cut)
    cell.li(z_x - li_end, n_cut, z_x + cut + li_end, n_cut + cut_pitch + cut)
    cell.li(z_strip[0], n_cut + cut_pitch, z_x, n_cut + cut_pitch + cut)
    cell.li(z_strip[0], n_cut + cut_pitch, z_strip[1], z_top[1])
    cell.li(*z_top)
    landing = cell.li1_tracks()[3] - r.mcon.size // 2
    z_pin = cell.li(landing, z_p_cuts[1] - 100, z_strip[1], z_p_cuts[1] + cut)
    cell.pin("Z", z_pin, "output")

    # li1: A pin
    a_pin = cell.li(a_cut[0], a_cut[1] - li_end, a_cut[0] + 190, a_cut[1] + cut + li_end)
    cell.pin("A", a_pin, "input")
    return cell
