"""Storage nodes of the hardened cells, as the benches and the pair check see them."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Bit:
    data: str
    output: str
    nodes: dict            # node: its level when the bit stores 1
    pairs: tuple           # sensitive pairs, each two nodes that hold one value
    mixed: tuple = ()      # (node whose NMOS drain, node whose PMOS drain) that flip together

    def level(self, node, stored):
        return self.nodes[node] if stored else 1 - self.nodes[node]


@dataclass(frozen=True)
class Stage:
    """One stage of a flip-flop: its storage nodes as a bit, and the clock level at which it holds."""
    bit: Bit
    holds: int


@dataclass(frozen=True)
class Storage:
    cell: str
    nodes: dict            # node: its level when the cell stores 1
    pairs: tuple           # sensitive pairs, each two nodes that hold one value
    data: str = "D"
    strobe: str = "LOAD"
    output: str = "Q"
    ports: tuple = ("D", "LOAD", "Q", "VDD", "VSS")
    groups: tuple = field(default=())   # nodes of separate copies, for the copy spacing
    mixed: tuple = field(default=())    # (node whose NMOS drain, node whose PMOS drain) that flip together
    bits: tuple = field(default=())     # Bit of each stored bit; see several()
    stages: tuple = field(default=())   # Stage of each flip-flop stage; see flip_flop()
    rest: int = None                    # clock level of a flip-flop at rest, in a view of one stage

    def __post_init__(self):
        # A one-bit cell is described by the fields above, and its bit is made from them again each time, so
        # that dataclasses.replace on nodes or pairs carries through to it.
        if len(self.bits) < 2:
            object.__setattr__(self, "bits", (Bit(self.data, self.output, self.nodes, self.pairs, self.mixed),))
            return
        nodes, pairs, mixed = joined(self.bits)
        if (self.nodes, self.pairs, self.mixed) != (nodes, pairs, mixed):
            raise ValueError(f"{self.cell}: the nodes, pairs and mixed pairs must be those of its bits")

    def at_rest(self, level):
        """A flip-flop with its clock resting at level, as a one-bit cell of the stage that holds there.

        The other stage is transparent: at CLK high the slave follows the master, at CLK low the master follows
        D, which the bench has moved to the other value. Only the holding stage is struck and judged.
        """
        holding = [stage for stage in self.stages if stage.holds == level]
        if len(holding) != 1:
            raise ValueError(f"{self.cell} has {len(holding)} stages that hold at CLK {level}")
        bit = holding[0].bit
        return Storage(cell=self.cell, nodes=bit.nodes, pairs=bit.pairs, data=self.data, strobe=self.strobe,
                       output=self.output, ports=self.ports, mixed=bit.mixed, rest=level)

    @property
    def states(self):
        """Written states that a bench runs: 1 and 0 for one bit, else a value a bit, alike and alternating."""
        if len(self.bits) == 1:
            return (1, 0)
        alternating = tuple((index + 1) % 2 for index in range(len(self.bits)))
        return (alternating, tuple(1 - value for value in alternating), (1,) * len(self.bits), (0,) * len(self.bits))

    def written(self, state, index):
        """Value of bit index in a state, which is one value for every bit or a tuple of one a bit."""
        return state if isinstance(state, int) else state[index]

    def bit_of(self, node):
        for index, bit in enumerate(self.bits):
            if node in bit.nodes:
                return index
        raise KeyError(f"{node} is no storage node of {self.cell}")

    def level(self, node, stored):
        index = self.bit_of(node)
        return self.bits[index].level(node, self.written(stored, index))


def joined(bits):
    """Nodes, pairs and mixed pairs of all the bits, which must not share a node."""
    nodes = {}
    for bit in bits:
        shared = set(nodes) & set(bit.nodes)
        if shared:
            raise ValueError(f"bits share the nodes {', '.join(sorted(shared))}")
        nodes.update(bit.nodes)
    return nodes, tuple(pair for bit in bits for pair in bit.pairs), tuple(pair for bit in bits for pair in bit.mixed)


def several(cell, bits, ports, strobe="LOAD"):
    """A cell of more than one bit, which share the strobe."""
    nodes, pairs, mixed = joined(bits)
    return Storage(cell=cell, nodes=nodes, pairs=pairs, data=None, strobe=strobe, output=None, ports=ports,
                   mixed=mixed, bits=tuple(bits))


def dice(prefix="", data="D", output="Q"):
    """One DICE bit: nodes x1 to x4, named as signoff extract flattens an instance (prefix xb0_ gives xb0_x1)."""
    name = {node: f"{prefix}{node}" for node in ("x1", "x2", "x3", "x4")}
    return Bit(
        data=data,
        output=output,
        nodes={name["x1"]: 1, name["x2"]: 0, name["x3"]: 1, name["x4"]: 0},
        pairs=((name["x1"], name["x3"]), (name["x2"], name["x4"])),
        # x1 struck low and x4 struck high both push the loop the same way, and so on round it
        mixed=tuple((name[first], name[second]) for first, second in
                    (("x1", "x4"), ("x3", "x2"), ("x2", "x1"), ("x4", "x3"))),
    )


def flip_flop(cell, stages, clock="CLK", data="D", output="Q"):
    """A flip-flop whose stages hold at the given clock levels: the master at CLK high, the slave at CLK low."""
    bits = [stage.bit for stage in stages]
    nodes, pairs, mixed = joined(bits)
    return Storage(cell=cell, nodes=nodes, pairs=pairs, data=data, strobe=clock, output=output,
                   ports=(data, clock, output, "VDD", "VSS"), mixed=mixed, stages=tuple(stages))


def one_bit(cell, bit):
    return Storage(cell=cell, nodes=bit.nodes, pairs=bit.pairs, data=bit.data, output=bit.output, mixed=bit.mixed)


CELLS = {
    "skordel_dicelatch_1": one_bit("skordel_dicelatch_1", dice()),
    # same schematic, MP1 and MP2 in one NWell, MP3 and MP4 in another
    "skordel_dicelatchiso_1": one_bit("skordel_dicelatchiso_1", dice()),
    # two latches sharing LOAD, instances xb0 and xb1 of skordel_dicelatch_1
    # reference flip-flop: the master's m is D inverted and the slave's s is m inverted
    "skordel_dff_1": flip_flop("skordel_dff_1", [Stage(Bit("D", "Q", {"m": 0, "mb": 1}, ()), 1),
                                                 Stage(Bit("D", "Q", {"s": 1, "sb": 0}, ()), 0)]),
    # DICE flip-flop: instances xm (master, holds while CLK is high) and xs (slave, holds while CLK is low)
    "skordel_diceff_1": flip_flop("skordel_diceff_1", [Stage(dice("xm_"), 1), Stage(dice("xs_"), 0)]),
    "skordel_dicelatch2_1": several(
        "skordel_dicelatch2_1",
        [dice("xb0_", "D0", "Q0"), dice("xb1_", "D1", "Q1")],
        ports=("D0", "D1", "LOAD", "Q0", "Q1", "VDD", "VSS"),
    ),
}


def storage(cell):
    if cell not in CELLS:
        raise KeyError(f"{cell} has no storage description")
    return CELLS[cell]
