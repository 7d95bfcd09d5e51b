"""Layout generators"""


class LayoutError(ValueError):
    """Sizes that a cell's floorplan can't draw."""
