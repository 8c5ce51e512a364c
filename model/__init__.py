"""Sampled loop model of the deskew DLL"""

from .deskew_model import (BlockParams, CornerModel, Loop, ModelError, Outputs, band_for, closed_form_points,
                           dual_edge_gain_max, gain, ideal_lock_cycles, lock_cycles, lock_point, relock_cycles)

__all__ = ["BlockParams", "CornerModel", "Loop", "ModelError", "Outputs", "band_for", "closed_form_points",
           "dual_edge_gain_max", "gain", "ideal_lock_cycles", "lock_cycles", "lock_point", "relock_cycles"]
