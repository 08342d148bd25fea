"""Reader for the SPICE and CDL subset of hand-written and kit cell netlists."""

from dataclasses import dataclass, field

from ubrik.errors import UbrikError


class NetlistError(UbrikError):
    """A netlist that can't be read; the message starts with FILE:LINE."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "mos", "diode" or "tap"
    model: str
    terminals: tuple     # mos: (drain, gate, source, bulk); diode and tap: (anode, cathode)
    w: float             # metres
    l: float             # metres
    m: int = 1
    ng: int = 1
    line: int = 0

    @property
    def polarity(self):
        if self.kind != "mos":
            return None
        return "pmos" if "pmos" in self.model else "nmos"

    @property
    def drain(self):
        return self.terminals[0]

    @property
    def gate(self):
        return self.terminals[1]

    @property
    def source(self):
        return self.terminals[2]

    @property
    def bulk(self):
        return self.terminals[3]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)   # port -> "I", "O" or "B"
    path: str = ""
    line: int = 0
