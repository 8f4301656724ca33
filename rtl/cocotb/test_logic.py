"""Cases of the logic bench: rx_logic around the lane model."""

import math
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

import harness
from harness import (ACQ_DAC, ACQ_FAILED, BAND, CLEAR, CTLE, DAC, ERROR, ERRORS, HOLD, IDLE,
                     LOCKED, RELOCK, RELOCK_TIMEOUT, STATUS, STEPS, TRACK, Lane, LimitReached,
                     Status, ended, load_params, now_us, report, value_or)
from rxlane.model import lane as model_lane
from rxlane.model.lane import LaneModel

PPM = 1000.0
SEED = 1
TARGET_HZ = 625e6
RESIDUAL_LIMIT = 0.004
POSITIONS = 16
CLOSED_CODE = 3
SWEEP_BITS = 8192
RESET_DURING_CODE = 5
OUT_OF_RANGE_SCALE = 0.7
OUT_OF_RANGE_SHORT = 0.97     # fastest code at most this share of the target
DRIFT_PER_S = 100.0          # fractional ring frequency change per second
DRIFT_LIMIT_US = 400.0
RETURN_US = 3.0
LOCK_LIMIT_US = 200.0
GATE_S = 128 * 32e-9
TARGET_COUNT = 640
BOUNDARY_POSITIONS = 8
# each count is exact to one cycle, so bands nearer by less than this are both right
METER_COUNTS = 2
# The model's ring drifts by one DAC step in this time during a temperature ramp, 20 times
# the centring loop's 4 win_clk periods and the integrator's return, so the ramp is slow
# compared with the loop; a drift that drives the DAC to an end goes twice as fast.
TEMP_STEP_US = 10.0
LIMIT_STEP_US = 5.0
UPDATE_NS = 100
POLL_US = 2.0
LIMIT_DRIFT_US = 800.0
LIMIT_MARGIN = 8             # codes a new acquisition leaves from either end of the DAC
COUNT_TOLERANCE = 2          # counts from the target the sequencer still accepts
EDGE_SHORT = 0.01            # counts the ring is set inside the acceptance edge
EDGE_SLACK = 0.05            # counts short of the edge that still count as reaching it
SETTLE_PERIODS = 1024        # win_clk periods watched after lock, 131 us
SETTLED_V = 0.02             # a tenth of the window's half-width


def lane_model(params, **options):
    options.setdefault("ppm", PPM)
    return LaneModel(params, seed=SEED, **options)


def ring_hz(params, band, dac, ring_scale=1.0):
    """Ring frequency of the model at these codes, v_int held at vref_mid, no CDR."""
    model = LaneModel(params, ppm=0.0, seed=SEED, ring_scale=ring_scale)
    model.set_codes(band, dac, 4)
    model.set_control(0, 1, 1)
    return model.ring_hz()


def search_codes(params):
    """Band and DAC code just below the target, found as the logic's search would."""
    band = 0
    for bit in (8, 4, 2, 1):
        if ring_hz(params, band | bit, 32) > TARGET_HZ:
            band |= bit
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if ring_hz(params, band, middle) <= TARGET_HZ:
            low = middle
        else:
            high = middle
    return band, low


def dac_step(params, band):
    """Mean fractional frequency step of one DAC code at this band."""
    return ((ring_hz(params, band, 63) - ring_hz(params, band, 0)) / 63
            / ring_hz(params, band, 32))


def controls(lane):
    """(cdr_en, int_hold) as the lane sees them."""
    return value_or(lane.dut.cdr_en, -1), value_or(lane.dut.int_hold, -1)


def far_end_ring_hz(ppm):
    return TARGET_HZ * (1 + ppm * 1e-6)


def sign_name(ppm):
    return "plus" if ppm > 0 else "minus"


# normal lock

async def tracking(lane, name):
    """Wait for the started lane to lock; the status once it tracks, or None after reporting
    the case failed."""
    try:
        status, _ = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error)
        return None
    if status.state != TRACK:
        report(name, False, reason="no_lock", state=status.state, result=status.result)
        return None
    return status


async def lock_case(lane, name, ppm):
    await lane.begin(lane_model(load_params(), ppm=ppm))
    try:
        status, took = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error)
        return None
    passed = (status.state == TRACK and status.result == LOCKED and status.locked
              and controls(lane) == (1, 0))
    if passed:
        report(name, True, state=status.state, result=status.result, lock_time_us=took)
    else:
        report(name, False, state=status.state, result=status.result, time_us=took)


