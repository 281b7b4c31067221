"""The offset calibration in numpy: DAC levels, the comparator's decision and the search."""
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

CODES = 1024
MSB_TRIAL = 512
RESIDUAL_LIMIT = 150e-6
THERMOMETER_LEGS = 15
BINARY_BITS = 6


def code_weights(steps):
    """Sum of the 22 control steps (15 legs, 6 bits, half leg) that each code switches on.

    Returns the levels of codes 0 to 1023 above code 0, and the half-LSB leg's own step.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (THERMOMETER_LEGS + BINARY_BITS + 1,):
        raise ValueError(f"expected 22 control steps, got {steps.shape}")
    codes = np.arange(CODES)
    legs = (codes[:, None] >> 6) > np.arange(THERMOMETER_LEGS)[None, :]
    bits = (codes[:, None] >> np.arange(BINARY_BITS)[None, :]) & 1
    levels = legs @ steps[:THERMOMETER_LEGS] + bits @ steps[THERMOMETER_LEGS:THERMOMETER_LEGS + BINARY_BITS]
    return levels, steps[-1]


def ideal_steps(lsb):
    """Control steps of an ideal DAC with the given LSB."""
    return np.array([64 * lsb] * THERMOMETER_LEGS + [lsb * 2 ** bit for bit in range(BINARY_BITS)]
                    + [lsb / 2])


def linearity(levels):
    """Largest DNL and INL in LSB, end-point fit."""
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), float(lsb)


@dataclass
class Model:
    """Every quantity input-referred, in volts.

    levels[c] is the correction of code c with the half leg off, half the half leg's own step,
    offset the amplifier's own offset, threshold and hysteresis the comparator's, divided by G.
    The comparator says 1 when G*(x + offset - level) exceeds G*threshold, which moves by
    +hysteresis/2 after a 0 and -hysteresis/2 after a 1.
    """
    levels: np.ndarray
    half: float
    offset: float = 0.0
    threshold: float = 0.0
    hysteresis: float = 0.0
    noise: float = 0.0

    def decide(self, error, previous, noise):
        limit = self.threshold + self.hysteresis * (0.5 - previous)
        return error + noise > limit

    def search(self, bridge, rng=None):
        """Run rtl/search.sv's search on every bridge offset; return final codes and residuals."""
        bridge = np.asarray(bridge, dtype=float)
        if self.noise > 0 and rng is None:
            raise ValueError("noise needs a random generator")
        total = bridge + self.offset
        code = np.full(bridge.shape, MSB_TRIAL)
        trial = MSB_TRIAL

        # during reset the comparator already decides on the MSB trial
        previous = total - self.levels[code] > self.threshold

        while trial:
            noise = rng.normal(0.0, self.noise, bridge.shape) if self.noise > 0 else 0.0
            keep = self.decide(total - self.levels[code], previous, noise)
            code = np.where(keep, code, code & ~trial) | (trial >> 1)
            trial >>= 1
            previous = keep

        residual = total - (self.levels[code] + self.half)
        return code, residual

    def p_exceed(self, bridge, limit=RESIDUAL_LIMIT, chunk=256):
        """Probability that one search leaves a residual above limit, for each bridge offset.

        Every branch of the search's tree is followed with its probability, so the 1024 final codes
        each carry theirs, and those whose residual exceeds the limit are summed.
        """
        bridge = np.atleast_1d(np.asarray(bridge, dtype=float))
        return np.concatenate([self._p_exceed(bridge[start:start + chunk], limit)
                               for start in range(0, len(bridge), chunk)])

    def _p_exceed(self, bridge, limit):
        total = bridge[:, None] + self.offset
        code = np.full(total.shape, MSB_TRIAL)
        probability = np.ones(total.shape)
        previous = total - self.levels[code] > self.threshold
        trial = MSB_TRIAL

        while trial:
            error = total - self.levels[code]
            boundary = self.threshold + self.hysteresis * (0.5 - previous)
            if self.noise > 0:
                keep = norm.cdf((error - boundary) / self.noise)
                drop = norm.cdf((boundary - error) / self.noise)
            else:
                keep = (error > boundary).astype(float)
                drop = 1 - keep
            code = np.hstack([code, code & ~trial]) | (trial >> 1)
            probability = np.hstack([probability * keep, probability * drop])
            previous = np.hstack([np.ones_like(previous), np.zeros_like(previous)])
            trial >>= 1

        residual = total - (self.levels[code] + self.half)
        return np.sum(probability * (np.abs(residual) > limit), axis=1)


def sweep(span, spacing):
    count = int(round(2 * span / spacing)) + 1
    return np.linspace(-span, span, count)


def bin_edges(model, code, near, resolution=1e-9):
    """Lower and upper bridge offsets that the noiseless search still maps to code."""
    if model.noise:
        raise ValueError("bin edges need the noise off")

    def final(offset):
        return int(model.search(np.array([offset]))[0][0])

    def edge(inside, outside):
        while abs(outside - inside) > resolution:
            middle = (inside + outside) / 2
            if final(middle) == code:
                inside = middle
            else:
                outside = middle
        return inside

    lsb = (model.levels[-1] - model.levels[0]) / (CODES - 1)
    if final(near) != code:
        raise ValueError(f"offset {near} does not give code {code}")
    below, above = near, near
    while final(below) == code:
        below -= lsb / 8
    while final(above) == code:
        above += lsb / 8
    return edge(near, below), edge(near, above)
