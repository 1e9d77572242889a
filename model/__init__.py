# ==============================================================================
# __init__.py  Behavioural model of the IBAS channel
# ==============================================================================
"""DDF transfer, pulse response, ENC and dynamic range of the channel."""

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
FEMTO = 1e-15
KELVIN = 273.15


class ModelError(Exception):
    """Parameters or simulation data that the model cannot honestly use."""