@cocotb.test()
async def normal_lock(dut):
    lane = Lane(dut, None)
    for ppm in (PPM, -PPM):
        await lock_case(lane, f"lock_{sign_name(ppm)}_1000ppm", ppm)


@cocotb.test()
async def lock_at_ppm(dut):
    await lock_case(Lane(dut, None), "lock_at_ppm", float(os.environ["RXLANE_LOGIC_PPM"]))


# target moved across one DAC step

async def acquired_codes(lane, params, name, ppm, scale):
    """Lock a fresh lane on a ring scaled by `scale`; its status, lock time, kept band and
    DAC code and the ring's residual against the far end, or None after reporting the case
    failed."""
    await lane.begin(lane_model(params, ppm=ppm, ring_scale=scale))
    try:
        status, took = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, ring_scale=scale, reason=error)
        return None
    kept_band, kept_dac = await lane.read(BAND), await lane.read(ACQ_DAC)
    residual = ring_hz(params, kept_band, kept_dac, scale) / far_end_ring_hz(ppm) - 1
    return status, took, kept_band, kept_dac, residual


@cocotb.test()
async def target_across_dac_step(dut):
    params = load_params()
    band, dac = search_codes(params)
    below, above = ring_hz(params, band, dac), ring_hz(params, band, dac + 1)
    cocotb.log.info(f"target between band {band} dac {dac} ({below:.6g} Hz) and {dac + 1} "
                    f"({above:.6g} Hz)")
    lane = Lane(dut, None)
    for ppm in (PPM, -PPM):
        for position in range(POSITIONS):
            name = f"target_{sign_name(ppm)}_k{position:02d}"
            scale = TARGET_HZ / (below + position / POSITIONS * (above - below))
            found = await acquired_codes(lane, params, name, ppm, scale)
            if found is None:
                continue
            status, took, kept_band, kept_dac, residual = found
            passed = (status.state == TRACK and status.result == LOCKED
                      and abs(residual) <= RESIDUAL_LIMIT)
            report(name, passed, ring_scale=scale, state=status.state, result=status.result,
                   band=kept_band, dac=kept_dac, residual_pct=100 * residual,
                   lock_time_us=took)


# ring that cannot reach the target

@cocotb.test()
async def ring_out_of_range(dut):
    name = "ring_out_of_range"
    params = load_params()
    fastest = max(ring_hz(params, band, dac) for band in range(16) for dac in (0, 63))
    scale = min(OUT_OF_RANGE_SCALE, OUT_OF_RANGE_SHORT * TARGET_HZ / fastest)
    lane = Lane(dut, lane_model(params, ring_scale=scale))
    await lane.start()
    try:
        status, took = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, flagged=0, ring_scale=scale, reason=error)
        return
    flagged = status.state == ERROR and status.error and status.result == ACQ_FAILED
    report(name, flagged, flagged=int(flagged), ring_scale=scale, state=status.state,
           result=status.result,
           band=await lane.read(BAND), dac=await lane.read(DAC), time_us=took)


# drift out of the integrator window

async def drift_case(lane, name, side):
    params = load_params()
    vref_hi = params["integrator"]["vref_hi_v"]
    vref_lo = params["integrator"]["vref_lo_v"]
    drift = DRIFT_PER_S if side == "lo" else -DRIFT_PER_S
    model = lane_model(params, drift_per_s=drift)
    await lane.begin(model)
    dut = lane.dut
    status = await tracking(lane, name)
    if status is None:
        return

    # watch dac and v_int at every win_clk period
    trace = []
    start = now_us()
    steps, last_step = 0, None
    while now_us() - start < DRIFT_LIMIT_US:
        await RisingEdge(dut.win_clk)
        trace.append((now_us(), int(dut.dac.value), model.v_int))
        if len(trace) > 1 and trace[-1][1] != trace[-2][1]:
            steps, last_step = steps + 1, trace[-1][0]
        if steps >= 2 and trace[-1][0] - last_step >= RETURN_US:
            break
    status = await lane.status()
    counts = await lane.read(STEPS)

    expected = 1 if side == "hi" else -1
    outside = vref_hi if side == "hi" else vref_lo
    crossed = any((v > outside) if side == "hi" else (v < outside) for _, _, v in trace)
    changes = [(index, trace[index][1] - trace[index - 1][1])
               for index in range(1, len(trace)) if trace[index][1] != trace[index - 1][1]]
    right_way = bool(changes) and all(change == expected for _, change in changes)
    returned = all(_back_inside(trace, index, vref_lo, vref_hi) for index, _ in changes)
    up, down = counts & 0xFF, counts >> 8
    counted = (up, down) == ((len(changes), 0) if expected > 0 else (0, len(changes)))
    passed = (crossed and right_way and returned and counted and status.state == TRACK)
    report(name, passed, drift_per_s=drift, crossed=crossed, steps=len(changes),
           right_way=right_way, returned=returned, steps_up=up, steps_down=down,
           state=status.state, v_int_min=min(v for _, _, v in trace),
           v_int_max=max(v for _, _, v in trace))


