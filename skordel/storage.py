"""Storage nodes of the hardened cells, as the benches and the pair check see them."""

from dataclasses import dataclass, field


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

    def level(self, node, stored):
        return self.nodes[node] if stored else 1 - self.nodes[node]


CELLS = {
    "skordel_dicelatch_1": Storage(
        cell="skordel_dicelatch_1",
        nodes={"x1": 1, "x2": 0, "x3": 1, "x4": 0},
        pairs=(("x1", "x3"), ("x2", "x4")),
        # x1 struck low and x4 struck high both push the loop the same way, and so on round it
        mixed=(("x1", "x4"), ("x3", "x2"), ("x2", "x1"), ("x4", "x3")),
    ),
}


def storage(cell):
    if cell not in CELLS:
        raise KeyError(f"{cell} has no storage description")
    return CELLS[cell]
