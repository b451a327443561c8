"""Arcs of the transparent latches: each bit's D to Q and LOAD to Q, setup and hold of D against LOAD falling,
pin capacitance and energy, and the leakage of every state the cell can reach."""

import itertools
from dataclasses import dataclass, field

from . import search
from .grid import DELAY_AT, SLEW_HIGH, SLEW_LOW
from .spice import CharacteriseError

START = 0.1e-9          # s, first edge
EDGE = 50e-12           # s, full swing of an edge that is not measured
QUIET = 0.3e-9          # s, between edges that set up a state
SETTLED = 0.02          # share of the supply that a settled output may lie from its rail
DISTURBED = 0.1         # share of the supply that a held output may move before a hold run counts as disturbed
GROWTH = 0.1            # a setup run works while D to Q is at most this much longer than with ample setup
AMPLE = 2e-9            # s, setup with ample margin
WINDOW = 50e-9         # s, leakage is averaged over this much of each state
LEAK_SETTLE = 300e-9    # s, after the edge that enters a state


def ramp(slew):
    """Full swing (s) of a straight ramp whose 20 to 80 % time is slew (s)."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    slowness: float         # settling time against tt

    def settle(self, load):
        """Time (s) for an output with this load (F) to settle after its input edge has passed."""
        return self.slowness * (0.4e-9 + 9e-9 / 1e-12 * load)


def step_for(edge, load):
    """Largest time step (s): a quarter of the faster of the input ramp and the expected output slew."""
    output = 15e-12 + 4e-9 / 1e-12 * load
    return min(max(min(edge, output) / 4, 2e-12), 25e-12)


def constraint_step(data_edge, enable_edge):
    """Largest time step (s) of a constraint run, which judges a delay to 10 % or a move of 10 % of the supply."""
    return min(max(min(data_edge, enable_edge) / 4, 5e-12), 20e-12)


@dataclass
class LatchCell:
    name: str
    enable: str
    bits: tuple             # (data, output) of each bit
    ports: list = field(default_factory=list)

    @property
    def inputs(self):
        return [self.enable, *(data for data, _ in self.bits)]

    @property
    def outputs(self):
        return [output for _, output in self.bits]


def node(pin):
    return f"n_{pin.lower()}"


def source(pin):
    return f"vin_{pin.lower()}"


def capacitor(pin):
    return f"cout_{pin.lower()}"


def deck(cell, netlist, header, corner, arc):
    # Gear integration keeps the trapezoidal rule's ringing out of the long steps of the leakage run
    options = ".options noinit method=gear" if arc == "leakage" else ".options noinit"
    lines = [f"* {cell.name} at {corner.name}: {arc}", f".include {header}", f".include {netlist}",
             options, f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0"]
    lines += [f"{source(pin)} {node(pin)} 0 PWL(0 0 1 0)" for pin in cell.inputs]
    named = {pin: node(pin) for pin in [*cell.inputs, *cell.outputs]}
    named.update({"VDD": "vdd", "VSS": "vss"})
    try:
        lines.append(f"xcell {' '.join(named[port] for port in cell.ports)} {cell.name}")
    except KeyError as port:
        raise CharacteriseError(f"{cell.name} has a port {port.args[0]} that the latch arcs do not drive") from None
    lines += [f"{capacitor(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    return "\n".join([*lines, ".end", ""])


def edges(start_level, changes, vdd):
    """PWL points of a pin from its level at 0 and (time of the ramp's start, full swing) of each change."""
    level = start_level
    points = [(0.0, level * vdd)]
    for begin, swing in changes:
        if begin <= points[-1][0]:
            raise CharacteriseError(f"edges overlap at {begin * 1e9:.3f} ns")
        level = 1 - level
        points += [(begin, (1 - level) * vdd), (begin + swing, level * vdd)]
    return points


class Arcs:
    """One bit's arcs at one corner; every method runs in its own ngspice session."""

    def __init__(self, cell, bit, corner, grid, sessions):
        self.cell = cell
        self.data, self.output = cell.bits[bit]
        self.others = [data for data, _ in cell.bits if data != self.data]
        self.corner = corner
        self.vdd = corner.vdd
        self.grid = grid
        self.sessions = sessions    # name -> context manager of a Session

    # shorthands
    def levels(self):
        return {"half": DELAY_AT * self.vdd, "low": SLEW_LOW * self.vdd, "high": SLEW_HIGH * self.vdd}

    def quiet(self, waves):
        for data in self.others:
            waves[source(data)] = [(0.0, 0.0)]
        return waves

    def settled(self, values, name, level, where):
        value = values[name]
        if value is None or abs(value - level * self.vdd) > SETTLED * self.vdd:
            raise CharacteriseError(f"{self.cell.name} {self.output} is at {value} V {where}, not within "
                                    f"{SETTLED:.0%} of its rail; the run ended too early")

    def crossing(self, name, trigger, target, direction, trigger_direction=None, count=1, after=None):
        """Delay from the count-th crossing of the trigger to the target's first crossing, or its first one
        after the time after (s)."""
        half = self.levels()["half"]
        trigger_direction = trigger_direction or direction
        wait = f" td={after:.10g}" if after is not None else ""
        return (f"meas tran {name} trig v({node(trigger)}) val={half:.4g} {trigger_direction}={count} "
                f"targ v({node(target)}) val={half:.4g}{wait} {direction}=1")

    def slew(self, name, direction, after):
        levels = self.levels()
        first, second = ("low", "high") if direction == "rise" else ("high", "low")
        q = node(self.output)
        return (f"meas tran {name} trig v({q}) val={levels[first]:.4g} td={after:.10g} {direction}=1 "
                f"targ v({q}) val={levels[second]:.4g} td={after:.10g} {direction}=1")

    def energy(self, charge, leak, window, load=0.0):
        """Internal energy (J) from the supply charge of a window, less leakage and the load's C V^2."""
        return -self.vdd * charge + self.vdd * leak * window - load * self.vdd ** 2

    # D to Q with LOAD high, and LOAD to Q: 5 x 5 tables of delay, slew and energy
    def data_to_output(self):
        with self.sessions("data_to_output") as session:
            return self.table(session, self.data_run)

    def enable_to_output(self):
        with self.sessions("enable_to_output") as session:
            return self.table(session, self.enable_run)

    def table(self, session, run):
        found = {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                     "rise_power", "fall_power")}
        for slew in self.grid.slews:
            rows = {key: [] for key in found}
            for load in self.grid.loads:
                for key, value in run(session, slew * 1e-9, load * 1e-12).items():
                    rows[key].append(value)
            for key in found:
                found[key].append(rows[key])
        return found

    def point(self, session, waves, load, edge, rising, falling, measures):
        """One run with the output rising in the window rising and falling in falling, each (start, end) in s."""
        q, supply = node(self.output), "i(vvdd)"
        measures = [*measures, self.slew("rise_slew", "rise", rising[0]), self.slew("fall_slew", "fall", falling[0]),
                    f"meas tran before find v({q}) at={rising[0]:.10g}",
                    f"meas tran high find v({q}) at={rising[1]:.10g}",
                    f"meas tran after find v({q}) at={falling[1]:.10g}"]
        for name, (begin, end) in (("rise", rising), ("fall", falling)):
            measures += [f"meas tran {name}_charge integ {supply} from={begin:.10g} to={end:.10g}",
                         f"meas tran {name}_leak avg {supply} from={end - 0.1e-9:.10g} to={end:.10g}"]
        values = session.run(self.quiet(waves), {capacitor(self.output): load}, falling[1], step_for(edge, load),
                             measures)
        self.settled(values, "before", 0, "before it rises")
        self.settled(values, "high", 1, "before it falls")
        self.settled(values, "after", 0, "at the end")
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise CharacteriseError(f"{self.cell.name}: no {', '.join(missing)} at {edge * 1e12:.1f} ps and "
                                    f"{load * 1e15:.1f} fF; see {session.name}.log")
        rise_energy = self.energy(values["rise_charge"], values["rise_leak"], rising[1] - rising[0], load)
        fall_energy = self.energy(values["fall_charge"], values["fall_leak"], falling[1] - falling[0])
        return {
            "cell_rise": values["rise"] * 1e9, "rise_transition": values["rise_slew"] * 1e9,
            "cell_fall": values["fall"] * 1e9, "fall_transition": values["fall_slew"] * 1e9,
            "rise_power": rise_energy * 1e12, "fall_power": fall_energy * 1e12,
        }

    def data_run(self, session, slew, load):
        edge = ramp(slew)
        settle = edge + self.corner.settle(load)
        rise_at = START
        fall_at = rise_at + settle
        stop = fall_at + settle
        waves = {source(self.cell.enable): [(0.0, self.vdd)],
                 source(self.data): edges(0, [(rise_at, edge), (fall_at, edge)], self.vdd)}
        measures = [self.crossing("rise", self.data, self.output, "rise"),
                    self.crossing("fall", self.data, self.output, "fall")]
        return self.point(session, waves, load, edge, (rise_at, fall_at), (fall_at, stop), measures)

    def enable_run(self, session, slew, load):
        # LOAD closes on Q at 0, D rises, LOAD opens: Q rises; then the same for Q falling. Only the opening
        # edges take the table's slew.
        edge = ramp(slew)
        settle = edge + self.corner.settle(load)
        close = START
        data_up = close + EDGE + QUIET
        rise_at = data_up + EDGE + QUIET
        close_again = rise_at + settle
        data_down = close_again + EDGE + QUIET
        fall_at = data_down + EDGE + QUIET
        stop = fall_at + settle
        waves = {source(self.cell.enable): edges(1, [(close, EDGE), (rise_at, edge), (close_again, EDGE),
                                                     (fall_at, edge)], self.vdd),
                 source(self.data): edges(0, [(data_up, EDGE), (data_down, EDGE)], self.vdd)}
        enable = self.cell.enable
        measures = [self.crossing("rise", enable, self.output, "rise"),
                    self.crossing("fall", enable, self.output, "fall", trigger_direction="rise", count=2)]
        return self.point(session, waves, load, edge, (rise_at, close_again), (fall_at, stop), measures)

    # setup and hold of D against LOAD falling, 3 x 3 over D's and LOAD's slews
    def constraints(self, direction):
        """Setup and hold tables of D moving in one direction."""
        with self.sessions(f"constraints_{direction}") as session:
            edges_of = [ramp(slew * 1e-9) for slew in self.grid.constraint_slews]
            ample = {edge: self.setup_delay(session, direction, edge, edges_of[0], AMPLE) for edge in edges_of}
            return self.search_tables(
                lambda kind, data_edge, enable_edge: self.works(session, kind, direction, data_edge, enable_edge,
                                                               ample[data_edge]))

    def search_tables(self, margin_of):
        """Setup and hold over D's and the other pin's slews; margin_of(kind, data edge, other edge) gives a
        run's margin function. Each search starts from its neighbour, and a hold from minus the setup."""
        edges_of = [ramp(slew * 1e-9) for slew in self.grid.constraint_slews]
        found = {}
        for kind in ("setup", "hold"):
            values = [[None] * len(edges_of) for _ in edges_of]
            for row, data_edge in enumerate(edges_of):
                for column, other_edge in enumerate(edges_of):
                    margin = margin_of(kind, data_edge, other_edge)
                    if kind == "hold":
                        guess, moved = -found["setup"][row][column], 0.0
                    else:
                        guess = search.neighbour_guess(values, row, column, 0.1e-9)
                        moved = (other_edge - edges_of[column - 1] if column else
                                 data_edge - edges_of[row - 1] if row else 0.0)
                    values[row][column] = search.probed(margin, search.least_working(
                        margin, guess, step=search.first_step(guess, moved), resolution=search.resolution(guess)))
            found[kind] = values
        return {kind: [[value * 1e9 for value in row] for row in values] for kind, values in found.items()}

    def works(self, session, kind, direction, data_edge, enable_edge, ample):
        """Margin (s or V) of one constraint run at an offset; it is at least 0 where the cell works."""
        if kind == "setup":
            limit = (1 + GROWTH) * ample

            # the run ends at the limit: a Q that has not crossed by then has failed
            def margin(offset):
                delay = self.setup_delay(session, direction, data_edge, enable_edge, offset, limit=limit)
                return limit - delay if delay is not None else -ample
            return margin
        return lambda offset: DISTURBED * self.vdd - self.hold_excursion(session, direction, data_edge,
                                                                          enable_edge, offset, ample)

    def setup_delay(self, session, direction, data_edge, enable_edge, offset, limit=None):
        """D to Q (s) with D's 50 % point offset before LOAD's; None when Q has not crossed by the limit."""
        # the first edge starts at START, whichever it is; quiet time costs steps too
        data_at = START + max(data_edge / 2, enable_edge / 2 - offset)
        enable_at = data_at + offset
        stop = data_at + (limit if limit is not None else offset + enable_edge + self.corner.settle(1e-15))
        start = 0 if direction == "rise" else 1
        waves = {source(self.cell.enable): edges(1, [(enable_at - enable_edge / 2, enable_edge)], self.vdd),
                 source(self.data): edges(start, [(data_at - data_edge / 2, data_edge)], self.vdd)}
        measures = [self.crossing("delay", self.data, self.output, direction)]
        values = session.run(self.quiet(waves), {capacitor(self.output): self.grid.loads[0] * 1e-12}, stop,
                             constraint_step(data_edge, enable_edge), measures)
        if limit is None and values["delay"] is None:
            raise CharacteriseError(f"{self.cell.name}: Q does not follow D with {offset * 1e9:g} ns of setup")
        return values["delay"]

    def hold_excursion(self, session, direction, data_edge, enable_edge, offset, ample):
        """Greatest move (V) of the held Q toward D's new level when D changes offset after LOAD falls."""
        enable_at = START + max(enable_edge / 2, data_edge / 2 - offset)
        data_at = enable_at + offset
        stop = data_at + data_edge / 2 + 1.5 * ample
        start = 0 if direction == "rise" else 1
        waves = {source(self.cell.enable): edges(1, [(enable_at - enable_edge / 2, enable_edge)], self.vdd),
                 source(self.data): edges(start, [(data_at - data_edge / 2, data_edge)], self.vdd)}
        q = node(self.output)
        measure = f"meas tran extreme {'max' if direction == 'rise' else 'min'} v({q}) from=0 to={stop:.10g}"
        values = session.run(self.quiet(waves), {capacitor(self.output): self.grid.loads[0] * 1e-12}, stop,
                             constraint_step(data_edge, enable_edge), [measure])
        if values["extreme"] is None:
            raise CharacteriseError(f"{self.cell.name}: no extreme of Q in a hold run; see {session.name}.log")
        return values["extreme"] if direction == "rise" else self.vdd - values["extreme"]

    # input pins: capacitance (charge over swing) and energy while Q holds
    def data_pin(self):
        with self.sessions("data_pin") as session:
            return self.pin(session, self.data, self.data_pin_run)

    def enable_pin(self):
        with self.sessions("enable_pin") as session:
            return self.pin(session, self.cell.enable, self.enable_pin_run)

    def pin(self, session, pin, run):
        found = {"rise_capacitance": [], "fall_capacitance": [], "rise_power": [], "fall_power": []}
        for slew in self.grid.slews:
            for key, value in run(session, pin, ramp(slew * 1e-9)).items():
                found[key].append(value)
        return found

    def pin_point(self, session, pin, waves, edge, times, rising_first):
        first, second, stop = times
        supply, drive = "i(vvdd)", f"i({source(pin)})"
        measures = [f"meas tran first_drive integ {drive} from={first:.10g} to={second:.10g}",
                    f"meas tran second_drive integ {drive} from={second:.10g} to={stop:.10g}",
                    f"meas tran first_charge integ {supply} from={first:.10g} to={second:.10g}",
                    f"meas tran second_charge integ {supply} from={second:.10g} to={stop:.10g}",
                    f"meas tran first_leak avg {supply} from={second - 0.1e-9:.10g} to={second:.10g}",
                    f"meas tran second_leak avg {supply} from={stop - 0.1e-9:.10g} to={stop:.10g}",
                    f"meas tran output_high max v({node(self.output)}) from=0 to={stop:.10g}"]
        values = session.run(self.quiet(waves), {capacitor(self.output): self.grid.loads[0] * 1e-12}, stop,
                             step_for(edge, 1e-15), measures)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise CharacteriseError(f"{self.cell.name} {pin}: no {', '.join(missing)}; see {session.name}.log")
        if values["output_high"] > DISTURBED * self.vdd:
            raise CharacteriseError(f"{self.cell.name} {self.output} moved while {pin} switched with Q held")
        first = self.energy(values["first_charge"], values["first_leak"], second - first)
        later = self.energy(values["second_charge"], values["second_leak"], stop - second)
        # a rising edge draws charge from its source and a falling one gives it back
        if rising_first:
            rise, fall = first, later
            rise_charge, fall_charge = -values["first_drive"], values["second_drive"]
        else:
            rise, fall = later, first
            rise_charge, fall_charge = -values["second_drive"], values["first_drive"]
        return {"rise_capacitance": rise_charge / self.vdd * 1e12, "fall_capacitance": fall_charge / self.vdd * 1e12,
                "rise_power": rise * 1e12, "fall_power": fall * 1e12}

    def data_pin_run(self, session, pin, edge):
        # LOAD closes on Q at 0, then D rises and falls
        settle = edge + self.corner.settle(1e-15)
        rise_at = START + EDGE + QUIET
        fall_at = rise_at + settle
        stop = fall_at + settle
        waves = {source(self.cell.enable): edges(1, [(START, EDGE)], self.vdd),
                 source(pin): edges(0, [(rise_at, edge), (fall_at, edge)], self.vdd)}
        return self.pin_point(session, pin, waves, edge, (rise_at, fall_at, stop), rising_first=True)

    def enable_pin_run(self, session, pin, edge):
        # D and Q at 0 while LOAD falls and rises
        settle = edge + self.corner.settle(1e-15)
        fall_at = START
        rise_at = fall_at + settle
        stop = rise_at + settle
        waves = {source(pin): edges(1, [(fall_at, edge), (rise_at, edge)], self.vdd),
                 source(self.data): [(0.0, 0.0)]}
        return self.pin_point(session, pin, waves, edge, (fall_at, rise_at, stop), rising_first=False)


