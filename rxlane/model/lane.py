"""Bit-by-bit lane: slicer waveform, four slicers, Alexander detector, pump and ring."""

import math
from numbers import Real

import numpy as np

from rxlane import prbs

PERIOD = prbs.PERIOD
STEPS_PER_UI = 64
VICTIM_STATE = 0x7F
DEFAULT_PAIRING = {"left_lag": 42, "left_offset_ui": 0.5, "right_lag": 85, "right_offset_ui": 0.5}
QUARTERS_PER_WORD = 16
CHUNK = 4096


def _number(value, name, positive=False, minimum=None):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value!r}")
    return float(value)


def _section(params, name):
    if not isinstance(params, dict) or not isinstance(params.get(name), dict):
        raise ValueError(f"params lack the section {name!r}")
    return params[name]


def _series(values, name, length=None):
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) < 2:
        raise ValueError(f"{name} must be a list of numbers")
    try:
        array = np.asarray(values)
    except ValueError as failure:
        raise ValueError(f"{name} must be a list of numbers") from failure
    if array.ndim != 1 or array.dtype.kind not in "iuf" or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite numbers")
    array = array.astype(float)
    if length is not None and array.size != length:
        raise ValueError(f"{name} holds {array.size} values, expected {length}")
    return array


def check_params(params):
    """Raise ValueError unless `params` has every field the model reads, with sane values."""
    if not isinstance(params, dict):
        raise ValueError("params must be a dict")
    _number(params.get("ui_s"), "ui_s", positive=True)

    pulses = _section(params, "pulses")
    _number(pulses.get("dt_s"), "pulses.dt_s", positive=True)
    _number(pulses.get("t0_s"), "pulses.t0_s")
    codes = pulses.get("codes")
    if not isinstance(codes, dict) or sorted(codes, key=str) != [str(c) for c in range(8)]:
        raise ValueError("pulses.codes must hold codes 0 to 7")
    for code, shapes in codes.items():
        if not isinstance(shapes, dict):
            raise ValueError(f"pulses for code {code} must be a dict")
        lengths = {len(_series(shapes.get(key), f"pulses.codes.{code}.{key}"))
                   for key in ("victim", "left", "right")}
        if len(lengths) != 1:
            raise ValueError(f"pulses of code {code} differ in length")

    slicer = _section(params, "slicer")
    for key in ("sensitivity_v", "offset_sigma_v", "kickback_v", "clk_to_q_s"):
        _number(slicer.get(key), f"slicer.{key}", minimum=0.0)
    latency = _number(_section(params, "pd").get("latency_clocks"), "pd.latency_clocks")
    if not 0.5 <= latency <= 3.0:
        raise ValueError(f"pd.latency_clocks of {latency} is outside 0.5 to 3 clocks")
    pump = _section(params, "cp")
    for key in ("icp_up_a", "icp_dn_a"):
        _number(pump.get(key), f"cp.{key}", positive=True)
    integrator = _section(params, "integrator")
    for key in ("c_int_f", "vref_mid_v", "vref_hi_v", "vref_lo_v", "v_min_v", "v_max_v"):
        _number(integrator.get(key), f"integrator.{key}", positive=True)
    if not integrator["v_min_v"] < integrator["vref_lo_v"] < integrator["vref_mid_v"] \
            < integrator["vref_hi_v"] < integrator["v_max_v"]:
        raise ValueError("integrator levels must rise v_min, vref_lo, vref_mid, vref_hi, v_max")

    ring = _section(params, "ring")
    points = _series(ring.get("dac_points"), "ring.dac_points")
    if np.any(np.diff(points) <= 0) or points[0] > 0 or points[-1] < 63:
        raise ValueError("ring.dac_points must rise and span 0 to 63")
    bands = ring.get("bands")
    if not isinstance(bands, dict) or sorted(bands, key=str) != sorted(str(b) for b in range(16)):
        raise ValueError("ring.bands must hold bands 0 to 15")
    for band, table in bands.items():
        hertz = _series(table, f"ring.bands.{band}", points.size)
        if np.any(hertz <= 0):
            raise ValueError(f"ring.bands.{band} holds a frequency that is not positive")
    _number(ring.get("k_int_per_v"), "ring.k_int_per_v", positive=True)
    for key in ("prop_step", "prop_up", "prop_down"):
        _number(ring.get(key), f"ring.{key}", positive=True)
    refined = ring.get("refined")
    if refined is not None:
        if not isinstance(refined, dict) or not isinstance(refined.get("dac"), dict):
            raise ValueError("ring.refined must give a band and a dac table")
        _number(refined.get("band"), "ring.refined.band", minimum=0)
        for dac, hertz in refined["dac"].items():
            _number(int(dac), "ring.refined.dac code", minimum=0)
            _number(hertz, f"ring.refined.dac.{dac}", positive=True)
    temperature = ring.get("temperature")
    if temperature is not None:
        check_temperature(temperature)
    return params


