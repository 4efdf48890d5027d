import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from egret.model import portable

JITTER = 1e-10                       # scikit-learn's alpha, added to the diagonal
CONSTANT_BOUNDS = (1e-3, 1e3)
MAX_LENGTH_SCALE = 1e3
MIN_NOISE = 1e-12
START_NOISE = 1e-5
MAX_EVALUATIONS = 3000               # per optimiser start
SQRT5 = math.sqrt(5.0)


class ModelError(ValueError):
    pass


def _kernel(length_scale, constant: float, noise: float, min_length_scale: float, max_noise_share: float):
    return ConstantKernel(constant, CONSTANT_BOUNDS) * Matern(
        length_scale=np.asarray(length_scale, dtype=float),
        length_scale_bounds=(min_length_scale, MAX_LENGTH_SCALE),
        nu=2.5,
    ) + WhiteKernel(noise_level=noise, noise_level_bounds=(MIN_NOISE, max_noise_share))


def _negative_log_likelihood(theta: np.ndarray, X: np.ndarray, y: np.ndarray) -> tuple[float, np.ndarray]:
    """-log p(y | X, theta) and its gradient for constant * Matern 5/2 + white noise, theta as scikit-learn's."""
    size, dims = X.shape
    constant, noise = math.exp(theta[0]), math.exp(theta[-1])
    scaled = X / portable.exp(theta[1:1 + dims])
    difference = scaled[:, None, :] - scaled[None, :, :]
    parts = difference * difference
    squared = parts.sum(axis=2)
    distance = np.sqrt(squared)
    decay = portable.exp_symmetric(-SQRT5 * distance)
    matern = constant * (1.0 + SQRT5 * distance + (5.0 / 3.0) * squared) * decay
    covariance = matern.copy()
    covariance[np.diag_indices(size)] += noise + JITTER
    try:
        lower = portable.cholesky(covariance)
    except np.linalg.LinAlgError:
        return math.inf, np.zeros_like(theta)
    inverse = portable.lower_inverse(lower)
    alpha = (inverse * (inverse * y).sum(axis=1)[:, None]).sum(axis=0)
    log_det = 2.0 * portable.log(np.diag(lower)).sum()
    likelihood = -0.5 * (y * alpha).sum() - 0.5 * log_det - 0.5 * size * math.log(2.0 * math.pi)

    # d log p / d theta = 0.5 tr((alpha alpha' - K^-1) dK / d theta)
    weight = alpha[:, None] * alpha[None, :] - (inverse[:, :, None] * inverse[:, None, :]).sum(axis=0)
    gradient = np.empty(len(theta))
    gradient[0] = 0.5 * (weight * matern).sum()
    slope = (weight * (constant * (5.0 / 3.0) * (1.0 + SQRT5 * distance) * decay)).reshape(size * size, 1)
    gradient[1:1 + dims] = 0.5 * (slope * parts.reshape(size * size, dims)).sum(axis=0)
    gradient[-1] = 0.5 * noise * np.diag(weight).sum()
    return -likelihood, -gradient


def _matern(first: np.ndarray, second: np.ndarray, constant: float) -> np.ndarray:
    """constant * Matern 5/2 between rows already divided by the length scales."""
    difference = first[:, None, :] - second[None, :, :]
    distance = np.sqrt((difference * difference).sum(axis=2))
    return constant * (1.0 + SQRT5 * distance + (5.0 / 3.0) * distance * distance) * portable.exp(-SQRT5 * distance)


# The first start and the bounds are the logs of _kernel's, taken here and not from the
# kernel, which takes them with NumPy

def _bounds(dims: int, min_length_scale: float, max_noise_share: float) -> np.ndarray:
    return np.array([[math.log(value) for value in CONSTANT_BOUNDS]]
                    + [[math.log(min_length_scale), math.log(MAX_LENGTH_SCALE)]] * dims
                    + [[math.log(MIN_NOISE), math.log(max_noise_share)]])


def _start(dims: int) -> np.ndarray:
    return np.array([0.0] * (1 + dims) + [math.log(START_NOISE)])


