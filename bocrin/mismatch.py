"""Mismatch sensitivities of single devices, as the block decks hand them to the model."""

from dataclasses import dataclass, field


@dataclass
class Sensitivity:
    """How much figures move for a shift of one device's delvto."""

    device: str        # where it sits, in the schematic's terms, e.g. "column.xcell15.xnr1"
    model: str         # kit device, e.g. "sky130_fd_pr__nfet_01v8"
    w: float           # um
    l: float           # um
    slope: dict = field(default_factory=dict)   # figure name -> d figure / d delvto (SI per V)
