"""ngspice decks of the characteriser: one deck for each cell, corner and arc group, which loops
over its grid points in .control with alterparam and reset, so that the models load once.

A group is the arcs of one moving pin, or the quiet arcs and leakage of a cell. Each arc of a
group is an instance of the cell of its own, with its own sources, loads and supply, so the arcs
of a group share the deck's time steps but not their nodes. Instance k ties VGND and VNB to
ground and VPWR and VPB to its source Vpwr_k, whose current gives the energy drawn from the
supplies. A moving input is a straight ramp of 0 to 100% time `full`, at t1 and back at t2; the
run stops at t3. Each figure is printed as `bitcalm aK.NAME_I_J = VALUE`, with K the arc's place
in the group and I and J the slew and load indices of the point.
"""

from dataclasses import dataclass

from bitcalm.char.logic import states

RESISTOR = 10e3           # three-state disable: Z is pulled towards the other rail through this
HOLD = 10e6               # three-state enable: Z waits at the other rail through this
MOVE = 0.1                # share of VDD that Z moves for a disable
START = 0.1e-9            # first input edge
TAIL = 0.2e-9             # leakage is read over the last part of each window
SETTLE = 6e4              # s/F: output settling time for each farad of load at 1.8 V
DRIVE = 2e4               # s/F: output transition for each farad of load at 1.8 V, about
STEP = 20                 # least number of time steps over an output transition


@dataclass(frozen=True)
class Point:
    slew: float           # Liberty transition of the moving input (s)
    load: float           # capacitance on each output (F)
    i: int
    j: int

    @property
    def tag(self):
        return f"{self.i}_{self.j}"


def settle(full, load, vdd):
    """Time allowed after an input ramp for the output to settle: generous for the slow
    corners, because ngspice takes long steps where nothing moves."""
    return 1e-9 + 2 * full + SETTLE * load * (1.8 / vdd) ** 2


def window(point, ramp, vdd):
    full = ramp(point.slew)
    width = full + settle(full, point.load, vdd)
    return full, START, START + width, START + 2 * width


def tmax(load, vdd):
    """The longest time step: a share of the output's expected transition. A slow input ramp
    does not lengthen it, because the output can still switch in tens of picoseconds."""
    transition = 40e-12 + DRIVE * load * (1.8 / vdd) ** 2
    return min(50e-12, max(2e-12, transition / STEP))


def crossing(signal, value, edge, after):
    return f"v({signal}) val={value:.6g} {edge}=1 td={after:.6g}"


class Deck:
    """The netlist and .control lines of one deck, and the figures that it prints."""

    def __init__(self, cell, corner, limits, title, netlist):
        self.cell = cell
        self.vdd = corner.vdd
        self.limits = limits
        self.body = [f"* bitcalm characterisation of {cell.name}, {title}, corner {corner.name}",
                     corner.header().rstrip(), f".include {netlist}",
                     ".param full=1e-10 t1=1e-10 t2=1e-9 t3=2e-9 load=1e-15"]
        self.lines = []
        self.figures = []
        self.count = 0

    def add(self, sources):
        """A new instance of the cell on its own supply, with a source on each pin named in
        sources (pin: source text). Returns its prefix and a function that names its nodes."""
        k = self.count
        self.count += 1
        node = lambda port: {"VGND": "0", "VNB": "0", "VPB": f"vpwr_{k}",
                             "VPWR": f"vpwr_{k}"}.get(port, f"{port.lower()}_{k}")
        self.body.append(f"Vpwr_{k} vpwr_{k} 0 {{vdd}}")
        self.body.append(f"X{k} " + " ".join(node(port) for port in self.cell.ports()) + f" {self.cell.name}")
        for pin, text in sources.items():
            self.body.append(f"V{pin.lower()}_{k} {node(pin)} 0 {text}")
        return f"a{k}", node

    def instance(self, state, moving=None, first_high=False):
        """A new instance with its inputs held at state, and the moving input ramping at t1
        and back at t2."""
        sources = {name: "{vdd}" if value else "0" for name, value in state.items()}
        if moving:
            low, high = ("{vdd}", "0") if first_high else ("0", "{vdd}")
            sources[moving] = (f"pwl(0 {low} {{t1}} {low} {{t1+full}} {high} {{t2}} {high} "
                               f"{{t2+full}} {low})")
        return self.add(sources)

    def loads(self, node):
        for output in self.cell.outputs:
            self.body.append(f"C{output.lower()}_{node(output)} {node(output)} 0 {{load}}")

    def point(self, point):
        full, t1, t2, t3 = window(point, self.limits.ramp, self.vdd)
        self.lines += [f"alterparam full={full:.6g}", f"alterparam t1={t1:.6g}",
                       f"alterparam t2={t2:.6g}", f"alterparam t3={t3:.6g}",
                       f"alterparam load={point.load:.6g}", "reset",
                       f"tran {min(1e-12, full / 10):.6g} {t3:.6g} 0 {tmax(point.load, self.vdd):.6g}"]
        return full, t1, t2, t3

    def echo(self, prefix, name, vector):
        self.lines.append(f'echo "bitcalm {prefix}.{name} = $&{vector}"')
        self.figures.append(f"{prefix}.{name}")

    def measure(self, prefix, name, text, scale=1.0):
        vector = f"{prefix}_{name}"
        self.lines.append(f"meas tran {vector}_m {text}")
        self.lines.append(f"let {vector} = {vector}_m * {scale:g}")
        self.echo(prefix, name, vector)

    def energy(self, prefix, name, start, end):
        """Energy from the instance's supply over [start, end], less the leakage at the end of
        the window."""
        vector = f"{prefix}_{name}"
        source = f"vpwr_{prefix[1:]}"
        self.lines.append(f"meas tran {vector}_q integ i({source}) from={start:.6g} to={end:.6g}")
        self.lines.append(f"meas tran {vector}_i avg i({source}) from={end - TAIL:.6g} to={end:.6g}")
        self.lines.append(f"let {vector} = -{self.vdd:g}*({vector}_q - {vector}_i*{end - start:.6g})")
        self.echo(prefix, name, vector)

    def charge(self, prefix, name, source, start, end):
        """Charge that flows from a source into the cell over [start, end]."""
        vector = f"{prefix}_{name}"
        self.lines.append(f"meas tran {vector}_q integ i({source}) from={start:.6g} to={end:.6g}")
        self.lines.append(f"let {vector} = -{vector}_q")
        self.echo(prefix, name, vector)

    def delay(self, prefix, name, pin, edge_in, out, edge_out, after):
        limits = self.limits
        threshold_in = (limits.input_rise if edge_in == "rise" else limits.input_fall) / 100 * self.vdd
        threshold_out = (limits.output_rise if edge_out == "rise" else limits.output_fall) / 100 * self.vdd
        self.measure(prefix, name, f"trig {crossing(pin, threshold_in, edge_in, after)} "
                                   f"targ {crossing(out, threshold_out, edge_out, after)}")

    def transition(self, prefix, name, out, rising, after):
        """The output's transition between the slew thresholds, scaled by the library's derate."""
        limits = self.limits
        lower = (limits.lower_rise if rising else limits.lower_fall) / 100 * self.vdd
        upper = (limits.upper_rise if rising else limits.upper_fall) / 100 * self.vdd
        edge = "rise" if rising else "fall"
        first, second = (lower, upper) if rising else (upper, lower)
        self.measure(prefix, name, f"trig {crossing(out, first, edge, after)} "
                                   f"targ {crossing(out, second, edge, after)}", scale=limits.derate)

    def text(self):
        return "\n".join(self.body) + "\n.control\n" + "\n".join(self.lines) + "\n.endc\n.end\n"


