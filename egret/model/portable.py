import math

import numpy as np

# OpenBLAS picks its kernels by CPU and NumPy takes SVML's exp and log on AVX-512 hosts, so
# both round differently from host to host, and an optimiser turns such a difference into
# another local optimum. What a fit reads and computes therefore uses IEEE arithmetic,
# NumPy's own sums and the C library's exp and log only.
def _each(function, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    return np.array([function(value) for value in array.ravel().tolist()], dtype=float).reshape(array.shape)


def exp(values) -> np.ndarray:
    return _each(math.exp, values)


def exp_symmetric(matrix: np.ndarray) -> np.ndarray:
    """exp of a symmetric matrix, taken once for each pair and mirrored."""
    upper = np.triu_indices(matrix.shape[0])
    result = np.empty_like(matrix, dtype=float)
    result[upper] = exp(matrix[upper])
    result.T[upper] = result[upper]
    return result


def log(values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if not np.all(array > 0.0):
        bad = array[~(array > 0.0)].ravel()[0]
        raise ValueError(f"log of a value that is not positive: {bad}")
    return _each(math.log, array)


def logaddexp(first, second) -> np.ndarray:
    first, second = np.broadcast_arrays(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    larger = np.maximum(first, second)
    return larger + _each(math.log1p, exp(-np.abs(first - second)))


def cholesky(matrix: np.ndarray) -> np.ndarray:
    """Lower Cholesky factor, column by column."""
    size = matrix.shape[0]
    lower = np.zeros_like(matrix, dtype=float)
    for column in range(size):
        row = lower[column, :column]
        pivot = matrix[column, column] - (row * row).sum()
        if not pivot > 0.0:
            raise np.linalg.LinAlgError(f"matrix is not positive definite at column {column}")
        lower[column, column] = math.sqrt(pivot)
        below = matrix[column + 1:, column] - (lower[column + 1:, :column] * row).sum(axis=1)
        lower[column + 1:, column] = below / lower[column, column]
    return lower


def lower_inverse(lower: np.ndarray) -> np.ndarray:
    """Inverse of a lower triangular matrix, row by row."""
    size = lower.shape[0]
    inverse = np.zeros_like(lower, dtype=float)
    for row in range(size):
        inverse[row, :row] = -(lower[row, :row, None] * inverse[:row, :row]).sum(axis=0) / lower[row, row]
        inverse[row, row] = 1.0 / lower[row, row]
    return inverse
