"""Gain against output swing from a DC sweep."""

from dataclasses import dataclass

import numpy as np

from sumtrim.bitstream import BitstreamError, read_wrdata

MIN_POINTS = 7


class GainCurveError(ValueError):
    pass


@dataclass(frozen=True)
class GainFit:
    a0: float
    q2: float
    q4: float
    span_v: float
    points: int
    residual_rms: float

    @property
    def a0_db(self):
        return 20 * np.log10(self.a0)


def local_gain(vid, vod):
    """Return (vo, a): the gain dVo/dVid by central differences at the inner points."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    a = (vod[2:] - vod[:-2]) / (vid[2:] - vid[:-2])
    return vod[1:-1], a


def fit_gain_curve(vid, vod, span_v=0.4, min_cover=0.5):
    """Fit A(Vo) = A0 (1 - q2 Vo**2 - q4 Vo**4) over |Vo| <= span_v.

    vid and vod are the differential input and output in volts, vid strictly
    increasing. A is taken by central differences at the inner sweep points
    whose vod lies in the span, and the fit is linear least squares in
    (A0, A0 q2, A0 q4). q2 is in 1/V**2 and q4 in 1/V**4; a positive q2 means
    the gain falls with swing. span_v in the result is the largest |Vo| fitted.
    """
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)

    # check the sweep
    if vid.ndim != 1 or vid.shape != vod.shape:
        raise GainCurveError(f"vid and vod must be equal 1-D arrays, got {vid.shape} and {vod.shape}")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vod))):
        raise GainCurveError("sweep holds NaN or infinite values")
    if vid.size < MIN_POINTS + 2:
        raise GainCurveError(f"{vid.size} sweep points, need at least {MIN_POINTS + 2}")
    if np.any(np.diff(vid) <= 0):
        raise GainCurveError("vid is not strictly increasing (unsorted or repeated sweep)")
    if not span_v > 0:
        raise GainCurveError(f"span must be positive, got {span_v!r}")

    # pick the points in the span
    vo, a = local_gain(vid, vod)
    inside = np.flatnonzero(np.abs(vo) <= span_v)
    if inside.size < MIN_POINTS:
        raise GainCurveError(
            f"{inside.size} points with |vod| <= {span_v:g} V, need at least {MIN_POINTS}")
    if inside[-1] - inside[0] + 1 != inside.size:
        raise GainCurveError(f"vod leaves and re-enters the span |vod| <= {span_v:g} V")

    # check monotonic output over the span and its neighbours
    used = vod[inside[0]:inside[-1] + 3]
    steps = np.diff(used)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise GainCurveError("vod is not monotonic in the span")

    # Fail on thin coverage: q2 and q4 are unreliable when the fitted points
    # stay close to zero on either side.
    vo_fit = vo[inside]
    a_fit = a[inside]
    if vo_fit.max() < min_cover * span_v or -vo_fit.min() < min_cover * span_v:
        raise GainCurveError(
            f"fitted vod covers {vo_fit.min():.3g} .. {vo_fit.max():.3g} V, "
            f"less than {min_cover:g} of the span {span_v:g} V on one side")

    # fit the even polynomial
    design = np.column_stack([np.ones_like(vo_fit), vo_fit ** 2, vo_fit ** 4])
    (c0, c2, c4), *_ = np.linalg.lstsq(design, a_fit, rcond=None)
    if c0 <= 0:
        raise GainCurveError(f"A0 = {c0:.4g} is not positive (inverted or dead output)")
    residual = a_fit - design @ np.array([c0, c2, c4])

    return GainFit(
        a0=float(c0),
        q2=float(-c2 / c0),
        q4=float(-c4 / c0),
        span_v=float(np.max(np.abs(vo_fit))),
        points=int(inside.size),
        residual_rms=float(np.sqrt(np.mean(residual ** 2))),
    )


def read_sweep(path):
    """Read two whitespace columns vid vod, with at most one header line."""
    try:
        _, table = read_wrdata(path)
    except BitstreamError as error:
        raise GainCurveError(str(error)) from None
    if table.shape[1] != 2:
        raise GainCurveError(f"{path}: expected 2 columns (vid vod), got {table.shape[1]}")
    return table[:, 0], table[:, 1]
