"""The cells that the project builds and signs off, each one design object."""
from __future__ import annotations

from .primitives.cc_pair import CcPair
from .primitives.guard_ring import GuardRing
from .primitives.moscap_array import MoscapArray
from .blocks.comparator import TrimmedComparator
from .sizes import COMPARATOR

# Sign-off sizes, then the variants that pytest draws, so that each is signed off too
CELLS = {
    "cc_pair": CcPair(name="cc_pair", w=1.0, l=0.15, fingers=4, imbalance=0.0),
    "moscap_array": MoscapArray(name="moscap_array", w=0.42, l=0.30, bits=6),
    "guard_ring": GuardRing(name="guard_ring", w=1.0, l=0.15),
    "cc_pair_imbalanced": CcPair(name="cc_pair_imbalanced", w=1.0, l=0.15, fingers=4,
                                 imbalance=0.2),
    "cc_pair_p": CcPair(name="cc_pair_p", w=1.0, l=0.15, fingers=4, kind="p"),
    "cc_pair_8f": CcPair(name="cc_pair_8f", w=1.0, l=0.15, fingers=8),
    "moscap_array_4b": MoscapArray(name="moscap_array_4b", w=0.42, l=0.30, bits=4),
    "trimmed_comparator": TrimmedComparator.of(COMPARATOR),
}