def _optimum(X: np.ndarray, y: np.ndarray, random_state: int, restarts: int, min_length_scale: float,
             max_noise_share: float) -> np.ndarray:
    """Hyperparameters of the best of 1 + restarts starts, drawn as scikit-learn draws them."""
    spread = y.std()
    normal = (y - y.mean()) / (spread if spread > 0.0 else 1.0)

    bounds = _bounds(X.shape[1], min_length_scale, max_noise_share)
    generator = np.random.RandomState(random_state)
    starts = [_start(X.shape[1])] + [generator.uniform(bounds[:, 0], bounds[:, 1]) for _ in range(restarts)]
    best = None
    for start in starts:
        result = minimize(_negative_log_likelihood, start, args=(X, normal), jac=True, method="TNC",
                          bounds=bounds, options={"maxfun": MAX_EVALUATIONS})
        if not math.isfinite(result.fun):
            continue
        if best is None or result.fun < best.fun:
            best = result
    if best is None:
        raise ModelError("no optimiser start found a positive definite covariance")
    return best.x


def _conditioned(kernel, X: np.ndarray, y: np.ndarray) -> GaussianProcessRegressor:
    regressor = GaussianProcessRegressor(kernel=kernel, normalize_y=True, optimizer=None, alpha=JITTER)
    regressor.fit(X, y)
    return regressor


def _features(X, name: str) -> np.ndarray:
    array = np.asarray(X, dtype=float)
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] == 0:
        raise ModelError(f"{name} must be a non-empty 2-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} contains NaN or inf")
    return array


def _targets(y, count: int) -> np.ndarray:
    array = np.asarray(y, dtype=float)
    if array.ndim != 1:
        raise ModelError(f"y must be a 1-D array, got shape {array.shape}")
    if array.shape[0] != count:
        raise ModelError(f"X has {count} rows but y has {array.shape[0]}")
    if not np.all(np.isfinite(array)):
        raise ModelError("y contains NaN or inf")
    return array


def _training_set(X, y) -> tuple[np.ndarray, np.ndarray]:
    features = _features(X, "X")
    targets = _targets(y, features.shape[0])
    count, dims = features.shape
    if count < dims + 2:
        raise ModelError(f"{count} points are too few for {dims} features, at least {dims + 2} are needed")
    return features, targets


