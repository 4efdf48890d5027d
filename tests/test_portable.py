import math

import numpy as np
import pytest
from scipy.linalg import cholesky as lapack_cholesky

from egret.model import portable


def test_exp_and_log_follow_the_c_library():
    values = np.array([[-3.5, 0.0], [1e-3, 40.0]])
    assert portable.exp(values).shape == (2, 2)
    assert portable.exp(values)[1, 1] == math.exp(40.0)
    assert portable.log(np.array([2.0, 1e-30]))[1] == math.log(1e-30)
    np.testing.assert_allclose(portable.log(portable.exp(values)), values, rtol=1e-14, atol=1e-15)


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_log_of_a_value_that_is_not_positive_fails(bad):
    with pytest.raises(ValueError, match="not positive"):
        portable.log(np.array([1.0, bad]))


@pytest.mark.parametrize("first, second", [(700.0, 1.0), (1.0, 700.0), (-2.0, -2.0), (3.0, -40.0)])
def test_logaddexp_in_both_orders(first, second):
    assert portable.logaddexp(first, second) == pytest.approx(np.logaddexp(first, second), rel=1e-15)
    assert portable.logaddexp(first, second) == portable.logaddexp(second, first)


def test_cholesky_and_inverse_against_lapack():
    generator = np.random.default_rng(4)
    square = generator.normal(size=(9, 9))
    matrix = square @ square.T + 9 * np.eye(9)
    lower = portable.cholesky(matrix)
    np.testing.assert_allclose(lower, lapack_cholesky(matrix, lower=True), rtol=1e-12, atol=1e-12)
    assert np.all(np.triu(lower, 1) == 0.0)
    np.testing.assert_allclose(portable.lower_inverse(lower) @ lower, np.eye(9), atol=1e-12)


def test_cholesky_of_a_matrix_that_is_not_positive_definite_fails():
    with pytest.raises(np.linalg.LinAlgError, match="column 1"):
        portable.cholesky(np.array([[1.0, 2.0], [2.0, 1.0]]))


def test_symmetric_exp_takes_each_pair_once_to_the_same_bits():
    values = np.random.RandomState(3).uniform(-30.0, 2.0, (7, 7))
    matrix = values + values.T
    assert [value.hex() for value in portable.exp_symmetric(matrix).ravel().tolist()] == \
        [value.hex() for value in portable.exp(matrix).ravel().tolist()]
