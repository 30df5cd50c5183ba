# Waveform measurement library

from amux.record import MeasureError
from amux.rawfile import RawFileError, read_raw
from amux.held import HeldSamples, falling_edges, held_samples, rising_edges, sample_at
from amux.spectrum import SfdrResult, coherent_spectrum, sfdr_db, tone_db
from amux.linefit import FitResult, line_residual
from amux.settling import tail_time_constant
from amux.stress import ListingError, Mos, StressResult, WellResult, parse_listing, scan, well_forward_bias

__all__ = [
    "FitResult",
    "HeldSamples",
    "ListingError",
    "MeasureError",
    "Mos",
    "RawFileError",
    "SfdrResult",
    "StressResult",
    "WellResult",
    "coherent_spectrum",
    "falling_edges",
    "held_samples",
    "line_residual",
    "parse_listing",
    "read_raw",
    "rising_edges",
    "sample_at",
    "scan",
    "sfdr_db",
    "tail_time_constant",
    "tone_db",
    "well_forward_bias",
]
