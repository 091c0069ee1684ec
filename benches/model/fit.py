# =============================================================================
# fit.py  Fits, records and comparisons of the model bench
# =============================================================================
import math
import re
from pathlib import Path

K_OVER_Q = 8.617333e-5
KELVIN   = 273.15


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------
_LOG_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"[Tt]imestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit")


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if _LOG_ERROR.search(line)]


def read_table(path, names, first=None, last=None, rows=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the sweep or time, which must rise at every row and,
    where given, start at first and end at last. A missing file, another
    header, a short or ragged row, a non-number or a short record raises
    MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    if lines[0] != list(names):
        raise MeasureError(f"{path.name}: columns {' '.join(lines[0])}, expected {' '.join(names)}")

    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(words)} fields, expected {len(names)}")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path.name}: line {number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name}: line {number}: {word}")
            column.append(value)

    sweep = columns[0]
    if len(sweep) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows")
    if rows is not None and len(sweep) != rows:
        raise MeasureError(f"{path.name}: {len(sweep)} rows, expected {rows}")
    if any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise MeasureError(f"{path.name}: {names[0]} does not rise at every row")
    scale = max(abs(sweep[0]), abs(sweep[-1]), 1e-30)
    if first is not None and abs(sweep[0] - first) > 1e-6 * scale:
        raise MeasureError(f"{path.name}: starts at {sweep[0]:g}, expected {first:g}")
    if last is not None and abs(sweep[-1] - last) > 1e-6 * scale:
        raise MeasureError(f"{path.name}: ends at {sweep[-1]:g}, expected {last:g}")
    return {name: column for name, column in zip(names, columns)}


def read_driver(path, corner):
    """Records of the model driver: point, ramp and pad lines, by kind."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["corner", corner]:
        raise MeasureError(f"{path.name}: the model was not compiled with the {corner} parameters")
    if len(lines) < 2 or not lines[-1].startswith("end "):
        raise MeasureError(f"{path.name}: record ends early")
    width = {"point": 5, "ramp": 4, "pad": 5}
    records = {kind: [] for kind in width}
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        if not words or words[0] not in width or len(words) != width[words[0]] + 1:
            raise MeasureError(f"{path.name}: line {number} is not a record")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} holds a non-number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} holds {line}")
        records[words[0]].append(values)
    return records


# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------
def least_squares(rows, values):
    """Coefficients c that minimise |A c - b|, by Householder QR on scaled columns."""
    m = len(rows)
    n = len(rows[0]) if rows else 0
    if n == 0 or m < n or len(values) != m:
        raise MeasureError(f"least squares: {m} points for {n} coefficients")
    scale = [max(abs(row[j]) for row in rows) or 1.0 for j in range(n)]
    a = [[row[j] / scale[j] for j in range(n)] for row in rows]
    b = list(values)

    for k in range(n):
        norm = math.sqrt(sum(a[i][k] ** 2 for i in range(k, m)))
        if norm == 0.0:
            raise MeasureError("least squares: a column is all zero")
        alpha = -norm if a[k][k] > 0 else norm
        v = [0.0] * m
        v[k] = a[k][k] - alpha
        for i in range(k + 1, m):
            v[i] = a[i][k]
        length = sum(v[i] ** 2 for i in range(k, m))
        for j in range(k, n):
            s = 2.0 * sum(v[i] * a[i][j] for i in range(k, m)) / length
            for i in range(k, m):
                a[i][j] -= s * v[i]
        s = 2.0 * sum(v[i] * b[i] for i in range(k, m)) / length
        for i in range(k, m):
            b[i] -= s * v[i]

    largest = max(abs(a[k][k]) for k in range(n))
    c = [0.0] * n
    for k in reversed(range(n)):
        if abs(a[k][k]) < 1e-10 * largest:
            raise MeasureError("least squares: the points do not fix every coefficient")
        c[k] = (b[k] - sum(a[k][j] * c[j] for j in range(k + 1, n))) / a[k][k]
    return [c[j] / scale[j] for j in range(n)]


# -----------------------------------------------------------------------------
# Surfaces around a centre point
# -----------------------------------------------------------------------------
def terms(x, t, x_order, t_order):
    """x^i t^j, i outer, as the model's nested quadratics read them."""
    return [x ** i * t ** j for i in range(x_order + 1) for j in range(t_order + 1)]


