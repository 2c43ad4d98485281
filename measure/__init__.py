# ==============================================================================
# __init__.py
# Smiquad measurements beyond ngspice .meas
# ==============================================================================

from .common import MeasureError, worst
from .linearity import level_at_thd
from .noise import integrate_noise
from .response import (RESPONSES, BiquadFit, biquad, divider_corner_hz, divider_weight, fit_biquad,
                       gain_ratio_at, match_error, phase_crossing, span,
                       worst_rejection_db)
from .tones import tone_phasors
from .transient import harmonics, mean_between, thd_percent, tone_rms
from .wrdata import read_wrdata

__all__ = [
    "BiquadFit", "MeasureError", "RESPONSES", "biquad", "divider_corner_hz", "divider_weight",
    "fit_biquad", "gain_ratio_at", "harmonics", "integrate_noise", "level_at_thd",
    "match_error", "mean_between", "phase_crossing", "read_wrdata", "span",
    "thd_percent", "tone_phasors", "tone_rms", "worst", "worst_rejection_db",
]
