"""Model figures: INL, noise and the trim pick."""

import math
import statistics

FULL_SCALE_V = 1.8
CODES_14 = 16384
LSB12_V = FULL_SCALE_V / 4096
CODE_V = FULL_SCALE_V / CODES_14
MID_CODE = 8192
TRIM_TARGET_FINE = 512


class MeasureError(ValueError):
    pass


def ideal_code(vin):
    return MID_CODE + vin / FULL_SCALE_V * CODES_14


def best_fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    count = len(x)
    if count != len(y):
        raise MeasureError("%d x values but %d y values" % (count, len(y)))
    if count < 2:
        raise MeasureError("a line needs two points, not %d" % count)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("every x is the same")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def ideal_quantizer(vin):
    """Code of an ideal 14-bit converter, rounding half up as the decimator does."""
    return min(max(math.floor(ideal_code(vin) + 0.5), 0), CODES_14 - 1)


def inl_lsb12(vin, code):
    """Each code's error against the ideal quantizer, less its best-fit line, in 12-bit LSBs.

    Subtracting the ideal quantizer's code first keeps the rounding of a
    14-bit output (up to an eighth of a 12-bit LSB) out of the figure.
    """
    if len(vin) != len(code):
        raise MeasureError("%d inputs but %d codes" % (len(vin), len(code)))
    error = [value - ideal_quantizer(volts) for volts, value in zip(vin, code)]
    slope, intercept = best_fit_line(vin, error)
    codes_per_lsb12 = CODES_14 / 4096
    return [(value - (intercept + slope * volts)) / codes_per_lsb12 for volts, value in zip(vin, error)]


def peak(values):
    if not values:
        raise MeasureError("no values")
    return max(abs(value) for value in values)


def difference_peak(first, second):
    if len(first) != len(second):
        raise MeasureError("curves of %d and %d points" % (len(first), len(second)))
    return peak([a - b for a, b in zip(first, second)])


def smoothed_difference_peak(first, second, window):
    """Peak of the moving average of first minus second over window points.

    Mismatch moves each coarse level and so slides the fine quantization
    pattern along the ramp. Averaging over a window much shorter than a coarse
    step removes that code-to-code shift and keeps the level errors.
    """
    if len(first) != len(second):
        raise MeasureError("curves of %d and %d points" % (len(first), len(second)))
    if window < 1 or window > len(first):
        raise MeasureError("a window of %d points over %d" % (window, len(first)))
    difference = [a - b for a, b in zip(first, second)]
    total = sum(difference[:window])
    averages = [total / window]
    for index in range(window, len(difference)):
        total += difference[index] - difference[index - window]
        averages.append(total / window)
    return peak(averages)


def rms_noise_v(codes):
    """Standard deviation of repeated codes, in volts at the input."""
    count = len(codes)
    if count < 2:
        raise MeasureError("noise needs at least two conversions, not %d" % count)
    mean = sum(codes) / count
    return math.sqrt(sum((code - mean) ** 2 for code in codes) / (count - 1)) * CODE_V


def pooled_noise_v(codes_by_input):
    """Rms of every code about its own input's mean, in volts, and its degrees of freedom."""
    if not codes_by_input:
        raise MeasureError("no inputs")
    squares = 0.0
    count = 0
    for vin, codes in codes_by_input.items():
        if len(codes) < 2:
            raise MeasureError("input %g has %d conversions, not at least two" % (vin, len(codes)))
        mean = sum(codes) / len(codes)
        squares += sum((code - mean) ** 2 for code in codes)
        count += len(codes)
    freedom = count - len(codes_by_input)
    return math.sqrt(squares / freedom) * CODE_V, freedom


def chi_square_quantile(probability, freedom):
    """Wilson-Hilferty approximation, within 0.1 % from 30 degrees of freedom up."""
    if not 0 < probability < 1 or freedom < 1:
        raise MeasureError("no chi-square quantile for p = %g and %d degrees of freedom" % (probability, freedom))
    normal = statistics.NormalDist().inv_cdf(probability)
    scale = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - scale + normal * math.sqrt(scale)) ** 3


def rms_upper_bound(rms, freedom, confidence=0.95):
    """One-sided upper confidence bound of an rms from its degrees of freedom."""
    return rms * math.sqrt(freedom / chi_square_quantile(1.0 - confidence, freedom))


def source_part(total, without):
    """Root of the variance a source adds, negative when the total came out lower."""
    difference = total * total - without * without
    return math.copysign(math.sqrt(abs(difference)), difference)


def held_variance(parts):
    """Variance that the parts hold between them, each with its part's sign."""
    return sum(math.copysign(part * part, part) for part in parts)


def shared_part(total, parts):
    """What no single source holds: the total less the variance of its parts."""
    return source_part(total, math.sqrt(max(held_variance(parts), 0.0)))


def variance_difference_error(first, second):
    """Standard error, in V^2, of one run's variance less another's on the same draws.

    Each conversion's squared distance from its own run's mean at that input is
    paired with the same conversion in the other run.
    """
    if sorted(first) != sorted(second):
        raise MeasureError("the two runs converted different inputs")
    differences = []
    for vin in first:
        if len(first[vin]) != len(second[vin]) or len(first[vin]) < 2:
            raise MeasureError("input %g has %d and %d conversions" % (vin, len(first[vin]), len(second[vin])))
        mean_first = sum(first[vin]) / len(first[vin])
        mean_second = sum(second[vin]) / len(second[vin])
        differences += [(a - mean_first) ** 2 - (b - mean_second) ** 2 for a, b in zip(first[vin], second[vin])]
    mean = sum(differences) / len(differences)
    spread = sum((value - mean) ** 2 for value in differences) / (len(differences) - 1)
    return math.sqrt(spread / len(differences)) * CODE_V ** 2


def worst(figures):
    """Largest figure of a dict and its key."""
    if not figures:
        raise MeasureError("no figures")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def pick_trim(fine_by_trim, target=TRIM_TARGET_FINE):
    """TRIM whose mean result lies nearest the target; a tie goes to the lower code."""
    if not fine_by_trim:
        raise MeasureError("no trim results")
    return min(sorted(fine_by_trim), key=lambda trim: abs(fine_by_trim[trim] - target))


def residual_offset_v(offset_v, trim_step_v, trim):
    """Threshold at node 3 left with this TRIM."""
    return offset_v - (trim - 8) * trim_step_v


def best_trim(offset_v, trim_step_v, codes=16):
    return min(range(codes), key=lambda trim: abs(residual_offset_v(offset_v, trim_step_v, trim)))
