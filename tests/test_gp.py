import warnings
from pathlib import Path

import numpy as np
import pytest
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from threadpoolctl import threadpool_limits

from egret.model.features import FEATURES
from egret.model.gp import GPModel, _bounds, _kernel, _negative_log_likelihood, _optimum, _scaling, _start, sobol

LOW = np.array([0.0, -1.0, 10.0])
HIGH = np.array([2.0, 1.0, 20.0])


def smooth(X):
    return np.sin(2.0 * X[:, 0]) + 0.5 * X[:, 1] ** 2 - 0.06 * X[:, 0] * (X[:, 2] - 15.0)


def spread(count, seed):
    return LOW + sobol(count, 3, seed) * (HIGH - LOW)


@pytest.fixture(scope="module", autouse=True)
def one_blas_thread():
    # Threaded BLAS on these small matrices is several times slower on a busy machine
    with threadpool_limits(1):
        yield


@pytest.fixture(scope="module")
def smooth_model():
    X = spread(64, 1)
    return GPModel.fit(X, smooth(X), random_state=0)


# FIT

def test_smooth_function_recovered(smooth_model):
    X = spread(200, 2)
    error = smooth_model.predict(X) - smooth(X)
    assert np.max(np.abs(error)) < 0.03
    assert np.sqrt(np.mean(error**2)) < 0.005


def test_hyperparameters_within_bounds(smooth_model):
    params = smooth_model.regressor.kernel_.get_params()
    assert np.all(params["k1__k2__length_scale"] >= 0.05)
    assert params["k2__noise_level"] <= 0.01


def test_length_scale_held_at_lower_bound():
    X = sobol(64, 2, 3)
    y = np.sin(2.0 * np.pi * X[:, 0] / 0.06)

    free = GPModel.fit(X, y, random_state=0, min_length_scale=0.005)
    assert free.length_scale[0] < 0.05

    held = GPModel.fit(X, y, random_state=0)
    assert held.length_scale[0] == pytest.approx(0.05, rel=1e-9)


def test_noise_held_at_upper_bound():
    X = sobol(64, 2, 5)
    y = np.sin(3.0 * X[:, 0]) + np.random.default_rng(0).normal(0.0, 0.2, 64)

    free = GPModel.fit(X, y, random_state=0, max_noise_share=0.5)
    assert free.noise > 0.05

    held = GPModel.fit(X, y, random_state=0)
    assert held.noise == pytest.approx(0.01, rel=1e-9)


def test_bounds_set_scaling():
    X = spread(16, 4)
    bounds = np.array([LOW - 1.0, HIGH + 1.0])
    model = GPModel.fit(X, smooth(X), random_state=0, bounds=bounds)
    assert np.array_equal(model.low, LOW - 1.0)
    assert np.array_equal(model.span, HIGH - LOW + 2.0)


def test_constant_feature_unscaled():
    X = spread(16, 4)
    X[:, 1] = 0.7
    model = GPModel.fit(X, smooth(X), random_state=0)
    assert model.span[1] == 1.0
    assert np.all(np.isfinite(model.predict(spread(8, 5))))


def test_bound_warning_silenced():
    X = sobol(84, 2, 7)
    y = np.sin(6.0 * X[:, 0]) + np.random.default_rng(1).normal(0.0, 1e-3, 84)
    with warnings.catch_warnings():
        warnings.filterwarnings("error", message=".*close to the specified", category=ConvergenceWarning)
        model = GPModel.fit(X, y, random_state=0)
    assert model.length_scale[1] == pytest.approx(1e3)


def test_same_seed_same_prediction():
    X = spread(32, 6)
    first = GPModel.fit(X, smooth(X), random_state=3)
    second = GPModel.fit(X, smooth(X), random_state=3)
    points = spread(50, 7)
    assert np.array_equal(first.predict(points), second.predict(points))


# STORAGE

def test_json_round_trip(smooth_model, tmp_path):
    path = tmp_path / "model.json"
    smooth_model.save(path)
    loaded = GPModel.load(path)
    points = spread(100, 8)
    mean, std = smooth_model.predict(points, return_std=True)
    loaded_mean, loaded_std = loaded.predict(points, return_std=True)
    np.testing.assert_allclose(loaded_mean, mean, rtol=0.0, atol=1e-12)
    np.testing.assert_allclose(loaded_std, std, rtol=0.0, atol=1e-12)
    assert loaded.regressor.optimizer is None


