# ------------------------------------------------------------------------------
# __init__.py    Layout primitives drawn with klayout.db
# ------------------------------------------------------------------------------

from .guard import Ring, guard_ring
from .mos import Mos, Terminal, mos
from .pair import Pair, input_pair
from .tech import LayoutError, label, new_layout
from .via import Stack, via_stack

__all__ = ["LayoutError", "Mos", "Pair", "Ring", "Stack", "Terminal", "guard_ring", "input_pair", "label", "mos",
           "new_layout", "via_stack"]
