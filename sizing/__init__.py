# -----------------------------------------------------------------------------
# __init__.py      batch ngspice sizing of the OTA
# -----------------------------------------------------------------------------

# the version and package check of pohl runs first
import pohl  # noqa: E402,F401