def _back_inside(trace, index, vref_lo, vref_hi):
    began = trace[index][0]
    return any(vref_lo <= v <= vref_hi for t, _, v in trace[index:] if t - began <= RETURN_US)


@cocotb.test()
async def drift(dut):
    lane = Lane(dut, None)
    await drift_case(lane, "drift_to_vref_hi", "hi")
    await drift_case(lane, "drift_to_vref_lo", "lo")


# CTLE sweep by register writes with a closed eye

async def sweep(lane, codes):
    """Relock and count each code as training does; one record a code."""
    records = []
    for code in codes:
        await lane.write(CTLE, code)
        try:
            status, took = await lane.relock()
        except LimitReached:
            records.append(dict(code=code, state=-1, result=-1, errors=-1,
                                acq_dac=await lane.read(ACQ_DAC)))
            continue
        record = dict(code=code, state=status.state, result=status.result,
                      relock_failed=status.relock_failed, error=status.error, relock_us=took,
                      controls=controls(lane))
        if status.state == TRACK and status.result == LOCKED:
            try:
                record["errors"], record["bits"] = await lane.count_errors(SWEEP_BITS)
            except LimitReached:
                record["errors"] = -1
        record["acq_dac"] = await lane.read(ACQ_DAC)
        records.append(record)
    return records


def sweep_verdict(records, acquired):
    faults = []
    for record in records:
        if record["acq_dac"] != acquired:
            faults.append(f"acq_dac_{record['code']}")
        if record["code"] == CLOSED_CODE:
            if not (record["state"] == HOLD and record["result"] == RELOCK_TIMEOUT
                    and record.get("relock_failed") and not record.get("error")
                    and record.get("controls") == (0, 1)):
                faults.append(f"code{CLOSED_CODE}_not_hold")
        elif record["code"] > CLOSED_CODE and not (
                record["state"] == TRACK and record["result"] == LOCKED
                and record.get("controls") == (1, 0) and record.get("errors") == 0):
            faults.append(f"code{record['code']}_not_locked_clean")
    return faults


def sweep_figures(records):
    return {f"code{r['code']}": f"{r['state']}/{r['result']}/{r.get('errors', '-')}"
            for r in records}


@cocotb.test()
async def ctle_sweep_closed_eye(dut):
    name = "ctle_sweep_closed_eye"
    model = lane_model(load_params())
    model.close_eye(CLOSED_CODE)
    lane = Lane(dut, model)
    await lane.start()
    status = await tracking(lane, name)
    if status is None:
        return
    acquired = await lane.read(ACQ_DAC)
    records = await sweep(lane, range(8))
    faults = sweep_verdict(records, acquired)
    report(name, not faults, acq_dac=acquired, faults=",".join(faults) or "none",
           **sweep_figures(records))


# reset during the sweep

@cocotb.test()
async def reset_during_sweep(dut):
    name = "reset_during_sweep"
    model = lane_model(load_params())
    model.close_eye(CLOSED_CODE)
    lane = Lane(dut, model)
    await lane.start()
    initial = dict(harness.first_reset_outputs)
    try:
        status, _ = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error)
        return
    acquired = await lane.read(ACQ_DAC)
    records = await sweep(lane, range(RESET_DURING_CODE))
    faults = sweep_verdict(records, acquired)

    await lane.write(CTLE, RESET_DURING_CODE)
    await lane.control(RELOCK)
    await lane.wait_us(0.5)
    await lane.reset()
    again = lane.reset_outputs
    differ = sorted(port for port in initial if initial[port] != again[port])
    unknown = sorted(port for port in again if any(c in again[port].lower() for c in "xz"))
    status = Status(await lane.read(STATUS))
    ctle = await lane.read(CTLE)
    if status.state != IDLE or ctle != 4:
        faults.append("registers_not_reset")

    try:
        status, took = await lane.start_and_wait(LOCK_LIMIT_US)
        relocked = status.state == TRACK and status.result == LOCKED
    except LimitReached:
        relocked, took = False, -1
    if differ:
        faults.append("outputs_differ")
    if unknown:
        faults.append("outputs_unknown")
    if not relocked:
        faults.append("no_lock_after_reset")
    report(name, not faults, faults=",".join(faults) or "none",
           differ=",".join(differ) or "none", unknown=",".join(unknown) or "none",
           lock_time_us=took)


