"""Layout of the LNA: SG13_dev PCells placed in rows and wired with gdstk."""

from .floorplan import Plan, plan
from .footprints import pins_of
from .geometry import CONT, CONT_ENCLOSURE, CONT_SPACE, CUTS, LABEL_DATATYPE, METALS, Box, LayoutError, Shape
from .rings import RING_WIDTH
from .routing import stack
from .variants import KLAYOUT_DIR, check_sizes, read_pins
from .writer import main, write
