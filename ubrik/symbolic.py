"""Symbolic one-dimensional cell: gate columns, diffusion slots and tracks per row."""

from dataclasses import dataclass, field


@dataclass
class Row:
    """One device row. Column i holds devices[i] between slots[i] (left) and slots[i + 1] (right).

    A column with no device in this row breaks the diffusion, so a diffusion gap is a column
    whose device is None. A slot is None where no diffusion lies on either side.
    """
    polarity: str                                  # "nmos" or "pmos"
    devices: list = field(default_factory=list)    # Device or None, one per column
    slots: list = field(default_factory=list)      # net name or None, one more than columns
    gaps: int = 0
    tracks: list = field(default_factory=list)     # list of lists of nets sharing one track
    metal_length: int = 0                          # in gate pitches


@dataclass
class SymbolicCell:
    name: str
    rows: dict                                     # "nmos" -> Row, "pmos" -> Row
    ports: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)

    @property
    def columns(self):
        return max(len(row.devices) for row in self.rows.values())