# target moved across a band boundary

def boundary_bands(params):
    """The slowest band whose mid-DAC frequency lies above the target (the band search's
    own, at scale 1), and the mid-DAC frequencies of it and of the next band up."""
    mids = [ring_hz(params, band, 32) for band in range(16)]
    fast = [band for band in range(15) if mids[band] > TARGET_HZ]
    band = fast[-1] if fast else 0
    return band, mids[band], mids[band + 1]


@cocotb.test()
async def target_across_band_boundary(dut):
    """The ring scaled so the target lies at 8 positions between two bands' mid-DAC
    frequencies; acquisition keeps the band whose count lies nearer 640."""
    params = load_params()
    band, faster, slower = boundary_bands(params)
    cocotb.log.info(f"target between band {band} ({faster:.6g} Hz) and band {band + 1} "
                    f"({slower:.6g} Hz) at dac 32")
    lane = Lane(dut, None)
    for ppm in (PPM, -PPM):
        for position in range(BOUNDARY_POSITIONS):
            name = f"boundary_{sign_name(ppm)}_p{position}"
            share = (position + 0.5) / BOUNDARY_POSITIONS
            scale = TARGET_HZ / (faster + share * (slower - faster))
            away_faster = faster * scale * GATE_S / 4 - TARGET_COUNT
            away_slower = TARGET_COUNT - slower * scale * GATE_S / 4
            nearer = band if away_faster <= away_slower else band + 1
            either = abs(away_faster - away_slower) < METER_COUNTS
            found = await acquired_codes(lane, params, name, ppm, scale)
            if found is None:
                continue
            status, took, kept_band, kept_dac, residual = found
            right_band = kept_band == nearer or (either and kept_band in (band, band + 1))
            passed = (status.state == TRACK and status.result == LOCKED and right_band
                      and abs(residual) <= RESIDUAL_LIMIT)
            report(name, passed, ring_scale=scale, nearer=nearer, band=kept_band,
                   dac=kept_dac, away_faster=away_faster, away_slower=away_slower,
                   state=status.state, result=status.result, residual_pct=100 * residual,
                   lock_time_us=took)


# ring drifts after lock: temperature ramp, and the DAC driven to an end

async def ramp(model, name, path, per_us, update_ns=UPDATE_NS):
    """Move the model's attribute `name` along the points of `path` at per_us units a
    microsecond, in steps every update_ns."""
    for start, stop in zip(path, path[1:]):
        steps = max(1, math.ceil(abs(stop - start) / per_us / (update_ns * 1e-3)))
        for step in range(1, steps + 1):
            await Timer(update_ns, "ns")
            setattr(model, name, start + (stop - start) * step / steps)


async def watch(lane, task, poll_us=POLL_US):
    """Poll STATUS and the codes until the task ends; the faults seen and the DAC's span."""
    dut = lane.dut
    band = await lane.read(BAND)
    faults, low, high = set(), 63, 0
    while not task.done():
        await lane.wait_us(poll_us)
        status = await lane.status()
        dac = value_or(dut.dac, -1)
        low, high = min(low, dac), max(high, dac)
        if status.state != TRACK:
            faults.add("left_track")
        if not status.locked:
            faults.add("lock_lost")
        if status.dac_limit:
            faults.add("dac_limit")
        if value_or(dut.band, -1) != band:
            faults.add("band_changed")
    return faults, low, high


def ramp_rate_c_per_us(params, band):
    """Temperature rate at which the ring's steepest drift takes TEMP_STEP_US a DAC step."""
    section = params["ring"]["temperature"]
    temps = section["temps_c"]
    slope = max(abs(model_lane.temperature_ratio(params, dac, later)
                    - model_lane.temperature_ratio(params, dac, earlier)) / (later - earlier)
                for dac in section["dac_points"] for earlier, later in zip(temps, temps[1:]))
    return dac_step(params, band) / slope / TEMP_STEP_US


