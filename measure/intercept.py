from dataclasses import dataclass

import numpy as np

from measure import MeasureError

SOURCE = 50.0  # ohm

# A cubic term that moves the gain by less than rounding counts as zero, since a
# linear record leaves a3 at rounding noise rather than exactly zero.
NEGLIGIBLE = 1e-12


def available_dbm(amplitude):
    """Power available from the source for an incident wave of this peak amplitude."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * SOURCE) / 1e-3)


@dataclass(frozen=True)
class CubicFit:
    a1: complex
    a3: complex
    a3_pairs: tuple  # adjacent levels, increasing
    spread: float
    gain_db: float
    iip3_dbm: float

    @property
    def phase_deg(self):
        return float(np.degrees(np.angle(self.a3 / self.a1)))

    def compression(self, incident):
        """Change of the complex gain that the cubic term predicts at this incident amplitude."""
        return complex(0.75 * self.a3 * incident**2)

    def gain(self, incident):
        return self.a1 + self.compression(incident)


def cubic_fit(incident, output):
    incident = np.asarray(incident, dtype=float)
    output = np.asarray(output, dtype=complex)
    if incident.ndim != 1 or incident.shape != output.shape:
        raise MeasureError("incident and output levels differ in number")
    if len(incident) < 2:
        raise MeasureError(f"{len(incident)} level, need at least 2")
    if not (np.all(np.isfinite(incident)) and np.all(np.isfinite(output))):
        raise MeasureError("level not finite")
    if np.any(incident <= 0):
        raise MeasureError("incident amplitude not positive")
    order = np.argsort(incident)
    incident, output = incident[order], output[order]
    if np.any(np.diff(incident) == 0):
        raise MeasureError("repeated incident amplitude")

    # output/incident = a1 + (3/4) a3 incident^2
    gain = output / incident
    square = 0.75 * incident**2
    design = np.column_stack([np.ones(len(incident)), square]).astype(complex)
    (a1, a3), *_ = np.linalg.lstsq(design, gain, rcond=None)
    pairs = np.diff(gain) / np.diff(square)
    if a1 == 0:
        raise MeasureError("linear coefficient is zero")
    largest = 0.75 * incident.max() ** 2 / abs(a1)
    if abs(a3) * largest < NEGLIGIBLE or np.abs(pairs).min() * largest < NEGLIGIBLE:
        raise MeasureError("cubic coefficient is zero, so the intercept is undefined")

    magnitudes = np.abs(pairs)
    intercept = (4 / 3) * abs(a1) / abs(a3)  # incident amplitude squared
    return CubicFit(
        a1=complex(a1),
        a3=complex(a3),
        a3_pairs=tuple(complex(pair) for pair in pairs),
        spread=float((magnitudes.max() - magnitudes.min()) / magnitudes.min()),
        gain_db=float(20 * np.log10(abs(a1))),
        iip3_dbm=float(available_dbm(np.sqrt(intercept))),
    )


def cubic_check(fit, incident, output):
    """Miss of the fit at a level it was not fitted on, as a fraction of the compression it predicts there."""
    if not (np.isfinite(incident) and incident > 0):
        raise MeasureError(f"incident amplitude {incident} is not positive")
    if not np.isfinite(output):
        raise MeasureError("output not finite")
    predicted = fit.compression(incident)
    if predicted == 0:
        raise MeasureError("the fit predicts no compression at the check level")
    return float(abs(output / incident - fit.gain(incident)) / abs(predicted))