def delay(deck, arc):
    """A data input rises and falls with the output enabled: delay and transition of both output
    edges, the energy of each, and the charge into the input."""
    prefix, node = deck.instance(dict(arc.side), arc.pin)
    deck.loads(node)
    pin, out = node(arc.pin), node(arc.output)

    def lines(point, times):
        full, t1, t2, t3 = times
        for edge_in, start, end in (("rise", t1, t2), ("fall", t2, t3)):
            rising = (edge_in == "rise") == (arc.sense == "positive_unate")
            edge_out = "rise" if rising else "fall"
            deck.delay(prefix, f"cell_{edge_out}_{point.tag}", pin, edge_in, out, edge_out, start)
            deck.transition(prefix, f"{edge_out}_transition_{point.tag}", out, rising, start)
            deck.energy(prefix, f"{edge_out}_energy_{point.tag}", start, end)
            deck.charge(prefix, f"pin_{edge_in}_charge_{point.tag}", f"v{arc.pin.lower()}_{prefix[1:]}",
                        start, end)
    return prefix, lines


def enable(deck, arc):
    """The enable input turns the output on, from the other rail, and off again: delay and
    transition of the enable, and the energy of both. A large resistor holds Z at the other
    rail while the driver is off."""
    rising = arc.sense == "positive_unate"
    driven = deck.cell.value(arc.output, {**arc.state, arc.pin: int(rising)})
    prefix, node = deck.instance(dict(arc.side), arc.pin, first_high=not rising)
    deck.loads(node)
    out = node(arc.output)
    deck.body.append(f"Rhold_{out} {out} {'0' if driven else f'vpwr_{prefix[1:]}'} {HOLD:g}")
    edge_on, edge_off = ("rise", "fall") if rising else ("fall", "rise")
    edge_out = "rise" if driven else "fall"

    def lines(point, times):
        full, t1, t2, t3 = times
        deck.delay(prefix, f"cell_{edge_out}_{point.tag}", node(arc.pin), edge_on, out, edge_out, t1)
        deck.transition(prefix, f"{edge_out}_transition_{point.tag}", out, bool(driven), t1)
        deck.energy(prefix, f"enable_energy_{point.tag}", t1, t2)
        deck.energy(prefix, f"disable_energy_{point.tag}", t2, t3)
        source = f"v{arc.pin.lower()}_{prefix[1:]}"
        deck.charge(prefix, f"pin_{edge_on}_charge_{point.tag}", source, t1, t2)
        deck.charge(prefix, f"pin_{edge_off}_charge_{point.tag}", source, t2, t3)
    return prefix, lines


