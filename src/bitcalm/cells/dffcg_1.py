"""bcr_dffcg_1: the data-driven clock-gated flip-flop.

Left to right: the XNOR comparator of D and Q, the clock gate with its keeper and the ckgb
buffer, the transmission-gate core of bcr_dfftg_1 run on ckg and ckgb, and the output inverter.

met1 tracks (bottoms of their mcons) across the cell:
  425   Q, from the output back to the comparator
  795   eq from the comparator to the clock gate; ckg from the bridge over the keeper to the core
  1205  Q inside the comparator; ckgb from the keeper's switch to the core
  1575  D, from the core's input pad to the comparator
  1945  ckg, from the one contact on the ckg drains to the core
"""

from bitcalm.cells import tgcore
from bitcalm.draw import CellLayout

NAME = "bcr_dffcg_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
SITES = 34
KEEPER_L = 2500
EQ_W = 840
# The 0.84 um EQ device meets the 0.42 um CLK device at a step in x that lies a poly.7
# extension past EQ and, as in the core, 0.145 um past CLK.
STEP_TO_NARROW_GATE = 145


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    r = cell.rules
    h = cell.height
    gate_l, cut, enc = r.poly.width, r.licon.size, r.licon.diff_enclosure
    to_gate, li_gap, li_end = r.licon.gate_spacing, r.li1.spacing, r.li1.licon_enclosure_one_direction
    poly_gap, pad_side, gap = r.poly.spacing, r.licon.poly_enclosure, r.diff.spacing
    m1_side, m1_end = r.met1.mcon_enclosure_one_direction, r.met1.mcon_enclosure
    half = r.mcon.size // 2
    contact_pitch = cut + 2 * to_gate
    centred = (cut - gate_l) // 2

    # comparator columns, left to right (n row / p row at each contact column):
    #   rail0  A(D)  pn(- / n)  B(Q)  xn(n / VPWR)  | C pad |
    #   eq_n(eq / VPWR)  C(n)  eq_p(nmid / eq)  F(Q)  vgnd_c(VGND / -)  E(D)  nmid_c(nmid / VPWR)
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
    f_pad = eq_p + cut + li_gap
    vgnd_c = f_gate + gate_l + to_gate
    e_gate = max(vgnd_c + cut + to_gate, f_pad + cut + 2 * pad_side + poly_gap + centred)
    nmid_c = e_gate + gate_l + to_gate
    cmp_end = nmid_c + cut + enc
    assert eq_n - enc >= x_end + gap

    # clock gate columns:
    #   rail1  CLK  (x on p)  EQ(p only)  ckg  K(ckgb)  KL(long)  rail2  I(ckg)  ckgb
    # The keeper is split: K switches it on ckgb, and the long devices KL, their gates tied to
    # the opposite rails, make it weak without loading ckgb.
    # CLK's pad sits on an li1 track, so that the pin is the pad alone and its wiring small
    tracks = cell.li1_tracks()
    clk_track = min(x for x in tracks if x - half >= cmp_end + gap + enc + to_gate)
    clk_gate = clk_track - half + cut
    rail1 = clk_gate - to_gate - cut
    # EQ's pad is centred under its gate, a poly.2 space from CLK; x holds the step
    eq_gate = clk_gate + gate_l + max(poly_gap + pad_side + centred,
                                      STEP_TO_NARROW_GATE + r.poly.diff_extension)
    eq_pad = eq_gate - centred
    ckg = eq_pad + cut + li_gap
    k_gate = ckg + cut + to_gate
    k_pad = ckg + cut + li_gap
    long_gate = k_gate + gate_l + poly_gap
    long_end = long_gate + KEEPER_L
    # over the long gates: the ckg bridge, then the ties of the p gate to VGND and the n gate
    # to VPWR, each a pad with an li1 column to its rail
    bridge = k_pad + cut + li_gap
    vgnd_tie = bridge + cut + li_gap
    vpwr_tie = vgnd_tie + cut + li_gap
    assert vpwr_tie + cut + pad_side <= long_end
    rail2 = long_end + to_gate
    # I's pad stands a poly.2 space from the long gates, ckgb's strap an li.3 space from it
    i_pad = long_end + poly_gap + pad_side
    ckgb = i_pad + cut + li_gap
    i_gate = ckgb - to_gate - gate_l
    assert i_gate >= rail2 + cut + to_gate
    gate_end = ckgb + cut + enc

    # The core's D pin takes the first li1 track that clears ckgb's strap.
    d_track = min(x for x in tracks if x - half >= ckgb + cut + li_gap)
    vgnd1 = max(gate_end + gap + enc, d_track + half - cut)
    core = tgcore.draw(cell, vgnd1 - enc - left)
    assert core.vgnd1 == vgnd1
    vgnd4 = core.chain_end + gap + enc
    q_end, q_gate, q_pad = tgcore.output(cell, core, vgnd4)
    assert q_end + left <= cell.width

    nb, ns, nc, p_top, ps = core.n_bottom, core.n_small, core.n_clocked, core.p_top, core.p_small
    low, high, n_cut, p_cut = core.low, core.high, core.n_cut, core.p_cut
    p_eq = p_top - EQ_W
    t_low, t_mid, t_data, t_high = core.phase_low, core.phase_mid, core.data, core.phase_high
    # Q runs one track pitch below the lowest clock track, clear of the VGND rail
    t_q = t_low - (t_data - t_mid)
    assert t_q - m1_end >= cell.edges.rail_width // 2 + r.met1.spacing

    # comparator diffusion and gates
    cell.diff("n", left, nb, x_end, ns)
    cell.diff("n", eq_n - enc, nb, cmp_end, ns)
    cell.diff("p", left, ps, cmp_end, p_top)
    for x in (a_gate, b_gate, c_gate, f_gate, e_gate):
        tgcore.gate_column(cell, core, x, ns, ps)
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

    # eq: from the n contact left of C over C to the p contact right of it; it leaves for the
    # clock gate on the lowest inner track
    eq_y = nmid_y + cut + li_gap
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
    cell.pad(e_gate - centred, t_data)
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

    # clock gate: the n device on CLK runs at 0.36 um to the ckg contact; EQ has no n device
    cell.diff("n", rail1 - enc, nb, k_gate - r.poly.diff_extension, nc)
    cell.diff("n", k_gate - r.poly.diff_extension, nb, gate_end, ns)
    cell.diff("p", rail1 - enc, ps, gate_end, p_top)
    wide = (eq_gate - r.poly.diff_extension, eq_gate + gate_l + r.poly.diff_extension)
    assert wide[1] <= k_gate - STEP_TO_NARROW_GATE
    cell.diff("p", wide[0], p_eq, wide[1], p_top)
    tgcore.gate_column(cell, core, clk_gate, nc, ps)
    cell.gate("p", eq_gate, p_eq, p_top)
    cell.poly(eq_gate, p_top, eq_gate + gate_l, high)
    eq_poly, _ = cell.pad(eq_pad, core.n_pad)
    cell.poly(eq_gate, eq_poly.y2, eq_gate + gate_l, p_eq)
    cell.tag("x", (clk_gate + gate_l, ps, eq_gate, p_top), "pdiff")
    for x in (k_gate, i_gate):
        tgcore.gate_column(cell, core, x, ns, ps)
    endcap = r.poly.endcap
    cell.gate("n", long_gate, nb, ns, KEEPER_L)
    cell.poly(long_gate, low, long_end, nb)
    cell.poly(long_gate, ns, long_end, ns + endcap)
    cell.gate("p", long_gate, ps, p_top, KEEPER_L)
    cell.poly(long_gate, ps - endcap, long_end, ps)
    cell.poly(long_gate, p_top, long_end, high)
    tie_n, _ = cell.pad(vpwr_tie, ns + r.licon.poly_diff_spacing)
    cell.poly(tie_n.x1, ns, tie_n.x2, tie_n.y1)
    cell.li(vpwr_tie, tie_n.y1, vpwr_tie + cut, h)
    tie_p, _ = cell.pad(vgnd_tie, ps - r.licon.poly_pdiff_spacing - cut)
    cell.poly(tie_p.x1, tie_p.y2, tie_p.x2, ps)
    cell.li(vgnd_tie, 0, vgnd_tie + cut, tie_p.y2)
    tgcore.rails(cell, rail1, n_cut, p_cut)
    tgcore.rails(cell, rail2, n_cut, p_cut)
    tgcore.strap(cell, ckg, n_cut, p_cut)
    tgcore.strap(cell, ckgb, n_cut, p_cut)
    cell.tag("ckg", (ckg, 1000, ckg + cut, 1100))
    cell.tag("ckgb", (ckgb, 1000, ckgb + cut, 1100))

    # CLK: the pin is the pad over rail1
    clk_x = clk_gate - cut
    cell.pad(clk_x, t_mid)
    clk_pin = cell.li(clk_x, t_mid - 100, clk_x + cut, t_mid + cut)
    cell.pin("CLK", clk_pin, "input")

    # eq to EQ's pad
    eq_to = cell.mcon(eq_pad, t_low)
    cell.met1(eq_from.x1, eq_from.y1, eq_to.x2, eq_to.y2)

    # ckgb to the keeper's switch; I's pad on the low ckg track
    cell.pad(k_pad, t_mid)
    k_link = cell.mcon(k_pad, t_mid)
    cell.mcon(ckgb, t_mid)
    cell.pad(i_pad, core.n_pad + (ns - nc))
    cell.mcon(i_pad, t_low)

    # This one contact joins the ckg drains on the strap below it to every gate that ckg
    # drives: the high track, and through the bridge over the keeper the low track and I.
    cell.mcon(ckg, t_high)
    cell.li(bridge, t_low, bridge + cut, t_high + cut)
    bridge_low = cell.mcon(bridge, t_low)
    cell.mcon(bridge, t_high)

    # the core's tracks: ckg low and high, ckgb in the middle, each to its last clocked pad
    last = {t_low: core.fbsc_pad, t_mid: core.fbsc_pad, t_high: core.tgs_pad}
    starts = {t_low: bridge_low.x1, t_mid: k_link.x1, t_high: ckg - m1_side}
    for y in (t_low, t_mid, t_high):
        cell.met1(starts[y], y - m1_end, last[y] + cut + m1_side, y + cut + m1_end)

    # D from the core's input pad back to the comparator
    cell.li(vgnd1, t_data - li_end, vgnd1 + cut, t_data + cut + li_end)
    cell.li(vgnd1, cell.pins["D"].y1, vgnd1 + cut, t_data)
    d_from = cell.mcon(vgnd1, t_data)
    cell.met1(d_to.x1, d_to.y1, d_from.x2, d_from.y2)

    # Q from the output strap back to the comparator, under the cell
    q_x = q_gate + gate_l + to_gate
    q_from = cell.mcon(q_x, t_q)
    cell.met1(jog, q_from.y1, q_from.x2, q_from.y2)

    # nitride poly cut over every poly contact, clear of the output's contacts
    cell.hint("NPC", [(0, core.n_pad - 100, vgnd4 - enc - 55, core.p_pad + cut + 100),
                      (vgnd4 - enc - 55, q_pad - 100, q_gate + gate_l + 20, q_pad + cut + 100)])
    return cell
