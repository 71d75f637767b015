"""Parameters from the block simulations."""

import cmath
import math

from model.tables import interpolate


class FitError(Exception):
    pass


def invert(matrix):
    """Inverse of a small complex matrix by Gauss-Jordan elimination with partial pivoting."""
    size = len(matrix)
    work = [list(row) + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(work[r][column]))
        if work[pivot][column] == 0:
            raise FitError("the port impedance matrix is singular")
        work[column], work[pivot] = work[pivot], work[column]
        scale = work[column][column]
        work[column] = [value / scale for value in work[column]]
        for row in range(size):
            if row != column and work[row][column] != 0:
                factor = work[row][column]
                work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    return [row[size:] for row in work]


def loop_elements(low_frequency, y_low, high_frequency, y_high, din_frequency, y_din, gate):
    """R, g_m20, C_F, C_A, C_G and C_DIN from the admittance matrix of A, G and DIN (in that order).

    Y_GA = -1/R - jw C_F, Y_GG = 1/R + jw (C_G + C_F), Y_DG = g_m20,
    Y_AA = 1/R + jw (C_A + C_F) + dI_MC/dV_A + g_MC k_A jw tau_n / (1 + jw tau_n),
    Y_DD = jw C_DIN + dI_20/dV_DIN - dI_MC/dV_DIN - g_MC k_DIN jw tau_n / (1 + jw tau_n).
    g_MC is the cascode's own g_m (gate["gm_s"]), not the real part of Y_DD, which holds
    its g_ds as well and is mostly g_ds where the cascode is in triode. The model carries
    the cascode gate's deviation on its own, so its share is taken out of C_A and C_DIN.
    R and g_m20 are read at the low frequency, C_F, C_A and C_G at the high one, above the
    slow bias nodes, and C_DIN at din_frequency, where the falling edge's tail lives."""
    omega = 2 * math.pi * high_frequency
    c_f = -y_high[1][0].imag / omega
    gm, tau = gate["gm_s"], gate["recover_s"]

    def gate_share(frequency, couple):
        w = 2 * math.pi * frequency
        return gm * couple * tau / (1 + (w * tau) ** 2)

    elements = {"r_ohm": -1 / y_low[1][0].real, "gm20_s": y_low[2][1].real, "c_f_f": c_f,
                "c_a_f": y_high[0][0].imag / omega - c_f - gate_share(high_frequency, gate["couple_a"]),
                "c_g_f": y_high[1][1].imag / omega - c_f,
                "c_din_f": (y_din[2][2].imag / (2 * math.pi * din_frequency)
                            + gate_share(din_frequency, gate["couple_din"]))}
    for name in ("r_ohm", "c_a_f", "c_g_f", "c_din_f"):
        if not elements[name] > 0:
            raise FitError(f"{name} = {elements[name]:g} is not positive")
    return elements


def high_pass(frequencies, response, low=0.15, high=1.4):
    """k and tau of k jw tau / (1 + jw tau) fitted to a complex response.

    tau comes from the phase, atan(1 / (w tau)), at each frequency where it lies between
    `low` and `high` rad, and k from the magnitude there; the medians are taken."""
    taus, gains = [], []
    for frequency, value in zip(frequencies, response):
        phase = cmath.phase(value)
        if low < phase < high:
            w = 2 * math.pi * frequency
            tau = 1 / (w * math.tan(phase))
            taus.append(tau)
            gains.append(abs(value) * math.hypot(1, w * tau) / (w * tau))
    if len(taus) < 3:
        raise FitError("the cascode gate shows no first-order high-pass in the loop run")
    middle = len(taus) // 2
    return sorted(gains)[middle], sorted(taus)[middle]