def states(cell):
    """Every state the cell can reach: (enable, data levels, output levels), outputs following data while enabled."""
    count = len(cell.bits)
    found = [(1, data, data) for data in itertools.product((0, 1), repeat=count)]
    found += [(0, data, held) for held in itertools.product((0, 1), repeat=count)
              for data in itertools.product((0, 1), repeat=count)]
    return found


def when(cell, state):
    enable, data, held = state
    terms = [("" if enable else "!") + cell.enable]
    for (pin, output), level, out in zip(cell.bits, data, held):
        terms += [("" if level else "!") + pin, ("" if out else "!") + output]
    return "&".join(terms)


def leakage(cell, corner, sessions):
    """Supply leakage (pW) of every reachable state, each reached by writing it in one transient."""
    vdd = corner.vdd
    levels = {pin: [] for pin in cell.inputs}
    time, windows = START, []

    def drive(settings):
        nonlocal time
        for pin, level in settings.items():
            levels[pin].append((time, level))
        time += EDGE + LEAK_SETTLE

    # a first write from the metastable point at time 0, before any state is measured
    drive({cell.enable: 1})
    for state in states(cell):
        enable, data, held = state
        if enable:
            drive({cell.enable: 1, **{pin: level for (pin, _), level in zip(cell.bits, data)}})
        else:
            drive({cell.enable: 1, **{pin: level for (pin, _), level in zip(cell.bits, held)}})
            drive({cell.enable: 0})
            drive({pin: level for (pin, _), level in zip(cell.bits, data)})
        windows.append((state, time - WINDOW, time))

    waves = {}
    for pin, changes in levels.items():
        level, points = 0, [(0.0, 0.0)]
        for at, wanted in changes:
            if wanted != level:
                points += [(at, level * vdd), (at + EDGE, wanted * vdd)]
                level = wanted
        waves[source(pin)] = points
    # every source that a state holds high gives leakage: the supply, and D through gate and junction leakage
    measures = [f"meas tran leak{index} avg i(vvdd) from={begin:.10g} to={end:.10g}"
                for index, (_, begin, end) in enumerate(windows)]
    measures += [f"meas tran leak{index}_{position} avg i({source(pin)}) from={begin:.10g} to={end:.10g}"
                 for index, (_, begin, end) in enumerate(windows) for position, pin in enumerate(cell.inputs)]
    measures += [f"meas tran out{index}_{position} find v({node(output)}) at={end:.10g}"
                 for index, (_, _, end) in enumerate(windows) for position, output in enumerate(cell.outputs)]
    with sessions("leakage") as session:
        values = session.run(waves, {}, time + EDGE, 2e-9, measures)
    found = []
    for index, (state, _, _) in enumerate(windows):
        for position, level in enumerate(state[2]):
            value = values[f"out{index}_{position}"]
            if value is None or abs(value - level * vdd) > SETTLED * vdd:
                raise CharacteriseError(f"{cell.name} did not reach {when(cell, state)} in the leakage run")
        enable, data, _ = state
        levels = dict(zip(cell.inputs, [enable, *data]))
        currents = [values[f"leak{index}"], *(values[f"leak{index}_{position}"] for position in range(len(levels)))]
        if None in currents:
            raise CharacteriseError(f"{cell.name}: no leakage for {when(cell, state)}")
        power = -currents[0] * vdd - sum(current * levels[pin] * vdd for pin, current in zip(cell.inputs, currents[1:]))
        found.append((when(cell, state), power * 1e12))
    return found
