"""Numeric model of the eight-bit calibration loop with comparator noise."""
from __future__ import annotations

import numpy as np

BITS = 7
TOP = 2 ** BITS - 1


class ModelError(ValueError):
    pass


def trim_curve(thresholds: dict[int, float]) -> np.ndarray:
    """Trim shift (mV) at codes 0 to TOP from the thresholds of some positive codes, which
    must include 0, 1 and TOP and rise with the code. It is linear between the codes given."""
    for code in (0, 1, TOP):
        if code not in thresholds:
            raise ModelError(f"threshold at code {code} is missing")
    codes = sorted(thresholds)
    values = np.array([thresholds[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("a threshold is not a number")
    if np.any(np.diff(values) <= 0):
        raise ModelError("thresholds do not rise with the code")
    curve = np.interp(np.arange(TOP + 1), codes, values)
    return curve - curve[0]


def shift(curve: np.ndarray, code: np.ndarray) -> np.ndarray:
    # Odd about code 0: negative codes load the other side
    return np.sign(code) * curve[np.abs(code)]


def decide(level: np.ndarray, sigma: float, votes: int, rng) -> np.ndarray:
    """True where the majority of the comparisons sees the threshold below 0 V. Each
    comparison adds its own Gaussian input noise."""
    if votes < 1 or votes % 2 == 0:
        raise ModelError(f"votes = {votes} is not an odd count")
    noise = rng.normal(0.0, sigma, size=(votes, level.size))
    ones = np.sum(level[None, :] + noise < 0.0, axis=0)
    return ones > votes // 2


def calibrate(offsets: np.ndarray, curve: np.ndarray, sigma: float, votes: int, rng) -> np.ndarray:
    """Final signed code of the loop for each untrimmed offset (mV). The sign is decided at
    code 0, then the magnitude bits from the top, each by a majority of votes."""
    offsets = np.asarray(offsets, dtype=float)
    sign = np.where(decide(offsets, sigma, votes, rng), 1, -1)
    magnitude = np.zeros(offsets.size, dtype=int)
    for bit in reversed(range(BITS)):
        trial = magnitude + 2 ** bit
        level = offsets + shift(curve, sign * trial)
        # Keep the bit while the threshold stays on the side the sign was taken from
        below = decide(level, sigma, votes, rng)
        keep = np.where(sign > 0, below, ~below)
        magnitude = np.where(keep, trial, magnitude)
    return sign * magnitude


def refine(offsets: np.ndarray, final: np.ndarray, curve: np.ndarray, sigma: float, count: int,
           rng) -> np.ndarray:
    """The nearer of the loop's code and the next one outward, each judged by the share of
    `count` comparisons that see the threshold below 0 V, nearest a half wins."""
    offsets = np.asarray(offsets, dtype=float)
    outward = np.where(final > 0, 1, np.where(final < 0, -1, np.where(offsets < 0, 1, -1)))
    after = np.clip(final + outward, -TOP, TOP)
    shares = []
    for code in (final, after):
        level = offsets + shift(curve, code)
        noise = rng.normal(0.0, sigma, size=(count, level.size))
        shares.append(np.mean(level[None, :] + noise < 0.0, axis=0))
    return np.where(np.abs(shares[1] - 0.5) < np.abs(shares[0] - 0.5), after, final)


def ideal(offsets: np.ndarray, curve: np.ndarray) -> np.ndarray:
    """The code whose trimmed threshold is nearest 0 V, for each offset."""
    codes = np.arange(-TOP, TOP + 1)
    levels = np.asarray(offsets, dtype=float)[:, None] + shift(curve, codes)[None, :]
    return codes[np.argmin(np.abs(levels), axis=1)]


def residual_steps(offsets: np.ndarray, final: np.ndarray, curve: np.ndarray) -> np.ndarray:
    """Residual threshold at the final code in local trim steps, the step there being the
    change to the next code away from code 0 (the one before it at the top code)."""
    magnitude = np.abs(final)
    upper = np.minimum(magnitude + 1, TOP)
    lower = np.where(magnitude == TOP, TOP - 1, magnitude)
    local = curve[upper] - curve[lower]
    return np.abs(offsets + shift(curve, final)) / local


def study(thresholds: dict[int, float], sigma: float, votes: int, samples: int = 200_000,
          offset_sigma: float = 3.5, seed: int = 7, refined: int = 0) -> dict:
    """Per-sample chances that the loop ends more than one local step off, as code distance and
    as residual, and the chance that one of 30 samples does."""
    if sigma < 0 or offset_sigma <= 0:
        raise ModelError("sigma must not be negative and the offset spread must be positive")
    curve = trim_curve(thresholds)
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, offset_sigma, size=samples)
    offsets = offsets[np.abs(offsets) < 0.9 * curve[TOP]]
    final = calibrate(offsets, curve, sigma, votes, rng)
    if refined:
        final = refine(offsets, final, curve, sigma, refined, rng)
    far = np.abs(final - ideal(offsets, curve)) > 1
    residual = residual_steps(offsets, final, curve)
    over = residual > 1.0
    return {"lsb_mv": float(curve[1]), "votes": votes, "refined": refined,
            "samples": int(offsets.size),
            "far": float(far.mean()), "over": float(over.mean()),
            "over_in_30": float(1 - (1 - over.mean()) ** 30),
            "worst_residual": float(residual.max())}


# Thresholds (mV) by code from the sizing runs of the chosen design, at tt, 1.8 V, 27 C and at
# ss, 1.62 V, -40 C, the least LSB among the grid points read. Code 0 is taken as 0 mV because
# the runs' -0.01 mV there is half their resolution.
TT = {0: 0.0, 1: 0.581, 2: 1.162, 3: 1.734, 4: 2.236, 7: 3.930, 8: 4.440, 15: 8.202, 16: 8.696,
      31: 16.253, 32: 16.713, 63: 30.651, 64: 31.046, 127: 54.219}
LEAST = {0: 0.0, 1: 0.362, 2: 0.714, 3: 1.076, 4: 1.383, 7: 2.438, 8: 2.741, 15: 5.103,
         16: 5.401, 31: 10.212, 32: 10.490, 63: 19.579, 64: 19.843, 127: 35.598}
NOISE_ROW_MV = 0.8


if __name__ == "__main__":
    for label, th in (("tt", TT), ("least LSB", LEAST)):
        for votes in (1, 3, 5, 9, 15, 31, 63):
            print(label, study(th, NOISE_ROW_MV, votes))
        for votes, count in ((15, 63), (31, 255), (63, 1023)):
            print(label, study(th, NOISE_ROW_MV, votes, samples=50_000, refined=count))
