"""Cases of the logic bench: rx_logic around the lane model."""

import os

import cocotb
from cocotb.triggers import RisingEdge

import harness
from harness import (ACQ_DAC, ACQ_FAILED, BAND, CTLE, DAC, ERROR, HOLD, IDLE, LOCKED,
                     RELOCK, RELOCK_TIMEOUT, STATUS, STEPS, TRACK, Lane, LimitReached, Status,
                     load_params, now_us, report, value_or)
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


def controls(lane):
    """(cdr_en, int_hold) as the lane sees them."""
    return value_or(lane.dut.cdr_en, -1), value_or(lane.dut.int_hold, -1)


def far_end_ring_hz(ppm):
    return TARGET_HZ * (1 + ppm * 1e-6)


def sign_name(ppm):
    return "plus" if ppm > 0 else "minus"


# normal lock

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
            await lane.begin(lane_model(params, ppm=ppm, ring_scale=scale))
            try:
                status, took = await lane.start_and_wait(LOCK_LIMIT_US)
            except LimitReached as error:
                report(name, False, ring_scale=scale, reason=error)
                continue
            kept_band, kept_dac = await lane.read(BAND), await lane.read(ACQ_DAC)
            residual = ring_hz(params, kept_band, kept_dac, scale) / far_end_ring_hz(ppm) - 1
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
    try:
        status, _ = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error)
        return
    if status.state != TRACK:
        report(name, False, reason="no_lock", state=status.state, result=status.result)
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
    try:
        status, _ = await lane.start_and_wait(LOCK_LIMIT_US)
    except LimitReached as error:
        report(name, False, reason=error)
        return
    if status.state != TRACK:
        report(name, False, reason="no_lock", state=status.state, result=status.result)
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
