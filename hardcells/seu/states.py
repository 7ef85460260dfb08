import dataclasses

# TIMING (s)
EDGE = 50e-12  # rail-to-rail input edges
WRITTEN = 1.6e-9  # end of the write sequence, where the survey reads every net
STRIKE_AT = 50e-12  # in a strike run, which starts from the operating point of the state
SETTLE = 1e-9  # from the strike to the reading of Q
STOP = STRIKE_AT + SETTLE
LATE_STOPS = (STRIKE_AT + 3e-9, STRIKE_AT + 10e-9)  # readings of a run that had not settled at STOP, in turn
LOAD = 10e-15  # on every output


@dataclasses.dataclass(frozen=True)
class State:
    """A static state: the inputs write the value, then stand still before the strike."""

    name: str
    stored: int
    start: tuple  # ((pin, level), ...) at time 0
    edges: tuple  # ((pin, time, level), ...)

    def levels(self, pin):
        level, points = dict(self.start)[pin], [(0.0, dict(self.start)[pin])]
        for name, time, new in sorted(self.edges, key=lambda edge: edge[1]):
            if name == pin:
                points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
                level = new
        return points

    def final(self, pin):
        return self.levels(pin)[-1][1]


@dataclasses.dataclass(frozen=True)
class Kind:
    inputs: tuple
    output: str  # the output whose value is the stored one
    states: tuple


def flipflop(clock="CLK", data="D", output="Q", held=()):
    """Clock stopped low or high, 0 or 1 stored, D at the complement of the stored value."""
    states = []
    for clock_level in (0, 1):
        for stored in (0, 1):
            edges = [(clock, 0.1e-9, 1), (data, 0.7e-9, 1 - stored)]
            if clock_level == 0:
                edges.append((clock, 1.0e-9, 0))
            start = ((clock, 0), (data, stored), *held)
            states.append(State(f"clk{clock_level}_q{stored}", stored, start, tuple(edges)))
    return Kind((clock, data, *(pin for pin, _ in held)), output, tuple(states))


def celement(first="A", second="B", output="Y"):
    """Both inputs write the value, then one of them goes to the complement and the output holds."""
    states = []
    for stored in (0, 1):
        for moved in (first, second):
            edges = ((moved, 0.2e-9, 1 - stored),)
            levels = {pin: (1 - stored if pin == moved else stored) for pin in (first, second)}
            name = f"y{stored}_" + "".join(f"{pin.lower()}{level}" for pin, level in levels.items())
            states.append(State(name, stored, ((first, stored), (second, stored)), edges))
    return Kind((first, second), output, tuple(states))


def latch(gate="GATE", data="D", output="Q"):
    """Gate low with 0 or 1 stored, D at the complement of the stored value."""
    states = []
    for stored in (0, 1):
        edges = ((gate, 0.3e-9, 0), (data, 0.7e-9, 1 - stored))
        states.append(State(f"g0_q{stored}", stored, ((gate, 1), (data, stored)), edges))
    return Kind((gate, data), output, tuple(states))


KINDS = {
    "hc_dff_basic_1": flipflop(),
    "sg13g2_dfrbp_1": flipflop(held=(("RESET_B", 1),)),
    "hc_celem_1": celement(),
    "hc_latch_dice_1": latch(),
}
