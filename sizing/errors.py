# -----------------------------------------------------------------------------
# errors.py      sizing errors
# -----------------------------------------------------------------------------


class SizingError(Exception):
    """A sizing input or simulation that cannot be used."""
