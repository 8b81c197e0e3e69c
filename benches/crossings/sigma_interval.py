import math
import sys


class IntervalError(Exception):
    pass


def _lower_gamma_series(shape, x):
    term = 1.0 / shape
    total = term
    denominator = shape
    for _ in range(10000):
        denominator += 1.0
        term *= x / denominator
        total += term
        if abs(term) < abs(total) * 1e-15:
            return total * math.exp(-x + shape * math.log(x) - math.lgamma(shape))
    raise IntervalError("the gamma series did not converge")


def _upper_gamma_fraction(shape, x):
    # Modified Lentz evaluation of the continued fraction for Q(shape, x).
    tiny = 1e-300
    b = x + 1.0 - shape
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for index in range(1, 10000):
        a = -index * (index - shape)
        b += 2.0
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-15:
            return h * math.exp(-x + shape * math.log(x) - math.lgamma(shape))
    raise IntervalError("the gamma fraction did not converge")


def chi_square_cdf(x, freedom):
    if x <= 0:
        return 0.0
    shape = freedom / 2.0
    half = x / 2.0
    if half < shape + 1.0:
        return _lower_gamma_series(shape, half)
    return 1.0 - _upper_gamma_fraction(shape, half)


def chi_square_quantile(probability, freedom):
    if not 0 < probability < 1:
        raise IntervalError("probability {} lies outside (0, 1)".format(probability))
    if not freedom >= 1:
        raise IntervalError("degrees of freedom must be 1 or more, not {}".format(freedom))
    low, high = 0.0, max(1.0, 2.0 * freedom)
    while chi_square_cdf(high, freedom) < probability:
        high *= 2.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def sigma_interval(sigma, samples, confidence=0.95):
    """Two-sided interval of a normal population's sigma from the sample sigma."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise IntervalError("sigma must be a positive number, not {}".format(sigma))
    if int(samples) != samples or samples < 2:
        raise IntervalError("an interval needs two or more whole samples, not {}".format(samples))
    if not 0 < confidence < 1:
        raise IntervalError("confidence {} lies outside (0, 1)".format(confidence))
    freedom = samples - 1
    tail = (1.0 - confidence) / 2.0
    lower = sigma * math.sqrt(freedom / chi_square_quantile(1.0 - tail, freedom))
    upper = sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return lower, upper


def main(arguments):
    if len(arguments) != 2:
        print("usage: sigma_interval.py SIGMA SAMPLES", file=sys.stderr)
        return 2
    try:
        lower, upper = sigma_interval(float(arguments[0]), float(arguments[1]))
    except (ValueError, IntervalError) as error:
        print("sigma_interval: {}".format(error), file=sys.stderr)
        return 1
    print("sigma_low = {:.6g}".format(lower))
    print("sigma_high = {:.6g}".format(upper))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