def disable(deck, arc):
    """The enable input turns the driven output off at t1, with a resistor to the other rail:
    the time from the input's threshold until Z has moved MOVE of VDD from its level just
    before t1. Z can move before the input crosses its threshold, so the time can be
    negative."""
    enabling_rise = arc.sense == "negative_unate"
    driven = deck.cell.value(arc.output, {**arc.state, arc.pin: int(enabling_rise)})
    prefix, node = deck.instance(dict(arc.side))
    k = prefix[1:]
    pin, out = node(arc.pin), node(arc.output)
    on, off = ("{vdd}", "0") if enabling_rise else ("0", "{vdd}")
    deck.body.append(f"V{arc.pin.lower()}_{k} {pin} 0 pwl(0 {on} {{t1}} {on} {{t1+full}} {off})")
    deck.loads(node)
    deck.body.append(f"Rpull_{out} {out} {'0' if driven else f'vpwr_{k}'} {RESISTOR:g}")
    limits = deck.limits
    edge_off = "fall" if enabling_rise else "rise"
    threshold = (limits.input_fall if edge_off == "fall" else limits.input_rise) / 100 * deck.vdd
    # a driven 0 is released upwards, which Liberty's three_state_disable files as cell_rise
    moving = "fall" if driven else "rise"
    step = -MOVE * deck.vdd if driven else MOVE * deck.vdd

    def lines(point, times):
        full, t1, t2, t3 = times
        vector = f"{prefix}_cell_{moving}_{point.tag}"
        deck.lines.append(f"meas tran {vector}_v find v({out}) at={t1:.6g}")
        deck.lines.append(f"let {vector}_t = {vector}_v + {step:.6g}")
        deck.lines.append(f"meas tran {vector} trig {crossing(pin, threshold, edge_off, t1)} "
                          f"targ v({out}) val=$&{vector}_t {moving}=1 td={t1:.6g}")
        deck.echo(prefix, f"cell_{moving}_{point.tag}", vector)
    return prefix, lines


def quiet(deck, arc):
    """An input rises and falls while every output stays: its own energy and charge."""
    prefix, node = deck.instance(dict(arc.side), arc.pin)
    deck.loads(node)

    def lines(point, times):
        full, t1, t2, t3 = times
        deck.energy(prefix, f"rise_energy_{point.tag}", t1, t2)
        deck.energy(prefix, f"fall_energy_{point.tag}", t2, t3)
        source = f"v{arc.pin.lower()}_{prefix[1:]}"
        deck.charge(prefix, f"pin_rise_charge_{point.tag}", source, t1, t2)
        deck.charge(prefix, f"pin_fall_charge_{point.tag}", source, t2, t3)
    return prefix, lines


def floating(deck, arc):
    """A three-state output, its driver off, is driven from outside: the charge into it."""
    prefix, node = deck.instance(dict(arc.side), arc.pin)

    def lines(point, times):
        full, t1, t2, t3 = times
        source = f"v{arc.pin.lower()}_{prefix[1:]}"
        deck.charge(prefix, f"pin_rise_charge_{point.tag}", source, t1, t2)
        deck.charge(prefix, f"pin_fall_charge_{point.tag}", source, t2, t3)
    return prefix, lines


WRITERS = {"delay": delay, "enable": enable, "disable": disable, "quiet": quiet, "floating": floating}


def leakage(deck):
    """An instance whose inputs step through every state, with the supply power of each from an
    operating point. It runs before the transients of the deck."""
    names = [name.lower() for name in deck.cell.inputs]
    deck.body.append(".param " + " ".join(f"level_{name}=0" for name in names))
    prefix, node = deck.add({name: f"{{level_{name.lower()}}}" for name in deck.cell.inputs})
    k = prefix[1:]
    deck.body += [f"C{output.lower()}_{k} {node(output)} 0 1f" for output in deck.cell.outputs]
    for index, state in enumerate(states(deck.cell.inputs)):
        deck.lines += [f"alterparam level_{name.lower()}={deck.vdd:g}" if value else
                       f"alterparam level_{name.lower()}=0" for name, value in state.items()]
        deck.lines += ["reset", "op"]
        vector = f"{prefix}_leakage_{index}"
        deck.lines.append(f"let {vector} = -{deck.vdd:g}*i(vpwr_{k})")
        deck.echo(prefix, f"leakage_{index}", vector)
    return prefix


def write(cell, corner, limits, title, arcs, points, netlist, with_leakage=False):
    """One deck for arcs that share their points. Returns its text, the figures it prints, and
    the prefix of each arc (and of "leakage")."""
    deck = Deck(cell, corner, limits, title, netlist)
    prefixes = {}
    if with_leakage:
        prefixes["leakage"] = leakage(deck)
    writers = []
    for arc in arcs:
        prefix, lines = WRITERS[arc.kind](deck, arc)
        prefixes[arc.group] = prefix
        writers.append(lines)
    for point in points:
        times = deck.point(point)
        for lines in writers:
            lines(point, times)
    return deck.text(), deck.figures, prefixes
