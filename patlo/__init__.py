"""patlo: layout primitives for quiet, microwatt analog circuits on IHP SG13G2."""
from .placement import Description, Device, Slot, Ring, Net, Child, DescriptionError
from .primitives import Pair, Mirror, UnitArray, GuardRing
from .tiler import Tiler
from .kit import Kit, KitError
from .netlist import netlist

__all__ = ["Description", "Device", "Slot", "Ring", "Net", "Child", "DescriptionError",
           "Pair", "Mirror", "UnitArray", "GuardRing", "Tiler", "Kit", "KitError", "netlist"]