def fit_surface(points, x_order, t_order):
    """Coefficients c[i][j] of the sum of c x^i t^j over (x, t, value) points."""
    flat = least_squares([terms(x, t, x_order, t_order) for x, t, _ in points], [v for _, _, v in points])
    return [flat[i * (t_order + 1):(i + 1) * (t_order + 1)] for i in range(x_order + 1)]


def surface(coefficients, x, t):
    return sum(c * x ** i * t ** j for i, row in enumerate(coefficients) for j, c in enumerate(row))


# -----------------------------------------------------------------------------
# Stage 1 with its dropout knee
# -----------------------------------------------------------------------------
def softplus(z):
    return z if z > 30.0 else math.log1p(math.exp(z))


def knee(parameters, headroom, celsius, centre_temp):
    """VO lost to dropout at a headroom over the regulated VO (the model's form)."""
    gain, slope, onset, drift = parameters
    width = slope * K_OVER_Q * (celsius + KELVIN)
    return gain * width * softplus((onset + drift * (celsius - centre_temp) - headroom) / width)


def solve_small(matrix, vector):
    """Gaussian elimination with partial pivoting, for the damped normal equations."""
    n = len(vector)
    a = [list(row) + [vector[i]] for i, row in enumerate(matrix)]
    for k in range(n):
        pivot = max(range(k, n), key=lambda i: abs(a[i][k]))
        if a[pivot][k] == 0.0:
            raise MeasureError("knee fit: singular step")
        a[k], a[pivot] = a[pivot], a[k]
        for i in range(k + 1, n):
            f = a[i][k] / a[k][k]
            for j in range(k, n + 1):
                a[i][j] -= f * a[k][j]
    x = [0.0] * n
    for k in reversed(range(n)):
        x[k] = (a[k][n] - sum(a[k][j] * x[j] for j in range(k + 1, n))) / a[k][k]
    return x


def fit_knee(samples, start, centre_temp):
    """Levenberg-Marquardt fit of (gain, slope, onset, drift) to (headroom, celsius, loss) samples."""
    size = len(start)

    def residuals(p):
        return [knee(p, h, c, centre_temp) - loss for h, c, loss in samples]

    def cost(r):
        return sum(x * x for x in r)

    def allowed(p):
        return 0.0 < p[0] < 5.0 and 0.05 < p[1] < 10.0 and 0.0 < p[2] < 3.0

    p = list(start)
    r = residuals(p)
    damping = 1e-3
    for _ in range(200):
        jacobian = []
        for k in range(size):
            h = 1e-6 * max(abs(p[k]), 1e-3)
            q = list(p)
            q[k] += h
            jacobian.append([(a - b) / h for a, b in zip(residuals(q), r)])
        normal = [[sum(x * y for x, y in zip(jacobian[i], jacobian[j])) for j in range(size)] for i in range(size)]
        gradient = [-sum(x * y for x, y in zip(jacobian[i], r)) for i in range(size)]
        improved = False
        while damping < 1e12:
            damped = [[normal[i][j] * (1.0 + damping if i == j else 1.0) for j in range(size)] for i in range(size)]
            step = solve_small(damped, gradient)
            q = [a + b for a, b in zip(p, step)]
            if allowed(q):
                s = residuals(q)
                if cost(s) < cost(r):
                    done = cost(r) - cost(s) < 1e-12 * cost(r) + 1e-30
                    p, r = q, s
                    damping = max(damping / 3.0, 1e-9)
                    improved = True
                    break
            damping *= 4.0
        if not improved or done:
            break
    return p


def fit_stage1(points, centre_vdd, centre_temp, regulated_from=1.8, rounds=40):
    """VO(VDD, T): cubic in supply and quadratic in temperature, less the knee.

    points are (vdd, celsius, vo). The surface is first fitted where the
    supply is at least regulated_from, then surface and knee are refitted in
    turn over every point until the knee settles. The knee's onset moves
    linearly with temperature. A knee below 0.2 mV everywhere is left out.
    """
    def regulated(coefficients, vdd, celsius):
        return surface(coefficients, vdd - centre_vdd, celsius - centre_temp)

    upper = [(v - centre_vdd, c - centre_temp, vo) for v, c, vo in points if v >= regulated_from]
    coefficients = fit_surface(upper, 3, 2)
    parameters = [0.0, 1.0, 0.0, 0.0]

    for _ in range(rounds):
        samples = []
        for v, c, vo in points:
            level = regulated(coefficients, v, c)
            samples.append((v - level, c, level - vo))
        before = parameters
        if max(loss for _, _, loss in samples) < 0.2e-3:
            parameters = [0.0, 1.0, 0.0, 0.0]
        else:
            worst = max(samples, key=lambda s: s[2])
            start = parameters if parameters[0] > 0.0 else [0.5, 0.5, worst[0] + 0.03, 0.0]
            parameters = fit_knee(samples, start, centre_temp)
        shifted = []
        for v, c, vo in points:
            level = regulated(coefficients, v, c)
            shifted.append((v - centre_vdd, c - centre_temp, vo + knee(parameters, v - level, c, centre_temp)))
        coefficients = fit_surface(shifted, 3, 2)
        if all(abs(a - b) <= 1e-7 * max(abs(b), 1e-3) for a, b in zip(parameters, before)):
            break

    return coefficients, parameters


