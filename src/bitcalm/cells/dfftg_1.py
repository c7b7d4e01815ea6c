from bitcalm.cells import tgcore
from bitcalm.draw import CellLayout

NAME = "bcr_dfftg_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
SITES = 16


def draw(edges=None, rules=None):
    cell = CellLayout(NAME, SITES, PORTS, edges, rules)
    r = cell.rules
    gate_l, cut, to_gate = r.poly.width, r.licon.size, r.licon.gate_spacing
    enc, gap = r.licon.diff_enclosure, r.diff.spacing
    m1_end = r.met1.mcon_enclosure

    # clkb takes the outer tracks of the core, CLK the middle one
    core = tgcore.draw(cell)
    vgnd4 = core.chain_end + gap + enc
    q_end, q_gate, q_pad = tgcore.output(cell, core, vgnd4)

    # clock inverter at the right end
    vgnd5 = q_end + gap + enc
    clk_gate = vgnd5 + cut + to_gate
    clkb = clk_gate + gate_l + to_gate
    right = clkb + cut + enc
    assert right + core.left <= cell.width
    cell.diff("n", vgnd5 - enc, core.n_bottom, right, core.n_small)
    cell.diff("p", vgnd5 - enc, core.p_small, right, core.p_top)
    tgcore.gate_column(cell, core, clk_gate, core.n_small, core.p_small)
    tgcore.rails(cell, vgnd5, core.n_cut, core.p_cut)
    tgcore.strap(cell, clkb, core.n_cut, core.p_cut)
    cell.tag("clkb", (clkb, 1000, clkb + cut, 1100))

    # CLK: pad over the rail contacts left of the clock inverter, on the CLK track
    half = r.mcon.size // 2
    clk_x = clk_gate - cut
    cell.pad(clk_x, core.phase_mid)
    landing = max(x for x in cell.li1_tracks() if x + half <= clk_x + cut)
    clk_pin = cell.li(landing - half, core.phase_mid - 100, clk_x + cut, core.phase_mid + cut)
    cell.pin("CLK", clk_pin, "input")

    # clkb leaves its inverter on both clkb tracks; the three clock tracks span the clocked gates
    for y, x2 in ((core.phase_low, clkb), (core.phase_mid, clk_x), (core.phase_high, clkb)):
        end = cell.mcon(x2, y)
        start = core.fbmc_pad if y == core.phase_high else core.first_pad
        cell.met1(start - r.met1.mcon_enclosure_one_direction, y - m1_end, end.x2, y + cut + m1_end)

    # nitride poly cut across the chain, as the kit draws it, clear of the Q contacts
    cell.hint("NPC", [(0, core.n_pad - 100, vgnd4 - enc - 55, core.p_pad + cut + 100),
                      (vgnd4 - enc - 55, q_pad - 100, q_gate + gate_l + 20, q_pad + cut + 100)])
    return cell
