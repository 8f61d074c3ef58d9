"""S to Y conversion and the five-element pi fit."""

import numpy as np

from .model import CoilError, PiCoil


class FitError(CoilError):
    pass


# S to Y for equal, real port impedances, after "An Analysis of Inductor
# Structure of MMIC used in Mobile Communication" (master's thesis, 1995),
# Section II.3. The thesis writes the four entries out for Z0 = 1, and the
# matrix form below is the same thing for any Z0.
def s_to_y(s, z0=50.0):
    s = np.asarray(s, dtype=complex)
    identity = np.broadcast_to(np.eye(2), s.shape)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def y_to_s(y, z0=50.0):
    y = np.asarray(y, dtype=complex)
    identity = np.broadcast_to(np.eye(2), y.shape)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


# Pi split and the five-element inductor circuit, Section IV.2.3 of the same
# thesis. Ya runs from p to n, Yb from p to ground and Yc from n to ground.
def split_pi(y):
    y = np.asarray(y, dtype=complex)
    ya = -y[..., 0, 1]
    yb = y[..., 0, 0] + y[..., 0, 1]
    yc = y[..., 1, 1] + y[..., 0, 1]
    return ya, yb, yc


def fit_shunt(omega, y):
    """Least-squares C of y = j omega C."""
    return float(np.sum(omega * y.imag) / np.sum(omega**2))


def fit_series(omega, ya):
    """Least-squares R, L, Cfb of ya = 1/(R + j omega L) + j omega Cfb."""
    # First pass: ya (R + j w L) - j w Cfb R + w^2 L Cfb = 1 is linear in
    # R, L, Cfb R and L Cfb, which gives a starting point with no guess.
    columns = np.stack([ya, 1j * omega * ya, -1j * omega, omega**2 * np.ones_like(ya)], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones_like(omega), np.zeros_like(omega)])
    norms = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms
    resistance, inductance, cfb_r, _ = solution
    if resistance <= 0 or inductance <= 0:
        raise FitError(f"series branch does not look like R + jwL (R = {resistance:.3g}, L = {inductance:.3g})")
    parameters = np.array([resistance, inductance, cfb_r / resistance])

    def residual(parameters):
        resistance, inductance, cfb = parameters
        series = resistance + 1j * omega * inductance
        return (1 / series + 1j * omega * cfb - ya) / np.abs(ya), series

    # Gauss-Newton on the residual relative to |ya|, in scaled units
    scale = np.abs(parameters) + np.array([1e-3, 1e-12, 1e-16])
    for _ in range(50):
        error, series = residual(parameters)
        jacobian = np.stack([-1 / series**2, -1j * omega / series**2, 1j * omega], axis=1)
        jacobian = jacobian / np.abs(ya)[:, None] * scale
        real_jacobian = np.concatenate([jacobian.real, jacobian.imag])
        real_error = np.concatenate([error.real, error.imag])
        step = np.linalg.lstsq(real_jacobian, -real_error, rcond=None)[0] * scale

        # halve a step that makes the fit worse, which noisy data can ask for
        cost = np.sum(np.abs(error) ** 2)
        for _ in range(30):
            if np.sum(np.abs(residual(parameters + step)[0]) ** 2) <= cost:
                break
            step = step / 2
        parameters = parameters + step
        if np.all(np.abs(step) <= 1e-12 * np.abs(parameters)):
            break
    return parameters


def fit_pi(frequency, s, z0=50.0):
    """Fit the five elements to S parameters over a sweep.

    Returns the fitted PiCoil and the worst branch's rms fit error, relative
    to that branch's rms admittance.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(frequency), 2, 2):
        raise FitError(f"expected S of shape ({len(frequency)}, 2, 2), got {s.shape}")
    if len(frequency) < 3:
        raise FitError(f"need at least 3 frequency points, got {len(frequency)}")
    if np.any(frequency <= 0):
        raise FitError("frequencies must be positive")

    omega = 2 * np.pi * frequency
    ya, yb, yc = split_pi(s_to_y(s, z0))
    resistance, inductance, cfb = fit_series(omega, ya)
    values = dict(L=inductance, R=resistance, Cfb=cfb, C1=fit_shunt(omega, yb), C2=fit_shunt(omega, yc))
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"fitted {name} is {value:.3g}, not positive, so the data is not a pi coil")
    coil = PiCoil(**{name: float(value) for name, value in values.items()})

    fitted = coil.admittances(frequency)
    error = max(
        float(np.sqrt(np.mean(np.abs(model - measured) ** 2) / np.mean(np.abs(measured) ** 2)))
        for model, measured in zip(fitted, (ya, yb, yc))
    )
    return coil, error
