# ---------------------------------------------------------------------------
# fantail  Measurements that turn simulator output into figures
# ---------------------------------------------------------------------------


class MeasurementError(ValueError):
    """A measurement could not be made from the data given."""
