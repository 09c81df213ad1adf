"""Bang-bang detector: sign of the phase error with offset and noise."""

import numpy as np


class Detector:
    """Phase error is t_fb - t_ref at the detector inputs, so positive means fb is late.

    early is 1 when fb leads. The offset is the phase error at which the decisions
    balance, and the noise is Gaussian, rms in seconds.
    """

    def __init__(self, params=None, offset_s=None, noise_s=None):
        self.offset_s = float(offset_s if offset_s is not None else params.detector_offset_s)
        self.noise_s = float(noise_s if noise_s is not None else params.detector_noise_s)

    def early(self, phase_error_s, rng=None):
        error = np.asarray(phase_error_s, dtype=float)
        if rng is not None and self.noise_s > 0:
            error = error + self.noise_s * rng.standard_normal(error.shape)
        return error < self.offset_s
