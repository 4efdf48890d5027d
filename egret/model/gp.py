import json
import warnings
from pathlib import Path

import numpy as np
from scipy.linalg import cholesky, solve_triangular
from scipy.stats import qmc
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

# A length scale at its upper bound is normal for a feature that does not
# matter, and the lower bounds are set on purpose, so only these are silenced.
BOUND_WARNING = r"The optimal value found for dimension \d+ of parameter \S+ is close to the specified (lower|upper) bound"

TIE = 1e-6  # relative, on the pick score


class ModelError(ValueError):
    pass


def _kernel(length_scale, constant: float, noise: float, min_length_scale: float, max_noise_share: float):
    return ConstantKernel(constant, (1e-3, 1e3)) * Matern(
        length_scale=np.asarray(length_scale, dtype=float),
        length_scale_bounds=(min_length_scale, 1e3),
        nu=2.5,
    ) + WhiteKernel(noise_level=noise, noise_level_bounds=(1e-12, max_noise_share))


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
            max_noise_share: float = 0.01, bounds: np.ndarray | None = None, start: dict | None = None,
            optimize: bool = True) -> "GPModel":
        features, targets = _training_set(X, y)
        low, span = _scaling(bounds, features)
        dims = features.shape[1]
        if start is None:
            kernel = _kernel(np.ones(dims), 1.0, 1e-5, min_length_scale, max_noise_share)
        else:
            kernel = _kernel(start["length_scale"], start["constant"], start["noise"], min_length_scale,
                             max_noise_share)
        regressor = GaussianProcessRegressor(
            kernel=kernel,
            normalize_y=True,
            n_restarts_optimizer=restarts if optimize else 0,
            optimizer="fmin_l_bfgs_b" if optimize else None,
            random_state=random_state,
        )
        with warnings.catch_warnings():
            warnings.filterwarnings("ignore", message=BOUND_WARNING, category=ConvergenceWarning)
            regressor.fit((features - low) / span, targets)
        settings = {
            "random_state": random_state,
            "restarts": restarts if optimize else 0,
            "min_length_scale": min_length_scale,
            "max_noise_share": max_noise_share,
        }
        return cls(regressor, low, span, features, targets, settings)

    def hyperparameters(self) -> dict:
        return {"length_scale": self.length_scale.tolist(), "constant": self.constant, "noise": self.noise}

    def predict(self, X, return_std: bool = False):
        return self.regressor.predict(self.scale(X), return_std=return_std)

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

        # Without an optimizer the regressor keeps the stored hyperparameters
        regressor = GaussianProcessRegressor(
            kernel=_kernel(length_scale, constant, noise, settings["min_length_scale"], settings["max_noise_share"]),
            normalize_y=True,
            optimizer=None,
        )
        regressor.fit((features - low) / span, targets)
        return cls(regressor, low, span, features, targets, settings)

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


class _Posterior:
    """Posterior variance of one model over a pool, updated one pick at a time."""

    def __init__(self, model: GPModel, X_train: np.ndarray, pool: np.ndarray, count: int):
        self.kernel = model.regressor.kernel_
        self.alpha = model.regressor.alpha
        self.target_std = model.regressor._y_train_std
        self.pool = model.scale(pool)
        conditioned = model.scale(X_train)

        covariance = self.kernel(conditioned)
        covariance[np.diag_indices_from(covariance)] += self.alpha
        lower = cholesky(covariance, lower=True)
        self.rows = np.empty((conditioned.shape[0] + count, self.pool.shape[0]))
        self.used = conditioned.shape[0]
        self.rows[:self.used] = solve_triangular(lower, self.kernel(conditioned, self.pool), lower=True)
        self.variance = self.kernel.diag(self.pool) - np.sum(self.rows[:self.used] ** 2, axis=0)

    def std(self) -> np.ndarray:
        return np.sqrt(np.clip(self.variance, 0.0, None)) * self.target_std

    def add(self, index: int) -> None:
        # Extend the Cholesky factor by the picked point. Its diagonal term
        # carries the noise and alpha, the cross terms are noise-free.
        rows = self.rows[:self.used]
        cross = self.kernel(self.pool, self.pool[index:index + 1])[:, 0] - rows.T @ rows[:, index]
        pivot = max(self.variance[index], 0.0) + self.alpha
        row = cross / np.sqrt(pivot)
        self.rows[self.used] = row
        self.used += 1
        self.variance = self.variance - row**2


def pick_greedy(models: list[GPModel], X_train: np.ndarray, pool: np.ndarray, count: int) -> list[int]:
    if not models:
        raise ModelError("pick_greedy needs at least one model")
    conditioned = _features(X_train, "X_train")
    candidates = _features(pool, "pool")
    if count < 0:
        raise ModelError(f"count must not be negative, got {count}")
    if candidates.shape[0] < count:
        raise ModelError(f"pool has {candidates.shape[0]} points, fewer than the {count} to pick")
    for model in models:
        if model.dims != candidates.shape[1] or model.dims != conditioned.shape[1]:
            raise ModelError(f"model has {model.dims} features, X_train {conditioned.shape[1]} and pool {candidates.shape[1]}")

    # The variance does not depend on the targets, so every pick is added to
    # the conditioning set of every model with the hyperparameters held fixed
    posteriors = [_Posterior(model, conditioned, candidates, count) for model in models]
    picked: list[int] = []
    for _ in range(count):
        score = np.max([posterior.std() for posterior in posteriors], axis=0)
        score[picked] = -np.inf

        # Equal points can differ by rounding in the BLAS, so scores within
        # TIE of the top are taken as a tie and go to the lowest index
        top = np.max(score)
        best = int(np.argmax(score >= top - TIE * abs(top)))
        picked.append(best)
        for posterior in posteriors:
            posterior.add(best)
    return picked