def _scaling(bounds, features: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    if bounds is None:
        low = features.min(axis=0)
        high = features.max(axis=0)
    else:
        limits = np.asarray(bounds, dtype=float)
        if limits.shape != (2, features.shape[1]):
            raise ModelError(f"bounds must have shape (2, {features.shape[1]}), got {limits.shape}")
        if not np.all(np.isfinite(limits)):
            raise ModelError("bounds contain NaN or inf")
        if np.any(limits[1] < limits[0]):
            raise ModelError("bounds have a high value below the low value")
        low, high = limits
    span = high - low

    # A feature that does not vary cannot matter, so it is left unscaled
    span = np.where(span > 0.0, span, 1.0)
    return low.copy(), span


class GPModel:
    def __init__(self, regressor: GaussianProcessRegressor, low: np.ndarray, span: np.ndarray,
                 X: np.ndarray, y: np.ndarray, settings: dict):
        self.regressor = regressor
        self.low = low
        self.span = span
        self.X = X
        self.y = y
        self.settings = settings

    @property
    def dims(self) -> int:
        return self.low.shape[0]

    def scale(self, X) -> np.ndarray:
        features = _features(X, "X")
        if features.shape[1] != self.dims:
            raise ModelError(f"X has {features.shape[1]} features, the model has {self.dims}")
        return (features - self.low) / self.span

    @classmethod
    def fit(cls, X, y, random_state: int, restarts: int = 2, min_length_scale: float = 0.05,
            max_noise_share: float = 0.01, bounds: np.ndarray | None = None) -> "GPModel":
        features, targets = _training_set(X, y)
        low, span = _scaling(bounds, features)
        scaled = (features - low) / span
        theta = _optimum(scaled, targets, random_state, restarts, min_length_scale, max_noise_share)

        # Hyperparameters from the C library's exp and not the kernel's own, which takes NumPy's, because
        # a corner's correction reads this model's mean and must see the same bits on every host
        values = [math.exp(value) for value in theta.tolist()]
        kernel = _kernel(values[1:-1], values[0], values[-1], min_length_scale, max_noise_share)
        regressor = _conditioned(kernel, scaled, targets)
        settings = {
            "random_state": random_state,
            "restarts": restarts,
            "min_length_scale": min_length_scale,
            "max_noise_share": max_noise_share,
        }
        return cls(regressor, low, span, features, targets, settings)

    def predict(self, X, return_std: bool = False):
        return self.regressor.predict(self.scale(X), return_std=return_std)

    def portable_mean(self, X) -> np.ndarray:
        """The predictive mean as scikit-learn forms it, without BLAS and with the C library's exp.

        A fit that reads a prediction, such as a corner's correction, must see the same bits on every
        host, and scikit-learn's predict rounds with the BLAS kernel."""
        train = self.scale(self.X) / self.length_scale
        test = self.scale(X) / self.length_scale
        centre = self.y.mean()
        spread = self.y.std()
        spread = spread if spread > 0.0 else 1.0
        covariance = _matern(train, train, self.constant)
        covariance[np.diag_indices(len(train))] += self.noise + JITTER
        inverse = portable.lower_inverse(portable.cholesky(covariance))
        normal = (self.y - centre) / spread
        alpha = (inverse * (inverse * normal).sum(axis=1)[:, None]).sum(axis=0)
        return (_matern(test, train, self.constant) * alpha).sum(axis=1) * spread + centre

    # HYPERPARAMETERS

    @property
    def constant(self) -> float:
        return float(self.regressor.kernel_.k1.k1.constant_value)

    @property
    def length_scale(self) -> np.ndarray:
        return np.atleast_1d(np.asarray(self.regressor.kernel_.k1.k2.length_scale, dtype=float))

    @property
    def noise(self) -> float:
        return float(self.regressor.kernel_.k2.noise_level)

    # STORAGE

    def to_dict(self) -> dict:
        return {
            "low": self.low.tolist(),
            "span": self.span.tolist(),
            "constant": self.constant,
            "length_scale": self.length_scale.tolist(),
            "noise": self.noise,
            "X": self.X.tolist(),
            "y": self.y.tolist(),
            **self.settings,
        }

    @classmethod
    def from_dict(cls, data: dict) -> "GPModel":
        try:
            features, targets = _training_set(data["X"], data["y"])
            low = np.asarray(data["low"], dtype=float)
            span = np.asarray(data["span"], dtype=float)
            length_scale = np.asarray(data["length_scale"], dtype=float)
            constant = float(data["constant"])
            noise = float(data["noise"])
            settings = {
                "random_state": int(data["random_state"]),
                "restarts": int(data["restarts"]),
                "min_length_scale": float(data["min_length_scale"]),
                "max_noise_share": float(data["max_noise_share"]),
            }
        except ModelError:
            raise
        except KeyError as error:
            raise ModelError(f"model data without {error}") from error
        except (TypeError, ValueError) as error:
            raise ModelError(f"model data garbled: {error}") from error
        dims = features.shape[1]
        for name, array in (("low", low), ("span", span), ("length_scale", length_scale)):
            if array.shape != (dims,):
                raise ModelError(f"model data has {name} of shape {array.shape} for {dims} features")
        if not np.all(np.isfinite(np.r_[low, span, length_scale, constant, noise])):
            raise ModelError("model data has a scaling or hyperparameter that is NaN or inf")
        if not np.all(span > 0.0):
            raise ModelError("model data has a span that is not positive")

        kernel = _kernel(length_scale, constant, noise, settings["min_length_scale"], settings["max_noise_share"])
        return cls(_conditioned(kernel, (features - low) / span, targets), low, span, features, targets, settings)

    def save(self, path) -> None:
        Path(path).write_text(json.dumps(self.to_dict(), allow_nan=False) + "\n")

    @classmethod
    def load(cls, path) -> "GPModel":
        path = Path(path)
        if not path.exists():
            raise ModelError(f"{path}: model file missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path}: model file does not hold a JSON object")
        try:
            return cls.from_dict(data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from error


# SAMPLING

def sobol(count: int, dims: int, seed: int) -> np.ndarray:
    if count < 1 or dims < 1:
        raise ModelError(f"sobol needs a positive count and dimension, got {count} and {dims}")

    # Draw a whole power of two so scipy does not warn about balance
    engine = qmc.Sobol(dims, scramble=True, seed=seed)
    return engine.random_base2((count - 1).bit_length())[:count]
