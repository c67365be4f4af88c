# Sigma of the baseline over the mismatch samples
#
# CACE calls postprocess() with the collated samples of one corner; the
# plain path of iss check csa runs this file with the samples as arguments.
# The sigma is the sample standard deviation (n - 1), as signoff's.

import statistics
import sys


def sigma(values):
    """Sample standard deviation of two or more values."""
    if len(values) < 2:
        raise ValueError("sigma needs two samples or more, not %d" % len(values))
    return statistics.stdev(values)


def postprocess(results, conditions):
    """CACE's hook: the sigma of baseline_v as baseline_sigma."""
    return {"baseline_sigma": [sigma(results["baseline_v"])]}


if __name__ == "__main__":
    print(repr(sigma([float(word) for word in sys.argv[1:]])))
