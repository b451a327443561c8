"""Arcs of the rising-edge flip-flops, in the latch arcs' terms: the clock is the cell's enable."""

import itertools

from .latch import (AMPLE, DISTURBED, EDGE, GROWTH, LEAK_SETTLE, QUIET, SETTLED, START, WINDOW, Arcs, capacitor,
                    constraint_step, edges, node, ramp, source)
from .spice import CharacteriseError


# Every run starts with CLK low, where the slave holds whatever the operating point gave it, so each one first
# raises CLK once to write the slave from the master.
class FlipFlopArcs(Arcs):

    def clock_to_output(self):
        with self.sessions("clock_to_output") as session:
            return self.table(session, self.clock_run)

    def clock_run(self, session, slew, load):
        # write 0, then D up and a measured CLK edge (Q rises), then D down and another (Q falls)
        edge = ramp(slew)
        settle = edge + self.corner.settle(load)
        first_low = START + EDGE + self.corner.settle(load)
        data_up = first_low + EDGE + QUIET
        rise_at = data_up + EDGE + QUIET
        low_again = rise_at + settle
        data_down = low_again + EDGE + QUIET
        fall_at = data_down + EDGE + QUIET
        stop = fall_at + settle
        waves = {source(self.cell.enable): edges(0, [(START, EDGE), (first_low, EDGE), (rise_at, edge),
                                                     (low_again, EDGE), (fall_at, edge)], self.vdd),
                 source(self.data): edges(0, [(data_up, EDGE), (data_down, EDGE)], self.vdd)}
        clock = self.cell.enable
        measures = [self.crossing("rise", clock, self.output, "rise", count=2, after=rise_at),
                    self.crossing("fall", clock, self.output, "fall", trigger_direction="rise", count=3,
                                  after=fall_at)]
        return self.point(session, waves, load, edge, (rise_at, low_again), (fall_at, stop), measures)

    # setup and hold of D against CLK rising, both by CLK to Q growing 10 %
    def constraints(self, direction):
        with self.sessions(f"constraints_{direction}") as session:
            edges_of = [ramp(slew * 1e-9) for slew in self.grid.constraint_slews]
            # CLK to Q with ample setup depends on both slews, the CLK edge's above all
            ample = {}
            for data_edge, clock_edge in itertools.product(edges_of, edges_of):
                delay, _ = self.capture(session, direction, data_edge, clock_edge, AMPLE, None, limit=None)
                if delay is None:
                    raise CharacteriseError(f"{self.cell.name}: Q does not take D with {AMPLE * 1e9:g} ns of setup")
                ample[data_edge, clock_edge] = delay
            return self.search_tables(
                lambda kind, data_edge, clock_edge: self.captures(session, kind, direction, data_edge, clock_edge,
                                                                  ample[data_edge, clock_edge]))

    def captures(self, session, kind, direction, data_edge, clock_edge, ample):
        """Margin (s) of one constraint run: it is at least 0 where Q takes the new value within 10 % of the
        ample CLK to Q and keeps it."""
        limit = (1 + GROWTH) * ample

        # A setup run ends at the limit: with D still, a Q that has crossed keeps its value. A hold run goes on
        # until D's return has had time to undo the capture.
        def margin(offset):
            if kind == "setup":
                delay, kept = self.capture(session, direction, data_edge, clock_edge, offset, None, limit=limit)
            else:
                # ample setup for the first edge, and room for D's two ramps before its return
                delay, kept = self.capture(session, direction, data_edge, clock_edge,
                                           max(AMPLE, data_edge - offset + EDGE), offset, limit=2 * ample)
            if delay is None or not kept:
                return -ample
            return limit - delay
        return margin

    def capture(self, session, direction, data_edge, clock_edge, setup, hold, limit):
        """CLK to Q (s) of a capture with D's 50 % point setup before CLK's, and back again hold after it
        where hold is given; None where Q has not crossed by the limit. Also whether Q ends at the new value."""
        first_low = START + EDGE + QUIET
        data_at = first_low + EDGE + QUIET + max(data_edge / 2, clock_edge / 2 - setup)
        clock_at = data_at + setup
        changes = [(data_at - data_edge / 2, data_edge)]
        if hold is not None:
            changes.append((clock_at + hold - data_edge / 2, data_edge))
        end = clock_at + (limit if limit is not None else AMPLE + self.corner.settle(1e-15))
        if hold is not None:
            end = max(end, clock_at + hold + data_edge)
        start = 0 if direction == "rise" else 1
        waves = {source(self.cell.enable): edges(0, [(START, EDGE), (first_low, EDGE),
                                                     (clock_at - clock_edge / 2, clock_edge)], self.vdd),
                 source(self.data): edges(start, changes, self.vdd)}
        q = node(self.output)
        measures = [self.crossing("delay", self.cell.enable, self.output, direction, trigger_direction="rise",
                                  count=2, after=clock_at - clock_edge / 2)]
        if hold is not None:
            measures.append(f"meas tran last find v({q}) at={end:.10g}")
        values = session.run(self.quiet(waves), {capacitor(self.output): self.grid.loads[0] * 1e-12}, end,
                             constraint_step(data_edge, clock_edge), measures)
        if hold is None:
            return values["delay"], True
        if values["last"] is None:
            raise CharacteriseError(f"{self.cell.name}: no final Q in a hold run; see {session.name}.log")
        level = self.vdd if direction == "rise" else 0.0
        return values["delay"], abs(values["last"] - level) <= DISTURBED * self.vdd

    # input pins while Q holds
    def data_pin_run(self, session, pin, edge):
        # the slave holds Q at 0 while CLK is low; D moves the master
        settle = edge + self.corner.settle(1e-15)
        rise_at = START + 2 * (EDGE + QUIET)
        fall_at = rise_at + settle
        stop = fall_at + settle
        waves = {source(self.cell.enable): edges(0, [(START, EDGE), (START + EDGE + QUIET, EDGE)], self.vdd),
                 source(pin): edges(0, [(rise_at, edge), (fall_at, edge)], self.vdd)}
        return self.pin_point(session, pin, waves, edge, (rise_at, fall_at, stop), rising_first=True)

    def enable_pin_run(self, session, pin, edge):
        # D and Q at 0 while CLK falls and rises
        settle = edge + self.corner.settle(1e-15)
        fall_at = START + EDGE + QUIET
        rise_at = fall_at + settle
        stop = rise_at + settle
        waves = {source(pin): edges(0, [(START, EDGE), (fall_at, edge), (rise_at, edge)], self.vdd),
                 source(self.data): [(0.0, 0.0)]}
        return self.pin_point(session, pin, waves, edge, (fall_at, rise_at, stop), rising_first=False)


