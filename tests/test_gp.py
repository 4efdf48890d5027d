import warnings

import numpy as np
import pytest
from sklearn.exceptions import ConvergenceWarning
from threadpoolctl import threadpool_limits

from egret.model.gp import TIE, GPModel, pick_greedy, sobol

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


# WARM START

def test_fixed_hyperparameters_are_kept(smooth_model):
    X = spread(80, 4)
    start = {"length_scale": [0.7, 0.3, 2.0], "constant": 1.7, "noise": 1e-4}
    fixed = GPModel.fit(X, smooth(X), random_state=0, start=start, optimize=False)
    kept = fixed.hyperparameters()
    assert kept["length_scale"] == pytest.approx(start["length_scale"], rel=1e-12)
    assert (kept["constant"], kept["noise"]) == (pytest.approx(1.7, rel=1e-12), pytest.approx(1e-4, rel=1e-12))
    assert fixed.settings["restarts"] == 0


def test_warm_start_at_the_optimum_stays_there(smooth_model):
    X = spread(64, 1)
    warm = GPModel.fit(X, smooth(X), random_state=0, restarts=0, start=smooth_model.hyperparameters())
    assert warm.regressor.log_marginal_likelihood_value_ == pytest.approx(
        smooth_model.regressor.log_marginal_likelihood_value_, abs=1e-6)
    assert np.allclose(warm.length_scale, smooth_model.length_scale, rtol=1e-3)


def test_warm_start_refits_on_more_points(smooth_model):
    X = spread(96, 1)
    warm = GPModel.fit(X, smooth(X), random_state=0, restarts=0, start=smooth_model.hyperparameters())
    error = warm.predict(spread(200, 2)) - smooth(spread(200, 2))
    assert np.max(np.abs(error)) < 0.03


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


# ACTIVE LEARNING

def gapped_points():
    X = sobol(128, 2, 7)
    keep = ~((X[:, 0] > 0.2) & (X[:, 0] < 0.3)) & ~((X[:, 1] > 0.55) & (X[:, 1] < 0.8))
    return X[keep]


@pytest.fixture(scope="module")
def gap_models():
    X = gapped_points()
    jitter = np.random.default_rng(1).normal(0.0, 3e-3, len(X))

    # Model A follows x0 only and sees the narrow x0 gap, model B follows x1
    # and sees the wide x1 gap. Normalised, B is the more uncertain one.
    models = {}
    for scale in (1.0, 10.0):
        models["A", scale] = GPModel.fit(X, scale * (np.sin(6.0 * X[:, 0]) + jitter), random_state=0)
        models["B", scale] = GPModel.fit(X, scale * (np.cos(5.0 * X[:, 1]) + jitter), random_state=0)
    return X, models


def grid_pool():
    steps = np.linspace(0.0, 1.0, 21)
    return np.array([[first, second] for first in steps for second in steps])


def test_first_pick_follows_larger_model(gap_models):
    X, models = gap_models
    pool = grid_pool()

    large_a = [models["A", 10.0], models["B", 1.0]]
    picks = pick_greedy(large_a, X, pool, 3)
    assert pick_greedy(large_a[::-1], X, pool, 3) == picks
    assert 0.2 < pool[picks[0], 0] < 0.3

    large_b = [models["A", 1.0], models["B", 10.0]]
    picks = pick_greedy(large_b, X, pool, 3)
    assert pick_greedy(large_b[::-1], X, pool, 3) == picks
    assert 0.55 < pool[picks[0], 1] < 0.8


@pytest.fixture(scope="module")
def line_model():
    # The gap is placed off centre so that no two pool points tie exactly
    x = np.r_[np.linspace(0.0, 0.3, 8), np.linspace(0.72, 1.0, 6)]
    y = np.sin(4.0 * x) + np.random.default_rng(2).normal(0.0, 1e-3, 14)
    return x[:, None], GPModel.fit(x[:, None], y, random_state=0)


def test_second_pick_away_from_first(line_model):
    X, model = line_model
    pool = np.linspace(0.0, 1.0, 101)[:, None]

    # Unconditioned, the runner-up is a neighbour of the best point
    ranking = np.argsort(-model.predict(pool, return_std=True)[1], kind="stable")
    assert abs(int(ranking[1]) - int(ranking[0])) == 1

    picks = pick_greedy([model], X, pool, 2)
    assert picks[0] == ranking[0]
    assert abs(picks[1] - picks[0]) > 5


def direct_picks(models, X_train, pool, count):
    picked = []
    for _ in range(count):
        scores = []
        for model in models:
            kernel = model.regressor.kernel_
            conditioned = model.scale(np.vstack([X_train, pool[picked]]))
            points = model.scale(pool)
            covariance = kernel(conditioned) + model.regressor.alpha * np.eye(len(conditioned))
            cross = kernel(conditioned, points)
            variance = kernel.diag(points) - np.sum(cross * np.linalg.solve(covariance, cross), axis=0)
            scores.append(np.sqrt(np.clip(variance, 0.0, None)) * model.regressor._y_train_std)
        score = np.max(scores, axis=0)
        score[picked] = -np.inf
        picked.append(int(np.argmax(score >= np.max(score) * (1.0 - TIE))))
    return picked


def test_picks_match_direct_solve(gap_models, line_model):
    X, models = gap_models
    pool = sobol(256, 2, 13)
    pair = [models["A", 10.0], models["B", 1.0]]
    assert pick_greedy(pair, X, pool, 8) == direct_picks(pair, X, pool, 8)

    X, model = line_model
    pool = np.linspace(0.0, 1.0, 101)[:, None]
    assert pick_greedy([model], X, pool, 8) == direct_picks([model], X, pool, 8)


def test_picks_never_repeat(line_model):
    X, model = line_model
    pool = np.linspace(0.0, 1.0, 21)[:, None]
    picks = pick_greedy([model], X, pool, 21)
    assert sorted(picks) == list(range(21))
    with pytest.raises(ValueError, match="pool has 21 points, fewer than the 22"):
        pick_greedy([model], X, pool, 22)


def test_tie_takes_lowest_index(line_model):
    X, model = line_model
    pool = np.array([[0.1], [0.5], [0.5], [0.5]])
    assert pick_greedy([model], X, pool, 1) == [1]

    # A later point wins only when it scores more than TIE higher
    fine = np.linspace(0.4, 0.6, 2001)[:, None]
    peak = fine[np.argmax(model.predict(fine, return_std=True)[1]), 0]

    within = np.array([[peak + 1e-4], [peak]])
    std = model.predict(within, return_std=True)[1]
    assert 0.0 < 1.0 - std[0] / std[1] < TIE
    assert pick_greedy([model], X, within, 1) == [0]

    beyond = np.array([[peak + 3e-4], [peak]])
    std = model.predict(beyond, return_std=True)[1]
    assert TIE < 1.0 - std[0] / std[1] < 10.0 * TIE
    assert pick_greedy([model], X, beyond, 1) == [1]


def test_pick_garbled(line_model):
    X, model = line_model
    pool = np.array([[0.1], [np.nan], [0.5]])
    with pytest.raises(ValueError, match="pool contains NaN"):
        pick_greedy([model], X, pool, 1)
    with pytest.raises(ValueError, match="count must not be negative"):
        pick_greedy([model], X, pool[[0, 2]], -1)
    with pytest.raises(ValueError, match="pool 2"):
        pick_greedy([model], X, np.zeros((4, 2)), 1)
    with pytest.raises(ValueError, match="at least one model"):
        pick_greedy([], X, pool[[0, 2]], 1)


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