def stage1(coefficients, parameters, centre_vdd, centre_temp, vdd, celsius):
    level = surface(coefficients, vdd - centre_vdd, celsius - centre_temp)
    return level - knee(parameters, vdd - level, celsius, centre_temp)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def worst_error(model, reference):
    """(index, |model - reference| / |reference|) of the largest relative error."""
    if len(model) != len(reference) or not model:
        raise MeasureError(f"comparison: {len(model)} model points against {len(reference)}")
    errors = [abs(m - r) / abs(r) for m, r in zip(model, reference)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return index, errors[index]


def worse(values):
    """The largest of several figures."""
    if not values:
        raise MeasureError("no figure to pick from")
    return max(values)


def box_spread(values, span):
    """(max - min) / (|mean| * span), as benches/lib/box_spread.spi."""
    if len(values) < 2:
        raise MeasureError("box spread: fewer than two points")
    mean = sum(values) / len(values)
    if mean == 0.0 or span <= 0.0:
        raise MeasureError("box spread: zero mean or empty span")
    return (max(values) - min(values)) / (abs(mean) * span)


def value_at(times, values, at):
    """Linear interpolation of a record at one time inside it."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"record from {times[0]:g} to {times[-1]:g} does not reach {at:g}")
    for k in range(1, len(times)):
        if times[k] >= at:
            t0, t1 = times[k - 1], times[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (at - t0) / (t1 - t0)


def window(times, values, start, stop):
    return [(t, v) for t, v in zip(times, values) if start <= t <= stop]


def settle_time(times, values, start, stop, final, band):
    """Time from start of the last exit from final +- band before stop.

    As benches/lib/step.spi, the record must begin outside the band and end
    inside it.
    """
    part = window(times, values, start, stop)
    if len(part) < 2:
        raise MeasureError("settling: fewer than two samples in the window")
    if abs(part[0][1] - final) <= band:
        raise MeasureError("settling: the step starts inside the band")
    if abs(part[-1][1] - final) > band:
        raise MeasureError("settling: the record has not settled by the end of its window")
    for k in range(len(part) - 1, 0, -1):
        if abs(part[k - 1][1] - final) > band:
            (t0, v0), (t1, v1) = part[k - 1], part[k]
            e0, e1 = abs(v0 - final), abs(v1 - final)
            return t0 + (t1 - t0) * (e0 - band) / (e0 - e1) - start


def half_time(times, values, start, stop, final):
    """Time from start until the record first covers half its step to final."""
    part = window(times, values, start, stop)
    if len(part) < 2:
        raise MeasureError("half time: fewer than two samples in the window")
    begin = part[0][1]
    level = begin + 0.5 * (final - begin)
    rising = final > begin
    for (t0, v0), (t1, v1) in zip(part, part[1:]):
        if (v1 >= level) if rising else (v1 <= level):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0) - start
    raise MeasureError("half time: the record never covers half its step")


def tail_time_constant(times, values, start, stop, final, high, low):
    """Time constant of ln|v - final| where low <= |v - final| <= high, by least squares."""
    part = [(t, math.log(abs(v - final))) for t, v in window(times, values, start, stop)
            if low <= abs(v - final) <= high]
    if len(part) < 3:
        raise MeasureError(f"time constant: {len(part)} samples between {low:g} and {high:g}")
    slope = least_squares([[1.0, t - part[0][0]] for t, _ in part], [y for _, y in part])[1]
    if slope >= 0.0:
        raise MeasureError("time constant: the record does not decay")
    return -1.0 / slope