@cocotb.test()
async def temperature_ramp(dut):
    """Lock at the corner's own temperature, then ramp the model's ring to the coldest end
    of the range, to the hottest and back; the centring loop keeps lock on the DAC alone."""
    name = "temperature_ramp"
    params = load_params()
    section = params["ring"]["temperature"]
    own = section["own_temp_c"]
    path = [own, min(section["temps_c"]), max(section["temps_c"]), own]
    model = lane_model(params, temp_c=own)
    lane = Lane(dut, model)
    await lane.start()
    status = await tracking(lane, name)
    if status is None:
        return
    band = await lane.read(BAND)
    rate = ramp_rate_c_per_us(params, band)
    await lane.control(CLEAR)
    began = now_us()
    task = cocotb.start_soon(ramp(model, "temp_c", path, rate))
    faults, low, high = await watch(lane, task)
    errors = await lane.read(ERRORS)
    counts = await lane.read(STEPS)
    up, down = counts & 0xFF, counts >> 8
    if errors:
        faults.add("errors")
    if not (up and down):
        faults.add("dac_did_not_follow")
    report(name, not faults, faults=",".join(sorted(faults)) or "none", band=band,
           path_c="/".join(f"{temp:g}" for temp in path), rate_c_per_us=rate,
           ramp_us=now_us() - began, dac_min=low, dac_max=high, steps_up=up,
           steps_down=down, errors=errors)


async def dac_limit_case(lane, name, end):
    """Drift the ring after lock until the centring loop asks for a step past the DAC's end;
    the sequencer must flag it and lock again in another band, away from the end."""
    params = load_params()
    model = lane_model(params)
    await lane.begin(model)
    dut = lane.dut
    status = await tracking(lane, name)
    if status is None:
        return
    if status.dac_limit:
        report(name, False, reason="dac_limit_at_lock", state=status.state,
               result=status.result)
        return
    band = await lane.read(BAND)
    # a slower ring makes the centring loop step the DAC up
    per_us = dac_step(params, band) / LIMIT_STEP_US
    target = 1 - per_us * LIMIT_DRIFT_US if end == "high" else 1 + per_us * LIMIT_DRIFT_US
    task = cocotb.start_soon(ramp(model, "ring_scale", [1.0, target], per_us))
    began, reached = now_us(), -1
    while not task.done():
        await lane.wait_us(0.5)
        dac = value_or(dut.dac, -1)
        if dac in (0, 63):
            reached = dac
        if (await lane.status()).dac_limit:
            break
    task.cancel()
    flagged_us = now_us() - began
    try:
        status = await lane.wait_status(lambda s: ended(s) and not s.busy, LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error, reached=reached)
        return
    new_band, new_dac = await lane.read(BAND), await lane.read(ACQ_DAC)
    residual = ring_hz(params, new_band, new_dac, model.ring_scale) / far_end_ring_hz(PPM) - 1
    faults = []
    if reached != (63 if end == "high" else 0):
        faults.append("end_not_reached")
    if not status.dac_limit:
        faults.append("not_flagged")
    if not (status.state == TRACK and status.result == LOCKED):
        faults.append("no_relock")
    if not (new_band < band if end == "high" else new_band > band):
        faults.append("band_not_moved")
    if not LIMIT_MARGIN <= new_dac <= 63 - LIMIT_MARGIN:
        faults.append("dac_near_end")
    if abs(residual) > RESIDUAL_LIMIT:
        faults.append("residual")
    report(name, not faults, faults=",".join(faults) or "none", reached=reached,
           flagged_us=flagged_us, ring_scale=model.ring_scale, band=band, new_band=new_band,
           new_dac=new_dac, state=status.state, result=status.result,
           residual_pct=100 * residual)


@cocotb.test()
async def dac_limit(dut):
    lane = Lane(dut, None)
    await dac_limit_case(lane, "dac_limit_high", "high")
    await dac_limit_case(lane, "dac_limit_low", "low")


# target at the acceptance edge

def range_end(params, fastest):
    """Band and DAC code of the ring's fastest or slowest setting at scale 1."""
    ends = [(band, dac) for band in range(16) for dac in (0, 63)]
    return (max if fastest else min)(ends, key=lambda codes: ring_hz(params, *codes))


async def sample(lane, model, trace):
    """Time, cdr_en, dac and v_int at every rising edge of win_clk, until cancelled."""
    dut = lane.dut
    while True:
        await RisingEdge(dut.win_clk)
        trace.append((now_us(), value_or(dut.cdr_en, 0), value_or(dut.dac, -1), model.v_int))


