"""Measurements on ngspice waveforms of the lane: eye, ripple, energy and the PRBS7 reference."""

from meas.energy import energy_per_bit
from meas.eye import eye
from meas.prbs import prbs7
from meas.ripple import ripple
from meas.wave import read_wrdata

__all__ = ["energy_per_bit", "eye", "prbs7", "read_wrdata", "ripple"]