def states(cell):
    """(clock, data, output) of every state a flip-flop can reach: any D and any stored Q at either CLK level."""
    return [(clock, data, held) for clock in (1, 0) for held in (0, 1) for data in (0, 1)]


def when(cell, state):
    clock, data, held = state
    (pin, output), = cell.bits
    return "&".join([("" if clock else "!") + cell.enable, ("" if data else "!") + pin, ("" if held else "!") + output])


def leakage(cell, corner, sessions):
    """Leakage (pW) of every reachable state, each written in one transient: D at Q's value, CLK up to store
    it, then CLK to its level and D to its own."""
    vdd = corner.vdd
    (data_pin, output), = cell.bits
    levels = {pin: [] for pin in cell.inputs}
    time, windows = START, []

    def drive(settings):
        nonlocal time
        for pin, level in settings.items():
            levels[pin].append((time, level))
        time += EDGE + LEAK_SETTLE

    drive({cell.enable: 0})
    for state in states(cell):
        clock, data, held = state
        drive({cell.enable: 0, data_pin: held})
        drive({cell.enable: 1})
        drive({cell.enable: clock})
        drive({data_pin: data})
        windows.append((state, time - WINDOW, time))
    waves = {}
    for pin, changes in levels.items():
        level, points = 0, [(0.0, 0.0)]
        for at, wanted in changes:
            if wanted != level:
                points += [(at, level * vdd), (at + EDGE, wanted * vdd)]
                level = wanted
        waves[source(pin)] = points
    measures = []
    for index, (_, begin, end) in enumerate(windows):
        measures.append(f"meas tran leak{index} avg i(vvdd) from={begin:.10g} to={end:.10g}")
        measures += [f"meas tran leak{index}_{position} avg i({source(pin)}) from={begin:.10g} to={end:.10g}"
                     for position, pin in enumerate(cell.inputs)]
        measures.append(f"meas tran out{index} find v({node(output)}) at={end:.10g}")
    with sessions("leakage") as session:
        values = session.run(waves, {}, time + EDGE, 2e-9, measures)
    found = []
    for index, (state, _, _) in enumerate(windows):
        clock, data, held = state
        value = values[f"out{index}"]
        if value is None or abs(value - held * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{cell.name} did not reach {when(cell, state)} in the leakage run")
        inputs = dict(zip(cell.inputs, [clock, data]))
        currents = [values[f"leak{index}"], *(values[f"leak{index}_{position}"] for position in range(len(inputs)))]
        if None in currents:
            raise CharacteriseError(f"{cell.name}: no leakage for {when(cell, state)}")
        power = -currents[0] * vdd - sum(current * inputs[pin] * vdd for pin, current in zip(cell.inputs, currents[1:]))
        found.append((when(cell, state), power * 1e12))
    return found
