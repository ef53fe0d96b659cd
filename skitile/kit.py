"""SKY130 layers and rules"""

import os
from pathlib import Path

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# text layers that name a net on each conductor
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# least sizes and spacings in nm
LICON_SIZE, LICON_SPACE = 170, 170
MCON_SIZE, MCON_SPACE = 170, 190
VIA1_SIZE, VIA1_SPACE = 150, 170
VIA1_ENCLOSURE, VIA1_END = 55, 85
VIA2_SIZE = VIA3_SIZE = 200
VIA2_MET2_ENCLOSURE, VIA2_MET2_END, VIA2_MET3_ENCLOSURE = 40, 85, 65
MET1_SPACE = MET2_SPACE = 140
TAP_LICON_ENCLOSURE = 120
IMPLANT_ENCLOSURE = 125
IMPLANT_SPACE = 380  # nsd.2, psd.2
NWELL_TAP_ENCLOSURE = 180
NWELL_PTAP_SPACE = 340
DIFF_TAP_SPACE = 270
NPC_SPACE = 270

# Average current limits at Tj = 90 C, from the kit's technology LEF for sky130_fd_sc_hd
# (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef, DCCURRENTDENSITY of LAYER met1, via, met2 and mcon)
MET1_DC_MA_PER_UM = MET2_DC_MA_PER_UM = 2.8
MCON_DC_MA, VIA1_DC_MA = 0.36, 0.29

# metal3 beside a MiM: unrelated metal3 keeps clear of capm, and wide metal3 keeps its own spacing
MIM_UNRELATED_METAL3 = 1340
WIDE_METAL3_SPACE = 400

# met3 and met4 wiring over the devices (m3.2, m3.6, m4.2, m4.4a; areas in nm2)
MET3_SPACE = MET4_SPACE = 300
MET3_AREA = MET4_AREA = 240000

# via3's enclosure by met3 on two adjacent sides, and by met4 (via3.5, m4.3)
VIA3_MET3_END, VIA3_MET4_ENCLOSURE = 90, 65

# diffusion to the nearest tap of the other type (LU.2 of Magic's rules)
LATCHUP_TAP_DISTANCE = 15000
GRID = 5

# devices that Magic draws, with the least sizes of its generators in um
DEVICES = {
    "nfet_01v8": {"w": 0.42, "l": 0.15},
    "pfet_01v8": {"w": 0.42, "l": 0.15},
    "cap_mim_m3_1": {"w": 2.0, "l": 2.0},
}
LARGEST = {"cap_mim_m3_1": {"w": 30.0, "l": 30.0}}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        raise KitError(f"PDK_ROOT={root} holds no sky130A")
    return Path(root)


def magicrc():
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def models():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return int(round(microns * 1000))