async def edge_case(lane, name, ppm):
    """The ring counts just inside the acceptance on the side away from the far end, so the
    integral path must absorb the worst residual acquisition accepts; v_int must settle
    inside the window with no DAC step after lock."""
    params = load_params()
    integrator = params["integrator"]
    vref_lo, vref_mid, vref_hi = (integrator[key] for key in
                                  ("vref_lo_v", "vref_mid_v", "vref_hi_v"))
    # A DAC step is about 1.6 counts, so inside the ring's range the nearer of two codes is
    # never two counts away. Only a code at an end of the range, with no nearer code beyond
    # it, is kept that far, so the ring is scaled to put an end there.
    side = -1 if ppm > 0 else 1
    end_band, end_dac = range_end(params, fastest=side < 0)
    count = TARGET_COUNT + side * (COUNT_TOLERANCE - EDGE_SHORT)
    scale = count / (ring_hz(params, end_band, end_dac) * GATE_S / 4)
    model = lane_model(params, ppm=ppm, ring_scale=scale)
    await lane.begin(model)
    trace = []
    sampler = cocotb.start_soon(sample(lane, model, trace))
    try:
        status, took = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        sampler.cancel()
        report(name, False, ring_scale=scale, reason=error)
        return
    if status.state != TRACK or status.result != LOCKED:
        sampler.cancel()
        report(name, False, ring_scale=scale, reason="no_lock", state=status.state,
               result=status.result, band=await lane.read(BAND), dac=await lane.read(DAC))
        return

    # the kept code against the acceptance edge
    kept_band, kept_dac = await lane.read(BAND), await lane.read(ACQ_DAC)
    kept_count = ring_hz(params, kept_band, kept_dac, scale) * GATE_S / 4
    away = kept_count - TARGET_COUNT
    residual = ring_hz(params, kept_band, kept_dac, scale) / far_end_ring_hz(ppm) - 1
    edge = (COUNT_TOLERANCE - EDGE_SLACK) / TARGET_COUNT + abs(ppm) * 1e-6
    faults = []
    if not (side * away >= COUNT_TOLERANCE - EDGE_SLACK and side * residual >= edge):
        faults.append("not_at_edge")
    cocotb.log.info(f"{name}: band {kept_band} dac {kept_dac} counts {kept_count:.3f} "
                    f"({away:+.3f} from {TARGET_COUNT}), far end {ppm:+g} ppm, residual "
                    f"{100 * residual:+.4f} %")

    # tracking, watched for a fixed count of win_clk periods
    tracked = len(trace)
    for _ in range(SETTLE_PERIODS):
        await RisingEdge(lane.dut.win_clk)
    sampler.cancel()
    status = await lane.status()
    counts = await lane.read(STEPS)
    up, down = counts & 0xFF, counts >> 8

    # settled once v_int stays near its mean over the last quarter, within the first half
    closed = next((index for index, (_, cdr_en, _, _) in enumerate(trace) if cdr_en), None)
    watched = [v for _, _, _, v in trace[tracked:]]
    tail = watched[-(len(watched) // 4):]
    final = sum(tail) / len(tail)
    begun = len(trace) if closed is None else closed
    outside = [index for index in range(begun, len(trace))
               if abs(trace[index][3] - final) > SETTLED_V]
    settled = outside[-1] + 1 if outside else begun
    settle_us = -1.0
    if closed is not None and settled < len(trace):
        settle_us = trace[settled][0] - trace[closed][0]
    if closed is None or settled > tracked + len(watched) // 2:
        faults.append("not_settled")
    if not all(vref_lo <= v <= vref_hi for v in watched):
        faults.append("v_int_outside")
    if up or down or any(dac != kept_dac for _, _, dac, _ in trace[tracked:]):
        faults.append("centring_steps")
    if status.dac_limit:
        faults.append("dac_limit")
    if status.state != TRACK or not status.locked:
        faults.append("left_track")
    report(name, not faults, faults=",".join(faults) or "none", ring_scale=scale,
           band=kept_band, dac=kept_dac, kept_count=kept_count, counts_away=away,
           residual_pct=100 * residual,
           v_int_expected=vref_mid - residual / params["ring"]["k_int_per_v"],
           v_int=final, v_int_min=min(watched), v_int_max=max(watched), settle_us=settle_us,
           watch_us=trace[-1][0] - trace[tracked][0], steps_up=up, steps_down=down,
           state=status.state, lock_time_us=took)


@cocotb.test()
async def residual_at_acceptance_edge(dut):
    lane = Lane(dut, None)
    for ppm in (PPM, -PPM):
        await edge_case(lane, f"residual_edge_{sign_name(ppm)}_1000ppm", ppm)
