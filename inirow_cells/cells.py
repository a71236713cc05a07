"""The cells that the project builds and signs off, each one design object."""
from __future__ import annotations

from .primitives.cc_pair import CcPair
from .primitives.guard_ring import GuardRing
from .primitives.moscap_array import MoscapArray

# Sign-off sizes of the primitives alone. cc_pair: an input pair of 4 um a device (4 fingers of
# 1 um, L 0.15 um); moscap_array: 6 bits of 0.42 um x 0.30 um units.
CELLS = {
    "cc_pair": CcPair(name="cc_pair", w=1.0, l=0.15, fingers=4, imbalance=0.0),
    "moscap_array": MoscapArray(name="moscap_array", w=0.42, l=0.30, bits=6),
    "guard_ring": GuardRing(name="guard_ring", w=1.0, l=0.15),
}
