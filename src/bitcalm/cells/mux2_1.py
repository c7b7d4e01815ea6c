from bitcalm.draw import CellLayout

NAME = "bcr_mux2_1"
PORTS = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
SITES = 10


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    r = cell.rules
    h = cell.height
    gate_l = r.poly.width
    cut = r.licon.size
    enc = r.licon.diff_enclosure
    to_gate = r.licon.gate_spacing
    li_gap = r.li1.spacing
    li_end = r.li1.licon_enclosure_one_direction
    poly_gap = r.poly.spacing
    pad_side = r.licon.poly_enclosure
    pad_end = r.licon.poly_enclosure_one_direction
    npc = r.licon.npc_enclosure

    # rows: 0.42 um devices, and the output inverter at 0.65 um (n) and 1.0 um (p)
    n_bottom = r.poly.endcap + poly_gap // 2
    n_small, n_tall = n_bottom + 420, n_bottom + 650
    p_top = h - n_bottom
    p_small, p_tall = p_top - 420, p_top - 1000
    low, high = n_bottom - r.poly.endcap, p_top + r.poly.endcap
    n_cut = cell.edges.li1_rail_half + li_gap + li_end
    p_cut = h - n_cut - cut

    # columns, left to right:
    #   vgnd | A0 | a0b | TG0 | m | vgnd | S | sb | m | TG1 | a1b | A1 | vgnd | X gate | X
    # The S inverter sits between the two transmission gates, so that S and sb reach both
    # gates in poly and li1; the two halves of m join on one met1 strap.
    left = r.diff.spacing // 2
    vgnd1 = left + enc
    a0_gate = vgnd1 + cut + to_gate
    a0b = a0_gate + gate_l + to_gate
    tg0 = a0b + cut + to_gate
    m0 = tg0 + gate_l + to_gate
    p0 = m0 + cut + li_gap
    s_gate = p0 + cut + pad_side + poly_gap
    vgnd2 = s_gate - to_gate - cut
    sb = s_gate + gate_l + to_gate
    p1 = s_gate + gate_l + poly_gap + pad_side
    m1 = p1 + cut + li_gap
    tg1 = m1 + cut + to_gate
    a1b = tg1 + gate_l + to_gate
    a1_gate = a1b + cut + to_gate
    vgnd3 = a1_gate + gate_l + to_gate
    a1_pad = a1b + cut + li_gap
    tall = a1_pad + cut + r.licon.poly_pdiff_spacing
    out_gate = tall + r.poly.diff_extension
    x_cut = out_gate + gate_l + to_gate
    right = x_cut + cut + enc
    gap = r.diff.spacing
    assert vgnd2 - enc >= m0 + cut + enc + gap and m1 - enc >= sb + cut + enc + gap
    assert right + left <= cell.width

    # diffusion and gates
    for x1, x2 in ((left, m0 + cut + enc), (vgnd2 - enc, sb + cut + enc), (m1 - enc, right)):
        cell.diff("n", x1, n_bottom, x2, n_small)
        cell.diff("p", x1, p_small, x2, p_top)
    cell.diff("n", tall, n_bottom, right, n_tall)
    cell.diff("p", tall, p_tall, right, p_top)
    for x in (a0_gate, tg0, s_gate, tg1, a1_gate):
        cell.gate("n", x, n_bottom, n_small)
        cell.gate("p", x, p_small, p_top)
    cell.gate("n", out_gate, n_bottom, n_tall)
    cell.gate("p", out_gate, p_tall, p_top)

    # poly: gate ends, and the full columns of A0, S, A1 and the output gate
    for x in (a0_gate, tg0, s_gate, tg1, a1_gate, out_gate):
        cell.poly(x, low, x + gate_l, n_bottom)
        cell.poly(x, p_top, x + gate_l, high)
    for x in (a0_gate, s_gate, a1_gate):
        cell.poly(x, n_small, x + gate_l, p_small)
    cell.poly(out_gate, n_tall, out_gate + gate_l, p_tall)

    # contacts: the straps joining n and p, and the rails
    for x in (a0b, m0, sb, m1, a1b):
        cell.diff_contacts("n", x, [n_cut])
        cell.diff_contacts("p", x, [p_cut])
        cell.li(x, n_cut - li_end, x + cut, p_cut + cut + li_end)
    for x in (vgnd1, vgnd2, vgnd3):
        cell.contact_column("n", x, [n_cut])
        cell.li(x, 0, x + cut, n_cut)
        cell.contact_column("p", x, [p_cut])
        cell.li(x, p_cut + cut, x + cut, h)
    x_n_cuts = [n_bottom + r.licon.diff_enclosure_one_direction + k * (cut + r.licon.spacing) for k in range(2)]
    x_p_cuts = [p_tall + r.licon.diff_enclosure_one_direction + k * (cut + r.licon.spacing) for k in range(3)]
    x_n = cell.contact_column("n", x_cut, x_n_cuts, across=True)
    x_p = cell.contact_column("p", x_cut, x_p_cuts, across=True)

    # A0: pad over the left rail contacts
    a0_y = 1105
    poly, a0_li = cell.pad(vgnd1, a0_y)
    cell.poly(poly.x2, poly.y1, a0_gate + gate_l, poly.y2)
    a0_pin = cell.li(cell.li1_tracks()[0] - r.mcon.size // 2, a0_y, vgnd1 + cut, a0_y + cut)
    cell.pin("A0", a0_pin, "input")

    # sb on the n gate of TG0: a pad right of m's strap, fed by li1 across the S gate
    p0_y = n_small + r.licon.poly_diff_spacing
    poly, _ = cell.pad(p0, p0_y)
    sb_route = (poly.y1, poly.y1 + gate_l)
    cell.poly(tg0, n_small, tg0 + gate_l, sb_route[1])
    cell.poly(tg0, sb_route[0], poly.x1, sb_route[1])
    cell.li(p0, p0_y, sb + cut, p0_y + cut)

    # S: pad on its inverter's gate, a branch to the p gate of TG0 above the sb pad and one to
    # the n gate of TG1 below everything
    s_y = 1445
    s_cut = sb - li_gap - cut
    s_poly, _ = cell.pad(s_cut, s_y)
    cell.poly(tg0, s_y, s_poly.x1, s_y + gate_l)
    cell.poly(tg0, s_y, tg0 + gate_l, p_small)
    s_low = n_small + r.poly.diff_spacing
    cell.poly(s_gate + gate_l, s_low, tg1 + gate_l, s_low + gate_l)
    cell.poly(tg1, n_small, tg1 + gate_l, s_low + gate_l)
    landing = cell.li1_tracks()[3] - r.mcon.size // 2
    s_pin = cell.li(landing, s_y, s_cut + cut, s_y + cut)
    cell.pin("S", s_pin, "input")

    # sb on the p gate of TG1: a pad beside sb's strap, poly under m's strap
    p1_y = p_small - r.licon.poly_pdiff_spacing - cut
    poly, p1_li = cell.pad(p1, p1_y)
    cell.li(sb, p1_li.y1, p1 + cut, p1_li.y2)
    cell.poly(poly.x2, p1_y, tg1 + gate_l, p1_y + gate_l)
    cell.poly(tg1, p1_y, tg1 + gate_l, p_small)

    # A1: pad over the right rail contacts, clear of the output inverter's diffusion
    a1_y = s_y
    poly, _ = cell.pad(a1_pad, a1_y)
    landing = cell.li1_tracks()[7] + r.mcon.size // 2
    a1_pin = cell.li(a1_pad, a1_y, landing, a1_y + cut)
    cell.pin("A1", a1_pin, "input")

    # X wraps round the output gate's pad, which sits under the X contacts between the rows
    x_strip = out_gate - cut
    m_pad = x_strip + cut + li_gap
    m_y = p_tall - r.licon.poly_pdiff_spacing - cut
    poly, _ = cell.pad(m_pad, m_y)
    cell.poly(out_gate, poly.y1, poly.x1, poly.y2)
    cell.li(x_strip, x_n_cuts[1], x_strip + cut, x_p_cuts[0] + cut)
    cell.li(x_strip, x_n_cuts[1], x_cut, x_n_cuts[1] + cut)
    cell.li(x_strip, x_p_cuts[0], x_cut, x_p_cuts[0] + cut)
    landing = cell.li1_tracks()[9] + r.mcon.size // 2
    x_pin = cell.li(x_n.x1, x_n.y1, landing, x_n.y2)
    cell.pin("X", x_pin, "output")

    # m: the two halves and the output gate on one met1 strap
    strap = [cell.mcon(x, m_y) for x in (m0, m1, m_pad)]
    cell.met1(strap[0].x1, strap[0].y1, strap[-1].x2, strap[0].y2)

    # nitride poly cut across the cell, as the kit draws it, joined over S and sb's pads
    band = (m_y - npc, a0_y + cut + npc)
    cell.hint("NPC", [(0, band[0], cell.width, band[1]),
                      (s_cut - npc, band[1], p1 + cut + npc, p1_y + cut + npc)])
    return cell