def check_temperature(temperature):
    """Raise ValueError unless ring.temperature is a usable section."""
    if not isinstance(temperature, dict):
        raise ValueError("ring.temperature must be a dict")
    dacs = _series(temperature.get("dac_points"), "ring.temperature.dac_points")
    temps = _series(temperature.get("temps_c"), "ring.temperature.temps_c")
    own = _number(temperature.get("own_temp_c"), "ring.temperature.own_temp_c")
    if np.any(np.diff(dacs) <= 0) or dacs[0] > 0 or dacs[-1] < 63:
        raise ValueError("ring.temperature.dac_points must rise and span 0 to 63")
    if np.any(np.diff(temps) <= 0) or own not in temps:
        raise ValueError("ring.temperature.temps_c must rise and hold own_temp_c")
    rows = temperature.get("hz")
    if not isinstance(rows, list) or len(rows) != temps.size:
        raise ValueError("ring.temperature.hz must hold one row a temperature")
    for temp, row in zip(temps, rows):
        if np.any(_series(row, f"ring.temperature.hz at {temp:g} C", dacs.size) <= 0):
            raise ValueError(f"ring.temperature.hz at {temp:g} C holds a frequency that is "
                             f"not positive")
    return temperature


def temperature_ratio(params, dac, temp_c):
    """Ring frequency at temp_c over that at the corner's own temperature T0, at this code.

    With f_i(d) the kept band's frequency simulated at temperature T_i, linear in the DAC
    code d between the simulated codes,

        r(T, d) = f_i(d) / f_0(d) + (T - T_i) / (T_{i+1} - T_i)
                  * (f_{i+1}(d) / f_0(d) - f_i(d) / f_0(d)),   T_i <= T <= T_{i+1},

    piecewise linear in T through r(T0, d) = 1 and held at its end values beyond the
    simulated range. The ratio was simulated at the kept band only and serves every band.
    """
    section = params["ring"].get("temperature")
    if section is None:
        raise ValueError("the parameter set holds no ring.temperature section")
    temp = _number(temp_c, "temp_c")
    temps = section["temps_c"]
    at_code = [float(np.interp(dac, section["dac_points"], row)) for row in section["hz"]]
    own = at_code[temps.index(section["own_temp_c"])]
    return float(np.interp(temp, temps, [value / own for value in at_code]))


def check_pairing(pairing):
    if not isinstance(pairing, dict):
        raise ValueError(f"a pairing must be a dict, got {pairing!r}")
    for side in ("left", "right"):
        lag = pairing.get(f"{side}_lag")
        offset = pairing.get(f"{side}_offset_ui")
        if isinstance(lag, bool) or not isinstance(lag, (int, np.integer)) or not 0 <= lag < PERIOD:
            raise ValueError(f"{side}_lag must be a whole number 0 to 126, got {lag!r}")
        _number(offset, f"{side}_offset_ui")
        if not 0 <= offset < 1:
            raise ValueError(f"{side}_offset_ui must lie in [0, 1), got {offset!r}")
    return pairing