def output_lag(frequencies, gain):
    """Time constant of a first-order lag fitted to the phase of gain(f) / gain(lowest f)."""
    reference = gain[0]
    if reference == 0:
        raise FitError("no output gain at the lowest frequency")
    taus = []
    for frequency, value in zip(frequencies, gain):
        phase = cmath.phase(value / reference)
        omega = 2 * math.pi * frequency
        if -1.2 < phase < -0.1:
            taus.append(-math.tan(phase) / omega)
    if not taus:
        raise FitError("the output gain shows no first-order phase between 6 and 69 degrees")
    return sorted(taus)[len(taus) // 2]


def regrid(xs, ys, offset, grid):
    """ys(x) read at x = offset + each grid point, held flat beyond the sweep."""
    return [interpolate(xs, ys, offset + d) for d in grid]


def crossing_after(t, y, level, after, rising):
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        if rising and y[k - 1] < level <= y[k] or not rising and y[k - 1] > level >= y[k]:
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def mean_between(t, y, start, stop):
    values = [v for time, v in zip(t, y) if start <= time <= stop]
    if not values:
        raise FitError(f"no points between {start:g} and {stop:g}")
    return sum(values) / len(values)


def reference_slope(gates, references):
    """DC slope of a window reference against G, from operating points at two or more gate voltages."""
    if len(gates) < 2 or gates[-1] == gates[0]:
        raise FitError("the reference needs operating points at two gate voltages")
    slope = (references[-1] - references[0]) / (gates[-1] - gates[0])
    if not slope > 0:
        raise FitError(f"the reference falls with G (slope {slope:g})")
    return slope


def reference_capacitance(values, side):
    """A window reference's own capacitance at each point, with A and G held."""
    if not values or not all(value > 0 for value in values):
        raise FitError(f"the {side} reference shows no positive capacitance")
    return list(values)


def drive_lags(beyond, response, dc_drive, frequency, up, floor=1e-6):
    """The mirrors' time constant against the drive's own DC current, on one side of the window.

    response is the drive's complex response to A at each point (A - G = beyond), a positive
    conductance on both sides, and dc_drive the drive there. A single pole gives the time
    constant as tan(-phase) / w. Points inside the window, where the drive is below `floor`,
    carry no phase and are left out."""
    omega = 2 * math.pi * frequency
    points = []
    for x, value, drive in zip(beyond, response, dc_drive):
        if (x > 0 if up else x < 0) and abs(drive) > floor:
            lag = -math.tan(cmath.phase(value)) / omega
            if not lag > 0:
                raise FitError(f"the drive leads A at A - G = {x:g} V")
            points.append((abs(drive), lag))
    points.sort()
    if len(points) < 3 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise FitError(f"the {'pull-up' if up else 'pull-down'} drive gives no rising set of lags")
    return [current for current, _ in points], [lag for _, lag in points]


def branch(grid, drive, up):
    """One side of a DC drive row as a rising table of current against A - G beyond the window."""
    pairs = [(d, i) for d, i in zip(grid, drive) if (d > 0 if up else d < 0)]
    if not up:
        pairs = [(-d, -i) for d, i in reversed(pairs)]
    xs, ys = [], []
    for d, i in pairs:
        if i > 1e-6 and (not ys or i > ys[-1]):
            xs.append(d)
            ys.append(i)
    if len(xs) < 3:
        raise FitError(f"the {'pull-up' if up else 'pull-down'} side never drives above 1 uA")
    return xs, ys


def log_line(points):
    """Least-squares line through (t, log |y|): |y| at t = 0 and the slope of log |y|."""
    n = len(points)
    mean_t = sum(time for time, _ in points) / n
    mean_l = sum(value for _, value in points) / n
    gradient = (sum((time - mean_t) * (value - mean_l) for time, value in points)
                / sum((time - mean_t) ** 2 for time, _ in points))
    return math.exp(mean_l - gradient * mean_t), gradient


def reference_shift(t, current, grid, drive, difference, on_at, off_at, skip=8e-9, floor=2e-3):
    """Shift of the window reference after a step, read through the DC drive, and its recovery.

    With A - G held at `difference` from on_at, the current is what the DC drive
    gives at difference - u, so u is found at each time point. A line through
    log |u| gives u at the edge and its time constant. Returns (u at the edge,
    time constant, plateau current); a shift below `floor` is taken as none."""
    up = difference > 0
    xs, ys = branch(grid, drive, up)
    points = []
    for time, value in zip(t, current):
        if on_at + skip <= time <= off_at - 2e-9:
            magnitude = value if up else -value
            effective = interpolate(ys, xs, magnitude)
            points.append((time - on_at, abs(difference) - effective))
    if len(points) < 10:
        raise FitError("too few points after the step")
    plateau = mean_between(t, current, off_at - 50e-9, off_at)
    sign = 1 if up else -1
    early = points[0][1]
    used = [(time, math.log(abs(u))) for time, u in points if abs(u) > floor and u * early > 0]
    if abs(early) <= floor or len(used) < 10:
        return 0.0, 1.0, plateau
    start, gradient = log_line(used)
    tau = -1 / gradient if gradient < 0 else float("inf")
    if not math.isfinite(tau):
        raise FitError("the window reference drifts away after the step instead of recovering")
    return sign * math.copysign(start, early), tau, plateau


def gm_over_id(gm, ids):
    if ids == 0:
        raise FitError("no drain current for gm/I")
    return abs(gm / ids)