def test_load_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(ValueError, match="absent.json: model file missing"):
        GPModel.load(path)


def test_load_garbled_file(smooth_model, tmp_path):
    path = tmp_path / "broken.json"
    path.write_text("{\"low\": [0.0,")
    with pytest.raises(ValueError, match="broken.json"):
        GPModel.load(path)

    data = smooth_model.to_dict()
    del data["noise"]
    with pytest.raises(ValueError, match="without 'noise'"):
        GPModel.from_dict(data)

    data = smooth_model.to_dict()
    data["length_scale"] = data["length_scale"][:2]
    with pytest.raises(ValueError, match="length_scale"):
        GPModel.from_dict(data)


# GARBLED INPUT

def test_nan_in_y():
    X = spread(16, 9)
    y = smooth(X)
    y[4] = np.nan
    with pytest.raises(ValueError, match="y contains NaN"):
        GPModel.fit(X, y, random_state=0)


def test_inf_in_X():
    X = spread(16, 9)
    y = smooth(X)
    X[2, 1] = np.inf
    with pytest.raises(ValueError, match="X contains NaN"):
        GPModel.fit(X, y, random_state=0)


def test_length_mismatch():
    X = spread(16, 9)
    with pytest.raises(ValueError, match="16 rows but y has 15"):
        GPModel.fit(X, smooth(X)[:15], random_state=0)


def test_too_few_points():
    X = spread(5, 10)
    GPModel.fit(X, smooth(X), random_state=0)
    with pytest.raises(ValueError, match="4 points are too few"):
        GPModel.fit(X[:4], smooth(X[:4]), random_state=0)


def test_bad_bounds():
    X = spread(16, 9)
    with pytest.raises(ValueError, match="bounds must have shape"):
        GPModel.fit(X, smooth(X), random_state=0, bounds=np.array([LOW[:2], HIGH[:2]]))
    with pytest.raises(ValueError, match="high value below"):
        GPModel.fit(X, smooth(X), random_state=0, bounds=np.array([HIGH, LOW]))


def test_predict_garbled(smooth_model):
    with pytest.raises(ValueError, match="X contains NaN"):
        smooth_model.predict(np.array([[1.0, np.nan, 12.0]]))
    with pytest.raises(ValueError, match="2 features"):
        smooth_model.predict(np.array([[1.0, 0.0]]))


# ROUNDING

@pytest.fixture(scope="module")
def stored_fit():
    table = np.loadtxt(Path(__file__).parent / "cases" / "fit_xor2_rise_transition.csv", delimiter=",")
    X, y = table[:, :-1], table[:, -1]
    return X, y, np.vstack([X, (X[:-1] + X[1:]) / 2])


# Hyperparameters of the stored fit with two restarts, as this host wrote them. Any other host,
# BLAS kernel or CPU must give the same bits, because the optimiser turns the least difference into
# another local optimum and the tables follow it.
STORED_OPTIMUM = ["0x1.1f89a0f235161p-1", "0x1.838411af73c3ep-1", "-0x1.7fde818dd3564p-2", "0x1.ba18a998fffa0p+2",
                  "0x1.ba18a998fffa0p+2", "0x1.ba18a998fffa0p+2", "0x1.43b2d9db86c14p-1", "0x1.ba18a998fffa0p+2",
                  "0x1.ba18a998fffa0p+2", "0x1.ba18a998fffa0p+2", "0x1.ba18a998fffa0p+2", "-0x1.66b55267ff5e7p+0",
                  "0x1.0000000000000p-52", "0x1.8627b16031e48p-3", "-0x1.470f588da24c3p+4"]


def scaled_case(stored_fit):
    X, y, _ = stored_fit
    low, span = _scaling(None, X)
    return (X - low) / span, y


def test_fit_gives_the_same_bits_on_every_host(stored_fit):
    X, y = scaled_case(stored_fit)
    theta = _optimum(X, y, random_state=0, restarts=2, min_length_scale=0.05, max_noise_share=0.01)
    assert [value.hex() for value in theta.tolist()] == STORED_OPTIMUM


