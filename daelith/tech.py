"""SKY130 numbers that the generators need, each with the name of its rule in the kit's rule manual.

Every length is an integer in nm on the 5 nm manufacturing grid. Magic's sky130A technology draws
a contact as its cut area (mcon, licon) or as the cut with its 0.055 um enclosure (via1, via2):
the via tiles below are Magic's, not the cut sizes.
"""
from __future__ import annotations

KIT = "sky130A"
"""The only kit this library draws for; its files come from $PDK_ROOT."""

GRID_NM = 5
"""Manufacturing grid (x.2): every coordinate is a multiple of it."""

DEVICES = {
    "nfet_01v8": {"kit_name": "sky130_fd_pr__nfet_01v8", "well": "p", "w_min_nm": 420},
    "pfet_01v8": {"kit_name": "sky130_fd_pr__pfet_01v8", "well": "n", "w_min_nm": 420},
}
"""MOS devices a primitive may use: the kit's model name, the well it sits in, its least width
(difftap.2: 0.42 um for a transistor's diffusion)."""

PNP_DEVICES = {
    "pnp_05v5_W3p40L3p40": {"kit_name": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
                            "emitter_w_nm": 3400, "emitter_l_nm": 3400},
}
"""Vertical PNPs a PnpArray may use: the kit's fixed device (its generator places the kit's cell
sky130_fd_pr__rf_pnp_05v5_W3p40L3p40) and its emitter, 3.4 by 3.4 um (the kit's model name)."""

L_MIN_NM = 150        # poly.1a: least gate length of a 1.8 V transistor
NF_MAX = 32           # the project's bound on fingers in one generator call

# Local interconnect (li1)
LI_WIDTH_NM = 170     # li.1
LI_SPACE_NM = 170     # li.3
LI_ENC_LICON_NM = 80  # li.5: li1 over licon, in one direction

# mcon (li1 to metal 1)
MCON_NM = 170         # ct.1
MCON_SPACE_NM = 190   # ct.2
M1_ENC_MCON_NM = 30   # m1.4
M1_ENC_MCON_ADJ_NM = 60  # m1.5: on one of two adjacent sides

# Metal 1
M1_WIDTH_NM = 140     # m1.1
M1_SPACE_NM = 140     # m1.2

# via1 (metal 1 to metal 2): Magic's tile is the 0.15 um cut with 0.055 um on each side (via.1a, via.4a)
VIA1_TILE_NM = 260
VIA1_ENC_ADJ_EXTRA_NM = 30  # via.5a / m2.5: 0.085 um on one of two adjacent sides, 0.055 of it in the tile

# Metal 2
M2_WIDTH_NM = 140     # m2.1
M2_SPACE_NM = 140     # m2.2

# via2 (metal 2 to metal 3): the 0.2 um cut with 0.04 um of metal 2 on each side (via2.1a, via2.4)
VIA2_TILE_NM = 280
VIA2_M2_ADJ_EXTRA_NM = 50   # via2.4a: metal 2 over via2 0.085 um on one of two adjacent sides
VIA2_M3_EXTRA_NM = 50       # m3.4: metal 3 over via2 0.065 um, drawn 0.05 um past the tile

# Metal 3
M3_WIDTH_NM = 300     # m3.1
M3_SPACE_NM = 300     # m3.2

# Diffusion and taps
LICON_NM = 170        # licon.1
TAP_ENC_LICON_NM = 120  # licon.7: tap over licon, in one direction
DIFF_SPACE_NM = 270   # difftap.3: diffusion to diffusion, tap to tap, non-abutting diffusion to tap
NWELL_ENC_PDIFF_NM = 180  # difftap.8
NDIFF_TO_NWELL_NM = 340   # difftap.9
NWELL_ENC_NTAP_NM = 180   # difftap.10
PTAP_TO_NWELL_NM = 130    # difftap.11
NWELL_WIDTH_NM = 840      # nwell.1
NWELL_SPACE_NM = 1270     # nwell.2a
POLY_SPACE_NM = 210       # poly.2

# xhigh_po poly resistor (sky130_fd_pr__res_xhigh_po_WpWW), drawn by the kit's generator
XHIGH_PO_KIT_WIDTHS_NM = (350, 690, 1410, 2850, 5730)  # the kit's devices: one width each
XHIGH_PO_WIDTHS_NM = (350, 690, 1410)  # those the project uses
XHIGH_PO_L_MIN_NM = 500   # lmin in the kit generator's defaults (res_xhigh_po_*_defaults)
XHIGH_PO_SPACE_NM = 480   # res_spacing: body to body, as the kit's generator draws its own arrays

# Project layout rules
MATCHED_TO_NWELL_EDGE_NM = 3000  # matched devices at least 3 um from any N-well edge, or equal


def on_grid(value_nm: int) -> bool:
    """True when a length lies on the manufacturing grid."""
    return value_nm % GRID_NM == 0


def snap_up(value_nm: int) -> int:
    """The next grid point at or above a length."""
    return -(-value_nm // GRID_NM) * GRID_NM


def nm(value_um: float) -> int:
    """A length in um as integer nm; refuses a value off the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or not on_grid(value):
        raise ValueError(f"{value_um} um is not on the {GRID_NM} nm grid")
    return value
