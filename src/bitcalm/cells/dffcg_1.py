"""bcr_dffcg_1: the data-driven clock-gated flip-flop.

Left to right: the XNOR comparator of D and Q, the clock gate with its conditional keeper and the
ckgb inverter, the transmission-gate core of bcr_dfftg_1 run on ckg and ckgb, and the output
inverter.

met1 tracks (bottoms of their mcons) across the cell:
  425   Q, from the output back to the comparator
  795   eq from the comparator to the eq gate; ckgb from the keeper's switch to the core
  1205  Q inside the comparator; ckg from the clock gate to the core and the ckgb inverter
  1575  D, from the core's input pad to the comparator
  1945  ckgb, from the ckgb inverter to the core
"""

import math

from bitcalm.cells import tgcore
from bitcalm.draw import CellLayout

NAME = "bcr_dffcg_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
SITES = 27
EQ_W = 840
# The 0.84 um eq PMOS steps down to the 0.42 um keeper PMOS beyond the ckg contact, which sits in
# the wide diffusion, and a poly.4 space short of the keeper's gate.
STEP_TO_NARROW_GATE = 75


def beside(rise, space):
    """The least x offset on the 5 nm grid at which two shapes whose facing edges are rise
    apart in y keep space corner to corner."""
    if rise >= space:
        return 0
    return 5 * math.ceil((space ** 2 - rise ** 2) ** 0.5 / 5)


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    rw = tgcore.rows(cell)
    cmp = comparator(cell, rw)
    gate = clock_gate(cell, rw, cmp["end"])
    core = tgcore.draw(cell, gate["end"] + cell.rules.diff.spacing // 2, tgcore.MIDDLE_N_MASTER)
    assert core.left == gate["end"] + cell.rules.diff.spacing
    r = cell.rules
    vgnd4 = core.chain_end + r.diff.spacing + r.licon.diff_enclosure
    q_end, q_gate, q_pad = tgcore.output(cell, core, vgnd4)
    assert q_end + r.diff.spacing // 2 <= cell.width, f"needs {q_end + r.diff.spacing // 2} nm"
    tracks(cell, core, cmp, gate, q_gate)

    # nitride poly cut over every poly contact, clear of the output's contacts and of the low
    # ckg contact, round which it leaves a notch an npc.1 width wide
    enc, cut, npc = r.licon.diff_enclosure, r.licon.size, r.licon.npc_enclosure
    y1, y2 = core.n_pad - npc, core.p_pad + cut + npc
    x1, x2 = gate["ckg_x"] - npc, gate["ckg_x"] + cut + npc
    cell.hint("NPC", [(0, y1, x1, y2), (x1, y1, x2, gate["ckg_y"] - npc), (x2, y1, vgnd4 - enc - 55, y2),
                      (vgnd4 - enc - 55, q_pad - npc, q_gate + r.poly.width + 20, q_pad + cut + npc)])
    return cell


def comparator(cell, rw):
    """The NAND2 n = !(D & Q) and the OAI21 eq = !((D | Q) & n), from the left edge.

    Columns, left to right (n row / p row at each contact column):
      rail0  A(D)  pn(- / n)  B(Q)  xn(n / VPWR)  | C pad |
      eq_n(eq / VPWR)  C(n)  eq_p(nmid / eq)  F(Q)  vgnd_c(VGND / -)  E(D)  nmid_c(nmid / VPWR)
    """
    r = cell.rules
    h = cell.height
    gate_l, cut, enc = r.poly.width, r.licon.size, r.licon.diff_enclosure
    to_gate, li_gap, li_end = r.licon.gate_spacing, r.li1.spacing, r.li1.licon_enclosure_one_direction
    poly_gap, pad_side, gap = r.poly.spacing, r.licon.poly_enclosure, r.diff.spacing
    m1_end = r.met1.mcon_enclosure
    contact_pitch = cut + 2 * to_gate
    centred = (cut - gate_l) // 2
    nb, ns, ps, n_cut, p_cut = rw.n_bottom, rw.n_small, rw.p_small, rw.n_cut, rw.p_cut
    t_low, t_mid, t_data = rw.phase_low, rw.phase_mid, rw.data

    left = gap // 2
    rail0 = left + enc
    a_gate = rail0 + cut + to_gate
    pn = a_gate + gate_l + to_gate
    b_gate = a_gate + gate_l + contact_pitch
    xn = b_gate + gate_l + to_gate
    x_end = xn + cut + enc
    # B's pad sits right of B, clear of pn's li1; C's pad right of it, clear of its poly
    b_pad = pn + cut + li_gap
    c_pad = b_pad + cut + 2 * pad_side + poly_gap
    eq_n = c_pad + cut + li_gap
    c_gate = eq_n + cut + to_gate
    eq_p = c_gate + gate_l + to_gate
    f_gate = eq_p + cut + to_gate
    f_pad = f_gate - centred
    vgnd_c = f_gate + gate_l + to_gate
    # E's pad sits high on its gate, with li1 down to the data track, and clears F's pad on
    # the middle track corner to corner
    pad_rise = rw.p_pad - rw.phase_mid - cut - 2 * r.licon.poly_enclosure_one_direction
    e_gate = max(vgnd_c + cut + to_gate,
                 f_pad + cut + pad_side + beside(pad_rise, poly_gap) + pad_side + centred)
    nmid_c = e_gate + gate_l + to_gate
    end = nmid_c + cut + enc
    assert eq_n - enc >= x_end + gap

    # Q runs one track pitch below the lowest inner track, clear of the VGND rail
    t_q = t_low - (t_data - t_mid)
    assert t_q - m1_end >= cell.edges.rail_width // 2 + r.met1.spacing

    # diffusion and gates
    cell.diff("n", left, nb, x_end, ns)
    cell.diff("n", eq_n - enc, nb, end, ns)
    cell.diff("p", left, ps, end, rw.p_top)
    for x in (a_gate, b_gate, c_gate, f_gate, e_gate):
        tgcore.gate_column(cell, rw, x, ns, ps)
    tgcore.rails(cell, rail0, n_cut, p_cut)
    cell.contact_column("n", vgnd_c, [n_cut])
    cell.li(vgnd_c, 0, vgnd_c + cut, n_cut)
    for x in (xn, eq_n, nmid_c):
        cell.contact_column("p", x, [p_cut])
        cell.li(x, p_cut + cut, x + cut, h)

    # n: from the p contact between A and B down, right past the n contact after B, to C's pad
    n_low = ns + r.licon.poly_diff_spacing - li_end
    cell.contact_column("p", pn, [p_cut])
    cell.li(pn, n_low, pn + cut, p_cut)
    cell.contact_column("n", xn, [n_cut])
    cell.li(xn, n_cut, xn + cut, n_low + cut)
    cell.li(pn, n_low, c_pad + cut, n_low + cut)
    c_poly, _ = cell.pad(c_pad, n_low + li_end)
    cell.poly(c_poly.x2 - gate_l, c_poly.y1, c_gate + gate_l, c_poly.y1 + gate_l)

    # nmid: under F and E in li1
    nmid_y = n_cut + cut + li_end + li_gap
    for x in (eq_p, nmid_c):
        cell.contact_column("n", x, [n_cut])
        cell.li(x, n_cut, x + cut, nmid_y + cut)
    cell.li(eq_p, nmid_y, nmid_c + cut, nmid_y + cut)

    # eq: from the n contact left of C over C to the p contact right of it, high enough for F's
    # pad to sit under it; it leaves for the clock gate on the lowest inner track
    eq_y = t_mid + cut + li_end + li_gap
    cell.contact_column("n", eq_n, [n_cut])
    cell.li(eq_n, n_cut, eq_n + cut, eq_y + cut)
    cell.li(eq_n, eq_y, eq_p + cut, eq_y + cut)
    cell.contact_column("p", eq_p, [p_cut])
    cell.li(eq_p, eq_y, eq_p + cut, p_cut)
    cell.tag("eq", (eq_n, eq_y, eq_p + cut, eq_y + cut))
    eq_from = cell.mcon(eq_n, t_low)

    # D on the data track to A (over rail0) and E; Q on the middle track to B and F
    a_poly, _ = cell.pad(rail0, t_data)
    cell.poly(a_poly.x1, a_poly.y1, a_gate + gate_l, a_poly.y2)
    _, e_li = cell.pad(e_gate - centred, rw.p_pad)
    cell.li(e_li.x1, t_data, e_li.x2, e_li.y2)
    cell.pad(b_pad, t_mid)
    cell.pad(f_pad, t_mid)
    d_to = cell.mcon(rail0, t_data)
    cell.mcon(e_gate - centred, t_data)
    q_b = cell.mcon(b_pad, t_mid)
    q_f = cell.mcon(f_pad, t_mid)
    cell.met1(q_b.x1, q_b.y1, q_f.x2, q_f.y2)
    # Q rises from the track under the cell between B's and C's pads, left of eq's mcon
    jog = c_pad - m1_end
    assert jog + cut + r.met1.spacing <= eq_from.x1
    cell.met1(jog, t_q - m1_end, jog + cut, q_b.y2)
    return {"end": end, "eq_from": eq_from, "d_to": d_to, "jog": jog, "t_q": t_q}


def clock_gate(cell, rw, start):
    """The clock gate, the conditional keeper and the ckgb inverter, after a diffusion break.

    Columns, left to right (n row / p row):
      g0(VGND / x)  E(eq)  g1(kn / ckg)  K(ckgb)  g2(ckg / x)  CLK  g3(VGND / VPWR)  I(ckg)  ckgb
    The n row is VGND-E-kn-K-ckg-CLK-VGND-I-ckgb and the p row x-E-ckg-K-x-CLK-VPWR-I-ckgb, so
    the keeper NMOS (K) reaches VGND through the eq NMOS and the keeper PMOS is sourced from x.
    The two x contacts are joined by li1 along the top, and ckg's p contact sits low in the
    0.84 um eq PMOS, so that a strap from it down to the n row passes under that link.
    """
    r = cell.rules
    h = cell.height
    gate_l, cut, enc = r.poly.width, r.licon.size, r.licon.diff_enclosure
    to_gate, li_gap, li_end = r.licon.gate_spacing, r.li1.spacing, r.li1.licon_enclosure_one_direction
    poly_gap, pad_side, gap = r.poly.spacing, r.licon.poly_enclosure, r.diff.spacing
    nb, nc, ns, p_top, ps = rw.n_bottom, rw.n_clocked, rw.n_small, rw.p_top, rw.p_small
    n_cut, p_cut = rw.n_cut, rw.p_cut
    t_low, t_mid, t_high = rw.phase_low, rw.phase_mid, rw.phase_high
    half = r.mcon.size // 2
    p_eq = p_top - EQ_W

    # columns
    g0 = start + gap + enc
    e_gate = g0 + cut + to_gate
    g1 = e_gate + gate_l + to_gate
    wide_end = g1 + cut + enc
    k_gate = wide_end + STEP_TO_NARROW_GATE
    g2 = k_gate + gate_l + to_gate
    # pads: E's over g0 and K's over g2, each li.3 clear of the ckg strap at g1
    e_pad = g1 - li_gap - cut
    k_pad = g1 + cut + li_gap
    assert k_pad + cut + pad_side >= k_gate and e_pad - pad_side <= e_gate + gate_l
    clk_gate = max(g2 + cut + to_gate, k_pad + cut + pad_side + poly_gap)
    g3 = clk_gate + gate_l + to_gate
    # CLK's pin rises to the ckgb track's height between the x contact at g2 and the VPWR
    # contact at g3, where the router can land on it; that contact stands back from CLK for it
    clk_x = clk_gate - (cut - gate_l) // 2
    top_gap = (p_cut - li_end) - (t_high + cut)
    access = max(clk_x, g2 + cut + beside(top_gap, li_gap))
    g3_p = max(g3, access + cut + beside(top_gap, li_gap))
    # I's pad sits over g3 on the ckg track, li.3 clear of the ckgb strap, and its poly clear of
    # CLK's gate and, corner to corner, of CLK's pad above it
    i_reach = li_gap + cut + pad_side - gate_l - to_gate
    clk_reach = clk_x + cut + pad_side - clk_gate
    pad_rise = (rw.p_pad - r.licon.poly_enclosure_one_direction) - (t_mid + cut + r.licon.poly_enclosure_one_direction)
    i_gate = max(g3_p + cut + to_gate, clk_gate + gate_l + poly_gap + i_reach,
                 clk_gate + clk_reach + beside(pad_rise, poly_gap) + i_reach)
    ckgb = i_gate + gate_l + to_gate
    i_pad = ckgb - li_gap - cut
    assert i_pad - pad_side == i_gate - i_reach
    end = ckgb + cut + enc

    # diffusion: 0.36 um n devices but I at 0.42 um; the 0.84 um eq PMOS up to the step
    cell.diff("n", g0 - enc, nb, end, nc)
    cell.diff("n", i_gate - r.poly.diff_extension, nb, end, ns)
    assert i_gate - r.poly.diff_extension >= clk_gate + gate_l + r.poly.diff_spacing
    cell.diff("p", g0 - enc, ps, end, p_top)
    cell.diff("p", g0 - enc, p_eq, wide_end, p_top)
    assert wide_end >= e_gate + gate_l + r.poly.diff_extension

    tgcore.gate_column(cell, rw, e_gate, nc, p_eq)
    for x in (k_gate, clk_gate):
        tgcore.gate_column(cell, rw, x, nc, ps)
    tgcore.gate_column(cell, rw, i_gate, ns, ps)

    # g0: VGND below, its li1 held under E's pad; x above
    cell.diff_contacts("n", g0, [n_cut])
    cell.li(g0 - li_end, n_cut, g0 + cut + li_end, n_cut + cut)
    cell.li(g0, 0, g0 + cut, n_cut)
    cell.contact_column("p", g0, [p_cut])
    # g1: ckg low in the eq PMOS, strapped down to the n row and along it to g2's n contact,
    # which holds its li1 low for K's pad
    ckg_y = p_eq + r.licon.diff_enclosure_one_direction
    cell.diff_contacts("p", g1, [ckg_y])
    strap = cell.li(g1, n_cut, g1 + cut, ckg_y + cut + li_end)
    cell.diff_contacts("n", g2, [n_cut])
    cell.li(g1, n_cut, g2 + cut + li_end, n_cut + cut)
    cell.contact_column("p", g2, [p_cut])
    # x: g0 and g2 joined along the top
    x_link = cell.li(g0, p_cut + cut + li_end - cut, g2 + cut, p_cut + cut + li_end)
    assert x_link.y1 - strap.y2 >= li_gap
    # g3: VGND below, VPWR above and to the right
    cell.contact_column("n", g3, [n_cut])
    cell.li(g3, 0, g3 + cut, n_cut)
    cell.contact_column("p", g3_p, [p_cut])
    cell.li(g3_p, p_cut + cut, g3_p + cut, h)
    tgcore.strap(cell, ckgb, n_cut, p_cut)

    cell.tag("x", (g0, p_cut, g0 + cut, p_cut + cut))
    cell.tag("ckg", (g1, 1000, g1 + cut, 1100))
    cell.tag("ckgb", (ckgb, 1000, ckgb + cut, 1100))
    cell.tag("kn", (g1, nb, g1 + cut, nc), "ndiff")

    # pads: E on the low track, K on the low track, I on the middle track, CLK high
    cell.pad(e_pad, rw.n_pad)
    eq_to = cell.mcon(e_pad, t_low)
    cell.pad(k_pad, rw.n_pad)
    k_to = cell.mcon(k_pad, t_low)
    cell.pad(i_pad, t_mid)
    cell.mcon(i_pad, t_mid)
    _, clk_li = cell.pad(clk_x, rw.p_pad)

    # CLK: the pin holds a track crossing below the pad's top, and the access column reaches
    # the ckgb track's height for the router's mcon
    track_y = min(y for y in cell.met1_tracks() if y + half >= clk_li.y2 - half)
    track_x = min(cell.li1_tracks(), key=lambda x: abs(x - (clk_x + half)))
    x1 = min(clk_x, track_x - half)
    x2 = max(clk_x + cut, track_x + half)
    assert x1 >= strap.x2 + li_gap and x2 <= ckgb - li_gap
    pin = cell.li(x1, track_y - half, x2, track_y + half)
    cell.li(access, clk_li.y1, access + cut, t_high + cut)
    cell.pin("CLK", pin, "input")

    # This one contact joins the ckg drains on the strap below it to every gate that ckg
    # drives: I and the core's pads on the middle track.
    cell.mcon(g1, t_mid)

    # ckgb leaves its inverter on both outer tracks
    ckgb_low = cell.mcon(ckgb, t_low)
    ckgb_high = cell.mcon(ckgb, t_high)
    return {"end": end, "ckg_x": g1, "ckg_y": ckg_y, "eq_to": eq_to, "k_to": k_to,
            "ckgb_low": ckgb_low, "ckgb_high": ckgb_high}


def tracks(cell, core, cmp, gate, q_gate):
    """The met1 tracks between the comparator, the clock gate and the core."""
    r = cell.rules
    cut, to_gate, li_end = r.licon.size, r.licon.gate_spacing, r.li1.licon_enclosure_one_direction
    m1_side, m1_end = r.met1.mcon_enclosure_one_direction, r.met1.mcon_enclosure

    def run(y, x1, x2):
        cell.met1(x1, y - m1_end, x2, y + cut + m1_end)

    # eq to the eq gate; ckg from g1 over I to the core's last middle pad; ckgb on the low
    # track from K to the core's last low pad, and on the high track to its last high pad
    run(core.phase_low, cmp["eq_from"].x1, gate["eq_to"].x2)
    run(core.phase_mid, gate["ckg_x"] - m1_side, core.fbsc_pad + cut + m1_side)
    run(core.phase_low, gate["k_to"].x1, core.tgs_pad + cut + m1_side)
    run(core.phase_high, gate["ckgb_high"].x1, core.fbsc_pad + cut + m1_side)

    # D from the core's input pad back to the comparator
    vgnd1 = core.vgnd1
    cell.li(vgnd1, core.data - li_end, vgnd1 + cut, core.data + cut + li_end)
    cell.li(vgnd1, cell.pins["D"].y1, vgnd1 + cut, core.data)
    d_from = cell.mcon(vgnd1, core.data)
    cell.met1(cmp["d_to"].x1, cmp["d_to"].y1, d_from.x2, d_from.y2)

    # Q from the output strap back to the comparator, under the cell
    q_x = q_gate + r.poly.width + to_gate
    q_from = cell.mcon(q_x, cmp["t_q"])
    cell.met1(cmp["jog"], q_from.y1, q_from.x2, q_from.y2)
