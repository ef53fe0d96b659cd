"""The library's cells at their signed-off sizes"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Switch:
    """One multi-finger MOS device with shared source and drain, in its own guard ring."""

    name: str
    kind: str
    width: float
    length: float
    fingers: int

    ports = ("D", "G", "S", "B")
    template = "switch.spice.j2"

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def ring(self):
        return "n" if self.kind.startswith("pfet") else "p"


# S3, S6 and S8 take 16 um of nfet, and S2 34 um of pfet
CELLS = {
    cell.name: cell
    for cell in (
        Switch("switch_n16", "nfet_01v8", 8.0, 0.15, 2),
        Switch("switch_p34", "pfet_01v8", 8.5, 0.15, 4),
    )
}
