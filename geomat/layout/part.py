# ------------------------------------------------------------------
# part.py   one record of a drawn part and its ports
# ------------------------------------------------------------------

import dataclasses

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")
EDGES = ("left", "right", "bottom", "top")


@dataclasses.dataclass(frozen=True)
class Port:
    """A labelled terminal: its layer role, label point in um and the cell edges its shape reaches."""
    name: str
    direction: str
    layer: str
    x: float
    y: float
    edges: tuple = ()
    use: str = "signal"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is none of {', '.join(DIRECTIONS)}")
        if self.use not in USES:
            raise ValueError(f"port {self.name}: use {self.use!r} is none of {', '.join(USES)}")
        if not set(self.edges) <= set(EDGES):
            raise ValueError(f"port {self.name}: edges {self.edges!r} are not among {', '.join(EDGES)}")

    @property
    def horizontal(self):
        """Whether the port runs from the left edge to the right edge."""
        return {"left", "right"} <= set(self.edges)

    @property
    def vertical(self):
        return {"bottom", "top"} <= set(self.edges)

    def moved(self, name, x, y):
        return dataclasses.replace(self, name=name, x=x, y=y)


@dataclasses.dataclass(frozen=True)
class Part:
    """A drawn cell with its ports, its netlist and the size of its boundary.

    The ports are listed in the order of the subcircuit's terminals, and a
    name given more than once is one terminal labelled in several places.
    A strip part gives its width in column pitches.
    """
    name: str
    drawing: object
    ports: tuple
    netlist: str
    width: float
    height: float
    site: tuple = None
    lef: bool = False
    pitches: int = None

    @property
    def terminals(self):
        return names(self.ports)

    def port(self, name):
        """The first port of this name."""
        found = next((port for port in self.ports if port.name == name), None)
        if found is None:
            raise ValueError(f"{self.name}: no port {name}")
        return found


def names(ports):
    """The terminal names of ports, each once, in order."""
    return tuple(dict.fromkeys(port.name for port in ports))


def labelled(drawing, ports):
    """The ports, each drawn as a label on its layer."""
    for port in ports:
        drawing.label(port.layer, port.name, port.x, port.y)
    return tuple(ports)
