# ==============================================================================
# coefficients.py  ENC and shaper coefficients of semi-Gaussian shapers
# ==============================================================================
"""Coefficients typed in from De Geronimo and Li, "Shaper Design in CMOS for
High Dynamic Range", IEEE Transactions on Nuclear Science, 2011.

Table I gives the classical unipolar shapers with real coincident poles (RU-n)
and Section IV with Table III the delayed dissipative feedback (DDF) shapers.
The paper gives no flicker coefficient, so af is integrated from the shape
itself (model.noise.coefficients).
"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Shaper:
    name: str
    aw: float            # white series noise
    ap: float            # white parallel noise
    epsilon_p: float     # peaking time over R1*C1
    chi: float           # later stages against the first
    rdr: float           # dynamic range relative to RU-2


# Table I, real coincident poles
CLASSICAL = {
    2: Shaper("RU-2", aw=0.92, ap=0.92, epsilon_p=1.00, chi=1.00, rdr=1.00),
    3: Shaper("RU-3", aw=0.82, ap=0.66, epsilon_p=1.92, chi=1.13, rdr=0.82),
    4: Shaper("RU-4", aw=0.85, ap=0.57, epsilon_p=2.74, chi=1.24, rdr=0.72),
    5: Shaper("RU-5", aw=0.89, ap=0.52, epsilon_p=3.47, chi=1.31, rdr=0.66),
}

# Table III, DDF. Section IV takes ap of the second-order DDF from RU-2 of
# Table I, and aw of the same shape is that of RU-2 as well.
DDF = {
    2: Shaper("RU-2 DDF", aw=0.92, ap=0.92, epsilon_p=0.368, chi=1.35, rdr=1.52),
}

# Section IV: DR of the second-order DDF over the classical one at equal capacitance
DDF_GAIN_SECOND_ORDER = 1.52
