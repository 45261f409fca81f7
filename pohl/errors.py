# -----------------------------------------------------------------------------
# errors.py      library exception classes
# -----------------------------------------------------------------------------


class DesignError(ValueError):
    """An illegal parameter or input, with the parameter and its limit named."""