def victim_bits():
    return prbs.prbs7(PERIOD, VICTIM_STATE)


def aggressor_bits(lag):
    """bit[n] = victim[(n + lag) % 127]."""
    return np.roll(victim_bits(), -int(lag))


def periodic_wave(pulse, dt, t0, bits, ui, delay=0.0, steps=STEPS_PER_UI):
    """One period of sum_n (b[n] - 1/2) p(t - n ui - delay), on t0 + k ui/steps.

    The pulse p is the response to one 1.0 V bit, sampled every `dt` from `t0`; a pulse
    longer than the period folds onto itself.
    """
    pulse = np.asarray(pulse, dtype=float)
    bits = np.asarray(bits)
    size = bits.size * steps
    grid = ui / steps
    reach = int(math.ceil((pulse.size * dt + abs(delay)) / grid)) + 1
    times = t0 + np.arange(reach) * grid - delay
    shape = np.interp(times, t0 + np.arange(pulse.size) * dt, pulse, left=0.0, right=0.0)
    folded = np.zeros(size)
    np.add.at(folded, np.arange(reach) % size, shape)

    symbols = np.zeros(size)
    symbols[::steps] = bits - 0.5
    return np.fft.irfft(np.fft.rfft(symbols) * np.fft.rfft(folded), size)


def sample_wave(wave, t0, ui, times, steps=STEPS_PER_UI):
    """Periodic wave from periodic_wave at arbitrary times (linear interpolation)."""
    size = wave.size
    position = np.mod((np.asarray(times, dtype=float) - t0) / ui * steps, size)
    index = np.floor(position).astype(int)
    fraction = position - index
    return wave[index] * (1 - fraction) + wave[(index + 1) % size] * fraction


def slicer_wave(params, code, pairing=None, aggressors=True):
    """Victim and both aggressors at eqp-eqn for one CTLE code: one period on the grid."""
    pulses = params["pulses"]
    shapes = pulses["codes"][str(code)]
    ui = params["ui_s"]
    dt, t0 = pulses["dt_s"], pulses["t0_s"]
    wave = periodic_wave(shapes["victim"], dt, t0, victim_bits(), ui)
    if aggressors:
        pairing = check_pairing(DEFAULT_PAIRING if pairing is None else pairing)
        for side in ("left", "right"):
            wave += periodic_wave(shapes[side], dt, t0, aggressor_bits(pairing[f"{side}_lag"]),
                                  ui, pairing[f"{side}_offset_ui"] * ui)
    return wave


def ring_table(params, band, dac, temp_c=None):
    """Ring frequency at v_int = vref_mid with no proportional current, at the corner's own
    temperature or, given temp_c, scaled by temperature_ratio."""
    ring = params["ring"]
    refined = ring.get("refined")
    if refined and int(refined["band"]) == band and str(dac) in refined["dac"]:
        hertz = float(refined["dac"][str(dac)])
    else:
        hertz = float(np.interp(dac, ring["dac_points"], ring["bands"][str(band)]))
    if temp_c is None:
        return hertz
    return hertz * temperature_ratio(params, dac, temp_c)


