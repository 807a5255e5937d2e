"""Measurements on ngspice waveforms of the lane: eye, ripple, energy and the PRBS7 reference."""

from meas.energy import energy_per_bit, energy_split
from meas.eye import eye
from meas.prbs import prbs7
from meas.ripple import common_mode_bounce, ripple, ripple_windows
from meas.wave import read_wrdata

__all__ = ["common_mode_bounce", "energy_per_bit", "energy_split", "eye", "prbs7", "read_wrdata", "ripple",
           "ripple_windows"]