# The portable mean of the stored fit at its first four midpoints, as this host wrote it
STORED_MEAN = ["-0x1.72eb25a9a7ccep-5", "0x1.3aa27a2a4c52cp-3", "0x1.a2f42f860d7cfp-3", "-0x1.5db7edbc537b3p-2"]


def test_portable_mean_is_scikit_learns_and_the_same_bits_on_every_host(stored_fit):
    X, y, between = stored_fit
    model = GPModel.fit(X, y, random_state=0, restarts=2, min_length_scale=0.05, max_noise_share=0.01)
    mine, theirs = model.portable_mean(between), model.predict(between)
    np.testing.assert_allclose(mine, theirs, rtol=0, atol=1e-12 * np.abs(theirs).max())
    assert [value.hex() for value in mine[len(X):len(X) + 4].tolist()] == STORED_MEAN


def test_first_start_and_bounds_are_the_kernels():
    kernel = _kernel(np.ones(3), 1.0, 1e-5, 0.05, 0.01)
    np.testing.assert_allclose(_bounds(3, 0.05, 0.01), kernel.bounds, rtol=1e-15)
    np.testing.assert_allclose(_start(3), kernel.theta, rtol=1e-15)


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_likelihood_and_gradient_match_scikit_learn(stored_fit, shift):
    X, y = scaled_case(stored_fit)
    kernel = _kernel(np.ones(X.shape[1]), 1.0, 1e-5, 0.05, 0.01)
    optimum = np.array([float.fromhex(value) for value in STORED_OPTIMUM])
    theta = optimum + 0.5 * np.random.RandomState(shift).uniform(-1.0, 1.0, optimum.size) * (shift > 0)
    reference = GaussianProcessRegressor(kernel=kernel, normalize_y=True, optimizer=None).fit(X, y)
    value, gradient = reference.log_marginal_likelihood(theta, eval_gradient=True)
    mine, slope = _negative_log_likelihood(theta, X, (y - y.mean()) / y.std())
    assert -mine == pytest.approx(value, rel=1e-9)
    np.testing.assert_allclose(-slope, gradient, rtol=1e-6, atol=1e-8)


def test_fit_reaches_the_optimum_of_scikit_learns_own_optimiser(stored_fit):
    X, y = scaled_case(stored_fit)
    kernel = _kernel(np.ones(X.shape[1]), 1.0, 1e-5, 0.05, 0.01)
    own = GaussianProcessRegressor(kernel=kernel, normalize_y=True, n_restarts_optimizer=2, random_state=0)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        own.fit(X, y)
    ours = GPModel.fit(*stored_fit[:2], random_state=0, restarts=2)
    assert ours.regressor.log_marginal_likelihood_value_ >= own.log_marginal_likelihood_value_ - 1e-6


def test_covariance_that_is_not_positive_definite_is_refused():
    X = np.array([[0.0], [0.0], [1.0]])
    theta = np.array([690.0, 0.0, np.log(1e-12)])
    value, gradient = _negative_log_likelihood(theta, X, np.array([1.0, -1.0, 0.5]))
    assert value == np.inf and not gradient.any()


def test_constant_feature_is_inert(stored_fit):
    X, y, probe = stored_fit
    column = FEATURES.index("log_first_slew_over_rc")
    assert np.all(X[:, column] == 0.0)
    full = GPModel.fit(X, y, random_state=0, restarts=0)
    reduced = GPModel.fit(np.delete(X, column, axis=1), y, random_state=0, restarts=0)
    assert full.length_scale[column] == pytest.approx(1.0, abs=1e-12)
    assert np.max(np.abs(full.predict(probe) - reduced.predict(np.delete(probe, column, axis=1)))) < 1e-5


# SOBOL

def test_sobol_fixed_seed():
    first = sobol(100, 4, 11)
    assert first.shape == (100, 4)
    assert np.array_equal(first, sobol(100, 4, 11))
    assert np.all((first >= 0.0) & (first < 1.0))
    assert not np.allclose(first, sobol(100, 4, 12))


def test_sobol_no_balance_warning():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert sobol(3, 2, 0).shape == (3, 2)
    with pytest.raises(ValueError, match="positive count"):
        sobol(0, 2, 0)
