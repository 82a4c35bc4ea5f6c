"""Linear loop model and the model's tuning curves."""

import math

import numpy as np

F_REF = 50e6
PERIOD = 1 / F_REF
COUNT_CYCLES = 512
TRIM_TARGET = 614
KV_DEFAULT = 2
BANDS = 8
ICP_CODES = 8
F_FLOOR = 1e6


class LoopError(ValueError):
    """A loop or tuning computation that cannot give the figure asked for."""


# Tuning curves as the SystemVerilog model computes them

class Tuning:
    """Frequency of the model's oscillator from its parameter tables."""

    def __init__(self, params):
        try:
            self.temps = [params[f"vco_temp[{index}]"] for index in range(int(params["vco_temps"]))]
            points = int(params["vco_points"])
            self.vctrl = np.array([params[f"vco_vctrl[{index}]"] for index in range(points)])
            self.table = np.array([[[params[f"vco_freq[{temp}][{band}][{point}]"] for point in range(points)]
                                    for band in range(BANDS)] for temp in range(len(self.temps))])
            measured = int(params.get("kv_codes", 15))
            self.kv_ratio = np.array([[params[f"kv_ratio[{code}][{point}]"] if (measured >> code) & 1 else math.nan
                                       for point in range(points)] for code in range(4)])
            self.scale = params["vco_scale"]
            self.limits = (params["vctrl_min"], params["vctrl_max"])
            self.temp_corner = params["temp_corner"]
        except KeyError as error:
            raise LoopError(f"the parameters lack {error}") from error
        if len(self.vctrl) < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise LoopError("the vctrl points must rise")
        if np.any(np.diff(self.temps) <= 0):
            raise LoopError("the table temperatures must rise")
        if not np.all(self.table > 0):
            raise LoopError("a table frequency is not positive")

    def knots(self, band, kv=KV_DEFAULT, temp=None):
        """Frequencies and monotone cubic slopes at the vctrl points."""
        temp = self.temp_corner if temp is None else temp
        if len(self.temps) == 1:
            row = self.table[0, band]
        else:
            low = 0
            for index in range(len(self.temps) - 1):
                if temp >= self.temps[index]:
                    low = index
            low = min(low, len(self.temps) - 2)
            weight = (temp - self.temps[low]) / (self.temps[low + 1] - self.temps[low])
            weight = min(max(weight, 0.0), 1.0)
            row = self.table[low, band] + weight * (self.table[low + 1, band] - self.table[low, band])
        if np.any(np.isnan(self.kv_ratio[kv])):
            raise LoopError(f"the gain ratio of kv = {kv} was not measured")
        values = row * self.kv_ratio[kv] * self.scale
        steps = np.diff(self.vctrl)
        delta = np.diff(values) / steps
        slopes = np.empty_like(values)
        slopes[0] = delta[0]
        slopes[-1] = delta[-1]
        for point in range(1, len(values) - 1):
            if delta[point - 1] * delta[point] <= 0:
                slopes[point] = 0.0
            else:
                w1 = 2 * steps[point] + steps[point - 1]
                w2 = steps[point] + 2 * steps[point - 1]
                slopes[point] = (w1 + w2) / (w1 / delta[point - 1] + w2 / delta[point])
        return values, slopes

    def _evaluate(self, band, vctrl, kv, temp, derivative):
        values, slopes = self.knots(band, kv, temp)
        knots = self.vctrl
        vctrl = min(max(vctrl, self.limits[0]), self.limits[1])
        if vctrl <= knots[0] or vctrl >= knots[-1]:
            end = 0 if vctrl <= knots[0] else -2
            slope = (values[end + 1] - values[end]) / (knots[end + 1] - knots[end])
            anchor = 0 if vctrl <= knots[0] else -1
            if derivative:
                return slope
            return max(values[anchor] + (vctrl - knots[anchor]) * slope, F_FLOOR)
        segment = int(np.searchsorted(knots, vctrl, side="right") - 1)
        h = knots[segment + 1] - knots[segment]
        s = (vctrl - knots[segment]) / h
        f0, f1 = values[segment], values[segment + 1]
        d0, d1 = slopes[segment], slopes[segment + 1]
        if derivative:
            return ((6 * s * s - 6 * s) * f0 + (3 * s * s - 4 * s + 1) * h * d0
                    + (-6 * s * s + 6 * s) * f1 + (3 * s * s - 2 * s) * h * d1) / h
        value = ((2 * s ** 3 - 3 * s * s + 1) * f0 + (s ** 3 - 2 * s * s + s) * h * d0
                 + (-2 * s ** 3 + 3 * s * s) * f1 + (s ** 3 - s * s) * h * d1)
        return max(value, F_FLOOR)

    def frequency(self, band, vctrl, kv=KV_DEFAULT, temp=None):
        """Output frequency in Hz."""
        return float(self._evaluate(band, vctrl, kv, temp, False))

    def gain(self, band, vctrl, kv=KV_DEFAULT, temp=None):
        """K_VCO in Hz/V, the slope of the curve at vctrl."""
        return float(self._evaluate(band, vctrl, kv, temp, True))

    def vctrl_for(self, band, frequency, kv=KV_DEFAULT, temp=None):
        """Control voltage at which the band gives frequency, by bisection over the limits."""
        low, high = self.limits
        if not self.frequency(band, low, kv, temp) <= frequency <= self.frequency(band, high, kv, temp):
            raise LoopError(f"band {band} does not reach {frequency / 1e6:.1f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle, kv, temp) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# Controller's calibration, as counts of fb_clk

def count(frequency, divide):
    """fb_clk edges in COUNT_CYCLES reference cycles."""
    return int(round(frequency * COUNT_CYCLES * PERIOD / divide))


def trim_code(count_low, count_high, target=TRIM_TARGET):
    """icp for which (4 + icp) times the count span is nearest the target, the lower on a tie."""
    return min(range(ICP_CODES), key=lambda code: (abs((4 + code) * (count_high - count_low) - target), code))


def search_band(count_at, first=BANDS // 2):
    """Band that the controller's search keeps, asking count_at(band) for the counts at the
    middle tap only of the bands that decide it. Returns the band and {band: count}.

    The search tries bands from 0 upward, stops at the first that reaches COUNT_CYCLES or at
    the top band, and steps back one band when that one lies nearer the target.
    """
    counts = {}

    def reached(band):
        if band not in counts:
            counts[band] = count_at(band)
        return counts[band] >= COUNT_CYCLES

    band = min(max(first, 0), BANDS - 1)
    if reached(band):
        while band > 0 and reached(band - 1):
            band -= 1
    else:
        while band < BANDS - 1 and not reached(band + 1):
            band += 1
        band = min(band + 1, BANDS - 1)
    if band > 0 and reached(band) and counts[band - 1] + counts[band] > 2 * COUNT_CYCLES:
        band -= 1
    return band, counts


def trim(tuning, params, divide, temp=None, target=TRIM_TARGET, kv=KV_DEFAULT):
    """Band, counts at the low and high taps, cal_fail and icp that the calibration reaches."""
    vdda = params["vdda"]
    taps = {name: params[f"tap_{name}"] * vdda for name in ("low", "mid", "high")}
    counts = [count(tuning.frequency(band, taps["mid"], kv, temp), divide) for band in range(BANDS)]
    band = min(range(BANDS), key=lambda index: (abs(counts[index] - COUNT_CYCLES), index))
    low = count(tuning.frequency(band, taps["low"], kv, temp), divide)
    high = count(tuning.frequency(band, taps["high"], kv, temp), divide)
    icp = trim_code(low, high, target)
    return {"band": band, "count_low": low, "count_high": high,
            "cal_fail": not low <= COUNT_CYCLES <= high, "icp": icp}


# Loop dynamics

def hold_time(params):
    """Time from the comparison to the next reset of C_prop."""
    return PERIOD - params["t_ref_pfd"] + params["t_rst_rise"]


def proportional_resistance(c_prop, c_par, c_int, t_hold):
    """Equivalent resistance of the held proportional step."""
    series = c_prop * c_int / (c_prop + c_int)
    return t_hold * (1 / (c_par + series) - 1 / (c_par + c_int))


def open_loop(frequency, i_cp, kvco, divide, c_prop, c_par, c_int, t_hold, c_seg=0.0, r_seg=0.0):
    """Open-loop phase gain G(j 2 pi f), hold included.

    The loop is that of "Integrated Charge-Pump Phase-Locked Loop with SC-Loop Filter for
    Capacitive Microsensor Readout" (Speeti, Aaltonen, Halonen, ISCAS 2009), Section II and
    Table I: K_PD = I_CP/2pi, Z_SC(s) = R_eq + 1/(s C_int), VCO 2pi K_VCO/s, divider 1/N.
    C_par on vctrl is added: the proportional step of a charge Q is Q/(C_par + C_s), with
    C_s = C_prop C_int/(C_prop + C_int), held for t_hold until C_prop is shorted, and what
    remains after the reset is Q/(C_par + C_int). The step is a pulse of t_hold, so the
    proportional path carries (1 - exp(-s t_hold))/(s t_hold).

    c_seg of c_int sits behind the series resistance r_seg of its switch, which puts a zero at
    1/(2 pi r_seg c_seg) into the integral path. The proportional step is taken with the whole
    c_int, which it hardly depends on, since c_int is some forty times c_prop.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    hold = (1 - np.exp(-s * t_hold)) / (s * t_hold)
    integral = 1 / (s * (c_int - c_seg + c_par) + s * c_seg / (1 + s * r_seg * c_seg))
    impedance = proportional_resistance(c_prop, c_par, c_int, t_hold) * hold + integral
    return i_cp / (2 * math.pi) * impedance * 2 * math.pi * kvco / s / divide


def _crossing(function, low, high, level):
    """Frequency between low and high where function falls through level, by bisection."""
    for _ in range(80):
        middle = math.sqrt(low * high)
        if function(middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(i_cp, kvco, divide, c_prop, c_par, c_int, t_hold, c_seg=0.0, r_seg=0.0):
    """Closed-loop -3 dB bandwidth, phase margin at unity gain, crossover and peaking. c_par is
    the capacitance on vctrl as a held pulse sees it (the model's c_par_hold) where it is known."""
    for name, value in (("i_cp", i_cp), ("kvco", kvco), ("divide", divide), ("c_prop", c_prop),
                        ("c_int", c_int), ("t_hold", t_hold)):
        if not (math.isfinite(value) and value > 0):
            raise LoopError(f"{name} = {value!r} must be positive")
    for name, value in (("c_par", c_par), ("c_seg", c_seg), ("r_seg", r_seg)):
        if not (math.isfinite(value) and value >= 0):
            raise LoopError(f"{name} = {value!r} must not be negative")
    if c_seg >= c_int:
        raise LoopError(f"c_seg = {c_seg!r} must be a part of c_int = {c_int!r}")
    args = (i_cp, kvco, divide, c_prop, c_par, c_int, t_hold, c_seg, r_seg)

    def gain(frequency):
        return abs(open_loop(frequency, *args))

    def closed(frequency):
        g = open_loop(frequency, *args)
        return abs(g / (1 + g))

    grid = np.logspace(3, math.log10(0.5 / t_hold), 4000)
    magnitude = np.abs(open_loop(grid, *args))
    if magnitude[0] < 1 or magnitude[-1] > 1:
        raise LoopError("the open loop does not cross unity gain below half the hold rate")
    index = int(np.nonzero(magnitude < 1)[0][0])
    crossover = _crossing(gain, grid[index - 1], grid[index], 1.0)
    response = np.abs((lambda g: g / (1 + g))(open_loop(grid, *args)))
    above = np.nonzero(response >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise LoopError("no closed-loop -3 dB point on the grid")
    last = int(above[-1])
    bandwidth = _crossing(closed, grid[last], grid[last + 1], 1 / math.sqrt(2))
    phase = np.degrees(np.angle(open_loop(crossover, *args) * 1j * 2 * math.pi * crossover))
    margin = 90.0 + float(phase)
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "crossover_hz": crossover,
            "peaking_db": 20 * math.log10(float(np.max(response))),
            "r_eq_ohm": proportional_resistance(c_prop, c_par, c_int, t_hold)}


def trimmed_loop(tuning, params, divide, band, icp, vctrl, temp=None, cint_sel=0, kv=KV_DEFAULT, r_seg=None):
    """Loop figures of one calibrated case from the model's parameters. With cint_sel = 1 the
    segment's switch resistance r_seg must be given."""
    if cint_sel not in (0, 1):
        raise LoopError(f"cint_sel = {cint_sel!r} must be 0 or 1")
    if cint_sel and r_seg is None:
        raise LoopError("cint_sel = 1 needs the segment's switch resistance")
    try:
        i_cp = 0.5 * (params[f"i_up[{icp}]"] + params[f"i_dn[{icp}]"])
        c_seg = params["c_int_seg"] if cint_sel else 0.0
        c_int = params["c_int"] + c_seg
        c_prop, c_par, t_hold = params["c_prop"], params["c_par_hold"], hold_time(params)
    except KeyError as error:
        raise LoopError(f"the parameters lack {error}") from error
    kvco = tuning.gain(band, vctrl, kv, temp)
    figures = loop_figures(i_cp, kvco, divide, c_prop, c_par, c_int, t_hold, c_seg, r_seg if cint_sel else 0.0)
    figures.update({"i_cp": i_cp, "kvco": kvco})
    return figures


def loop_extremes(figures):
    """Lowest bandwidth, highest bandwidth and lowest phase margin over a list of loop figures."""
    figures = list(figures)
    if not figures:
        raise LoopError("no loop figures to judge")
    try:
        widths = [float(item["bandwidth_hz"]) for item in figures]
        margins = [float(item["phase_margin_deg"]) for item in figures]
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"a loop figure is missing or garbled: {error!r}") from error
    if not all(math.isfinite(value) for value in widths + margins) or min(widths) <= 0:
        raise LoopError("a loop figure is not a finite positive bandwidth and a finite margin")
    return min(widths), max(widths), min(margins)


# Ramp starts and the trim target

def half_band_scales(tuning, params, divide, temp, margin):
    """vco_scale values that put the target just above and just below the middle of the two
    bands around it at 0.90 V, at temp.

    The band search takes the count nearest the target, so its choice flips at the
    arithmetic middle of two bands. Just above it the upper band is taken and vctrl locks
    about half a band step below 0.90 V, and just below the geometric middle the lower band
    is taken and vctrl locks as far above.
    """
    middle = params["tap_mid"] * params["vdda"]
    target = divide * F_REF
    bands = [tuning.frequency(band, middle, temp=temp) for band in range(BANDS)]
    if any(high <= low for low, high in zip(bands, bands[1:])):
        raise LoopError("the bands do not rise at 0.90 V")
    lower = sum(1 for value in bands if value <= target) - 1
    lower = min(max(lower, 0), BANDS - 2)
    low, high = bands[lower], bands[lower + 1]
    return {"above": target / (0.5 * (low + high) * (1 + margin)),
            "below": target / (math.sqrt(low * high) * (1 - margin))}


def target_window(tuning, params, divides, targets, bandwidth, margin, r_seg=None):
    """TRIM_TARGET values for which every N meets the bandwidth limits and the phase margin,
    by the controller's rule on the model's curves, and the one that centres the bandwidths
    on the geometric middle of the limits. Returns (list, centre); an N that fails
    calibration on the curves is left out, and with none left the centre is None. With the
    segment's switch resistance r_seg, every N is judged at cint_sel 0 and 1."""
    selects = (0,) if r_seg is None else (0, 1)
    cases = []
    for divide in divides:
        result = trim(tuning, params, divide)
        if result["cal_fail"]:
            continue
        vctrl = tuning.vctrl_for(result["band"], divide * F_REF)
        loops = [[trimmed_loop(tuning, params, divide, result["band"], code, vctrl, cint_sel=select, r_seg=r_seg)
                  for select in selects] for code in range(ICP_CODES)]
        cases.append((result["count_high"] - result["count_low"], loops))
    if not cases:
        return [], None
    middle = math.sqrt(bandwidth[0] * bandwidth[1])
    good = []
    centre = None
    for target in targets:
        chosen = []
        for span, loops in cases:
            code = min(range(ICP_CODES), key=lambda icp: (abs((4 + icp) * span - target), icp))
            chosen.extend(loops[code])
        widths = [figures["bandwidth_hz"] for figures in chosen]
        if (bandwidth[0] <= min(widths) and max(widths) <= bandwidth[1]
                and min(figures["phase_margin_deg"] for figures in chosen) >= margin):
            good.append(target)
        spread = max(abs(math.log(width / middle)) for width in widths)
        if centre is None or spread < centre[1]:
            centre = (target, spread)
    return good, centre[0]