class LaneModel:
    """The lane at one corner, advanced one clk_word cycle at a time."""

    def __init__(self, params, ppm=+1000.0, pairing=None, seed=1, ring_scale=1.0,
                 drift_per_s=0.0, temp_c=None):
        self.params = check_params(params)
        self.ppm = _number(ppm, "ppm")
        self.pairing = None if pairing is None else check_pairing(pairing)
        self.pairings = {}
        self.ring_scale = _number(ring_scale, "ring_scale", positive=True)
        self.drift_per_s = _number(drift_per_s, "drift_per_s")
        # ring temperature; None is the corner's own, and it may be changed between words
        self.temp_c = temp_c
        self.rng = np.random.default_rng(seed)

        self.ui = params["ui_s"]
        self.t0 = params["pulses"]["t0_s"]
        slicer, pump, ring = params["slicer"], params["cp"], params["ring"]
        integrator = params["integrator"]
        self.offsets = list(self.rng.normal(0.0, slicer["offset_sigma_v"], 4))
        self.sensitivity = slicer["sensitivity_v"]
        self.kickback = slicer["kickback_v"]
        self.latency = params["pd"]["latency_clocks"]
        self.k_int = ring["k_int_per_v"]
        self.prop_up, self.prop_dn = ring["prop_up"], ring["prop_down"]
        self.icp_up, self.icp_dn = pump["icp_up_a"], pump["icp_dn_a"]
        self.c_int = integrator["c_int_f"]
        self.vref_mid = integrator["vref_mid_v"]
        self.vref_hi, self.vref_lo = integrator["vref_hi_v"], integrator["vref_lo_v"]
        self.v_min, self.v_max = integrator["v_min_v"], integrator["v_max_v"]

        # jitter on the far end's edges: sinusoidal (UI peak to peak) and random (s rms)
        self.sj_uipp = 0.0
        self.sj_hz = 1e6
        self.rj_s = 0.0

        self.band, self.dac, self.ctle = 9, 32, 4
        self.cdr_en, self.int_hold, self.lane_rst_n = False, True, True
        self.v_int = self.vref_mid
        self.time = 0.0
        self.quarter = 0
        self.level = 0.0
        self.events_prop = [0.0] * 16
        self.events_charge = [0.0] * 16
        self.last = [0, 0, 0, 0]
        self.kick_sign = 1.0
        self.byte = 0
        self.closed = set()
        self._waves = {}
        self._noise = []
        self._coins = []
        self.trace = None

    # controls from the logic

    def set_codes(self, band, dac, ctle):
        for name, value, top in (("band", band, 15), ("dac", dac, 63), ("ctle", ctle, 7)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                    or not 0 <= value <= top:
                raise ValueError(f"{name} must be 0 to {top}, got {value!r}")
        self.band, self.dac, self.ctle = int(band), int(dac), int(ctle)

    def set_control(self, cdr_en, int_hold, lane_rst_n):
        self.cdr_en, self.int_hold = bool(cdr_en), bool(int_hold)
        if self.lane_rst_n and not lane_rst_n:
            self.byte = 0
            self.level = 0.0
            self.events_prop = [0.0] * 16
            self.events_charge = [0.0] * 16
            self.quarter = 0
        self.lane_rst_n = bool(lane_rst_n)
        if self.int_hold:
            self.v_int = self.vref_mid

    def close_eye(self, code):
        """Test hook: every decision at this CTLE code is a coin toss."""
        self.closed.add(int(code))

    @property
    def win_hi(self):
        return self.v_int > self.vref_hi

    @property
    def win_lo(self):
        return self.v_int < self.vref_lo

    def pairing_for(self, code):
        pairing = self.pairings.get(code, self.pairings.get(str(code), self.pairing))
        return DEFAULT_PAIRING if pairing is None else pairing

    def wave(self, code):
        pairing = check_pairing(self.pairing_for(code))
        key = (code, tuple(sorted(pairing.items())))
        if key not in self._waves:
            values = slicer_wave(self.params, code, pairing).tolist()
            self._waves[key] = values + values[:1]
        return self._waves[key]

    def ring_hz(self):
        """Ring frequency at the present codes, v_int and drift, no proportional current."""
        return (ring_table(self.params, self.band, self.dac, self.temp_c) * self.ring_scale
                * (1 + self.k_int * (self.v_int - self.vref_mid))
                * (1 + self.drift_per_s * self.time))

    # one clk_word cycle

    def word(self):
        if not self.lane_rst_n:
            return self.byte, None
        start = self.time
        bits = self.run(QUARTERS_PER_WORD // 4)
        byte = 0
        for index, bit in enumerate(bits):
            byte |= bit << index
        self.byte = byte
        return byte, self.time - start

    def run(self, cycles):
        """Advance `cycles` ring cycles; returns the data decisions, oldest first.

        With `trace` set to a dict of lists, every data sample's time, its far-end time in UI
        (jitter left out), the last quarter period and v_int are appended to it.
        """
        wave = self.wave(self.ctle)
        size = len(wave) - 1
        closed = self.ctle in self.closed
        steps = STEPS_PER_UI
        rate = (1 + self.ppm * 1e-6) / self.ui
        base = ring_table(self.params, self.band, self.dac, self.temp_c) * self.ring_scale * 4
        origin = self.t0 / self.ui
        sj_peak = 0.5 * self.sj_uipp * self.ui
        sj_omega = 2 * math.pi * self.sj_hz
        rj = self.rj_s
        sensitivity, kickback, offsets = self.sensitivity, self.kickback, self.offsets
        k_int, mid = self.k_int, self.vref_mid
        prop_up, prop_dn = self.prop_up, self.prop_dn
        drift = self.drift_per_s
        enabled = self.cdr_en
        hold = self.int_hold
        v_min, v_max = self.v_min, self.v_max
        whole = int(math.floor(4 * self.latency))
        split = 4 * self.latency - whole
        charge_late = 0.5 * self.icp_up / self.c_int * 4
        charge_early = -0.5 * self.icp_dn / self.c_int * 4
        events_prop, events_charge = self.events_prop, self.events_charge
        last = self.last
        trace = self.trace
        if trace is not None:
            for key in ("seconds", "ui", "v_int", "period"):
                trace.setdefault(key, [])

        time, quarter, level, v_int = self.time, self.quarter, self.level, self.v_int
        kick = self.kick_sign
        out = []
        noise, coins = self._noise, self._coins
        for _ in range(4 * cycles):
            # ring for one quarter of a cycle, proportional level changing at the split
            frequency = base * (1 + k_int * (v_int - mid))
            if drift:
                frequency *= 1 + drift * time
            slot = quarter & 15
            before = level
            level += events_prop[slot]
            events_prop[slot] = 0.0
            if events_charge[slot]:
                if not hold:
                    v_int += events_charge[slot] / frequency
                    v_int = v_max if v_int > v_max else v_min if v_int < v_min else v_int
                events_charge[slot] = 0.0
            gain_before = 1 + before * (prop_up if before > 0 else prop_dn)
            gain_after = 1 + level * (prop_up if level > 0 else prop_dn)
            period = (split / gain_before + (1 - split) / gain_after) / frequency
            time += period
            quarter += 1

            # slicer at this phase
            phase = quarter & 3
            instant = time
            if sj_peak:
                instant -= sj_peak * math.sin(sj_omega * time)
            if rj:
                if not noise:
                    noise = self.rng.normal(0.0, rj, CHUNK).tolist()
                instant += noise.pop()
            position = (instant * rate - origin) * steps % size
            index = int(position)
            fraction = position - index
            volts = wave[index] + fraction * (wave[index + 1] - wave[index])
            volts += offsets[phase] - kickback * kick
            if closed or -sensitivity < volts < sensitivity:
                if not coins:
                    coins = self.rng.integers(0, 2, CHUNK).tolist()
                decision = coins.pop()
            else:
                decision = 1 if volts > 0 else 0
            kick = 1.0 if decision else -1.0
            last[phase] = decision

            if phase & 1:
                continue
            out.append(decision)
            if trace is not None:
                trace["seconds"].append(time)
                trace["ui"].append(time * rate - origin)
                trace["v_int"].append(v_int)
                trace["period"].append(period)

            # Alexander triplet ending here: first data, edge, this data
            first, edge = last[phase ^ 2], last[(phase - 1) & 3]
            if enabled and first != decision:
                late = 0.5 if edge == decision else -0.5
                start = quarter - 2 + whole
                events_prop[start & 15] += late
                events_prop[(start + 4) & 15] -= late
                events_charge[start & 15] += charge_late if late > 0 else charge_early
        if hold:
            v_int = mid

        self.time, self.quarter, self.level, self.v_int = time, quarter, level, v_int
        self.kick_sign = kick
        self._noise, self._coins = noise, coins
        return out
