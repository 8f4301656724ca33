#!/usr/bin/env python3
"""Transistor lane at one corner: PRBS7 from the far end to 40-bit words."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import drivers, prbs, spice  # noqa: E402
from rxlane.capture import energy, sample_words, sent_bits_at  # noqa: E402
from rxlane.inventory import describe, ideal_parts, inventory  # noqa: E402
from rxlane.dither import dither_uipp, rising_edges  # noqa: E402
from rxlane.eye import eye_opening, plot_eye  # noqa: E402
from rxlane.rtl import run_datapath  # noqa: E402
from rxlane import ringsweep  # noqa: E402
from rxlane.ctlepick import pick_ctle  # noqa: E402

BITS = 360
UI = drivers.UI
SETTLE_BITS = 80
VTERM = 1.2
VREF_MID = 0.9
VREF_HI = 1.1
VREF_LO = 0.7
VREF_IR = 0.2275
IBIAS = 20e-6

# aggressor sequences are the victim's PRBS7 at these lags, launched half a UI late
LAG_LEFT = 42
LAG_RIGHT = 85
VICTIM_STATE = 0x7F
AGGRESSOR_OFFSET_UI = 0.5

# control sequence
T_RESET = 2e-9
T_HOLD = 6e-9

PROBES = ["v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.ckb0)", "v(xlane.ckb180)",
          "v(clk_word)"] + [f"v(dout{bit})" for bit in range(8)] + [
          "v(xlane.v_int)", "i(vdd_supply)", "i(vterm_supply)", "i(vir_supply)",
          "i(vmid_supply)", "i(vhi_supply)", "i(vlo_supply)"]


class Log:
    def __init__(self, path):
        self.handle = open(path, "w")

    def __call__(self, text):
        self.handle.write(text + "\n")
        self.handle.flush()
        sys.stderr.write(text + "\n")


def environment():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / "lane")
    workdir.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "workdir": workdir,
        "corner": os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
    }


def sequences():
    """Victim and aggressor bits; the aggressors are other shifts of the same PRBS7."""
    victim = prbs.prbs7(BITS, VICTIM_STATE)
    period = prbs.prbs7(127 + BITS, VICTIM_STATE)
    left = np.array([period[(index + LAG_LEFT) % 127] for index in range(BITS)])
    right = np.array([period[(index + LAG_RIGHT) % 127] for index in range(BITS)])
    return victim, left, right


def driver_lines(name, bits, delay):
    plus = drivers.nrz_pwl(bits, swing=1.0, common=VTERM, delay=delay)
    minus = drivers.nrz_pwl(1 - np.asarray(bits), swing=1.0, common=VTERM, delay=delay)
    return "\n".join([
        f"v{name}p src_{name}p 0 {drivers.pwl_text(plus)}",
        f"v{name}n src_{name}n 0 {drivers.pwl_text(minus)}",
        f"r{name}p src_{name}p tx_{name}p 50",
        f"r{name}n src_{name}n tx_{name}n 50",
    ])


def code_sources(prefix, value, width, vdd):
    return "\n".join(
        f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
        for bit in range(width))


def step_source(name, node, vdd, at, rising=True):
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"{name} {node} 0 PWL(0 {low} {at:.3e} {low} {at + 100e-12:.3e} {high})"


def write_deck(env, codes, victim, left, right):
    vdd = env["vdd"]
    stop = BITS * UI
    offset = AGGRESSOR_OFFSET_UI * UI
    deck = env["workdir"] / "lane.sp"
    text = f"""* receive lane, PRBS7 through channel and pads, {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/spice/deser.sp
.include {ROOT}/spice/cdr.sp
.include {ROOT}/spice/lane.sp
.include {ROOT}/channel/channel.sp
.option num_threads=1 klu

* supplies and references
vdd_supply vdd 0 {vdd}
vterm_supply vterm 0 {VTERM}
vmid_supply vref_mid 0 {VREF_MID}
vhi_supply vref_hi 0 {VREF_HI}
vlo_supply vref_lo 0 {VREF_LO}
vir_supply vref_ir 0 {VREF_IR}
ibias_supply vdd ibias DC {IBIAS}

* codes and control
{code_sources('ctle', codes['ctle'], 3, vdd)}
{code_sources('band', codes['band'], 4, vdd)}
{code_sources('dac', codes['dac'], 6, vdd)}
{step_source('vrst', 'rst_n', vdd, T_RESET)}
{step_source('vhold', 'int_hold', vdd, T_HOLD, rising=False)}
{step_source('vcdr', 'cdr_en', vdd, T_HOLD)}
vwin win_clk_src 0 PULSE(0 {vdd} 20n 200p 200p 15.8n 32n)
rwin win_clk_src win_clk 100

* far end and aggressors behind 50 ohm per side
{driver_lines('v', victim, 0.0)}
{driver_lines('l', left, offset)}
{driver_lines('r', right, offset)}

xch tx_lp tx_ln tx_vp tx_vn tx_rp tx_rn rx_lp rx_ln rx_vp rx_vn rx_rp rx_rn channel
* aggressor far ends: matched loads
rload_lp rx_lp vterm 50
rload_ln rx_ln vterm 50
rload_rp rx_rp vterm 50
rload_rn rx_rn vterm 50

xlane rx_vp rx_vn ibias vterm vref_mid vref_hi vref_lo vref_ir ctle2 ctle1 ctle0
+ band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 cdr_en int_hold rst_n
+ win_clk win_hi win_lo dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk_word
+ vdd 0 lane

.ic v(xlane.v_int)={VREF_MID}
.save {' '.join(PROBES)}
.tran 5p {stop:.4e} 0 10p
.control
run
linearize
set wr_singlescale
set wr_vecnames
wrdata lane.txt {' '.join(PROBES)}
.endc
.end
"""
    deck.write_text(text)
    return deck


def supply_powers(table, vdd):
    """Power drawn from every supply and reference of the lane; ibias is fed from vdd."""
    sources = {"vdd_supply": vdd, "vterm_supply": VTERM, "vir_supply": VREF_IR,
               "vmid_supply": VREF_MID, "vhi_supply": VREF_HI, "vlo_supply": VREF_LO}
    powers = [-table[f"i({name})"] * volts for name, volts in sources.items()]
    return powers


def pick_codes(env, log):
    """Band and DAC for 625 MHz: every band at mid code, then the nearest three in full."""
    workdir = env["workdir"] / "ringsweep"
    mids = [{"band": band, "dac": ringsweep.DAC_POINTS[1]} for band in ringsweep.BANDS]
    found = ringsweep.measure_points(env["header"], env["netlist"], workdir, env["vdd"], mids,
                                     deck_name="bands.sp")
    nearest = min(range(len(mids)), key=lambda index: abs(found[index]["freq"] - ringsweep.TARGET_HZ))
    bands = [band for band in (nearest - 1, nearest, nearest + 1) if band in ringsweep.BANDS]
    result = ringsweep.sweep(env["header"], env["netlist"], workdir, env["vdd"], bands=bands)
    for band in bands:
        log(f"ring band {band}: " + ", ".join(
            f"dac {code} {freq / 1e6:.1f} MHz" for code, freq in zip(ringsweep.DAC_POINTS,
                                                                  result["table"][band])))
    # the search's interpolated code can sit a step or two off: measure around it
    band, guess = result["band"], result["dac"]
    codes = [code for code in range(guess - 2, guess + 3) if 0 <= code <= 63]
    points = [{"band": band, "dac": code} for code in codes]
    found = ringsweep.measure_points(env["header"], env["netlist"], workdir, env["vdd"], points,
                                     tstop_ns=16.0, settle_ns=6.0, periods=5, deck_name="refine.sp")
    errors = {code: found[index]["freq"] / ringsweep.TARGET_HZ - 1
              for index, code in enumerate(codes)}
    dac = min(errors, key=lambda code: abs(errors[code]))
    log("ring band {}: ".format(band) + ", ".join(
        f"dac {code} {100 * errors[code]:+.2f} %" for code in codes))
    figures = result["figures"]
    log(f"ring: band {band} dac {dac}, {100 * errors[dac]:+.2f} % from 625 MHz, band margin "
        f"{figures['margin_pct']:.2f} %, range {figures['range_pct']:.2f} %")
    return {"band": band, "dac": dac}


def main():
    env = environment()
    log = Log(env["workdir"] / "lane_summary.log")
    log(f"corner {env['corner']}, vdd {env['vdd']} V, header {env['header']}")
    lane_text = "\n".join([env["netlist"].read_text()] + [
        (ROOT / "spice" / name).read_text() for name in ("deser.sp", "cdr.sp", "lane.sp")])
    blocks = inventory(lane_text)
    log("blocks of the lane, by what they contain:")
    for line in describe(blocks):
        log("  " + line)
    ideal = ideal_parts(blocks)
    if ideal:
        raise ValueError(f"ideal or behavioural parts in the lane: {ideal}")

    ring = pick_codes(env, log)
    ctle = pick_ctle(env["header"], env["netlist"], env["workdir"] / "ctlepick", env["vdd"],
                     VREF_IR, log=log)
    codes = {"band": ring["band"], "dac": ring["dac"], "ctle": ctle["code"]}
    log(f"codes: band {codes['band']} and dac {codes['dac']} from a ring sweep at this "
        f"corner, ctle {codes['ctle']} from the channel and CTLE responses; "
        f"v_int preset to {VREF_MID} V by int_hold until {T_HOLD * 1e9:.0f} ns")

    victim, left, right = sequences()
    log(f"drivers: 1.0 Vppd behind 50 ohm per side, 100 ps edges; victim PRBS7 from state "
        f"0x{VICTIM_STATE:02X}, aggressors the same sequence {LAG_LEFT} and {LAG_RIGHT} bits on, "
        f"launched {AGGRESSOR_OFFSET_UI} UI after the victim")
    deck = write_deck(env, codes, victim, left, right)
    spice.run(deck, env["workdir"])
    table = spice.read_table(env["workdir"] / "lane.txt", ["time"] + PROBES)
    log(f"transistor lane: {BITS} bits simulated")

    edges, words = sample_words(table["time"], table["v(clk_word)"],
                                [table[f"v(dout{bit})"] for bit in range(8)], env["vdd"] / 2)
    words40 = run_datapath(words, env["workdir"] / "rtl")
    result = prbs.compare_words(words40, victim, first_bit=SETTLE_BITS)
    log(f"alignment: {result}")

    delay = ctle["delay"]
    first, last = result["first_sent_bit"], result["last_sent_bit"]
    start, stop = first * UI + delay, (last + 1) * UI + delay
    data_clock = np.sort(np.concatenate([
        rising_edges(table["time"], table["v(xlane.ckb0)"], env["vdd"] / 2),
        rising_edges(table["time"], table["v(xlane.ckb180)"], env["vdd"] / 2)]))
    in_window = data_clock[(data_clock >= start) & (data_clock <= stop)]
    vint = np.interp([start, stop], table["time"], table["v(xlane.v_int)"])
    log(f"recovered clock: the slicers are clocked by the ring through the clock buffers; "
        f"mean data-clock spacing {np.mean(np.diff(in_window)) * 1e12:.1f} ps over the "
        f"compared bits, v_int {vint[0]:.3f} V to {vint[1]:.3f} V")
    differential = table["v(xlane.eqp)"] - table["v(xlane.eqn)"]
    decisions = (np.interp(in_window, table["time"], differential) > 0).astype(int)
    expected = sent_bits_at(in_window, decisions, victim, delay + (UI + drivers.EDGE) / 2, UI)
    eye = eye_opening(table["time"], differential, in_window, bits=expected)
    plot_eye(eye, env["workdir"] / "eye.png",
             title=f"Slicer input, {env['corner']}, transistors, {result['bits']} bits")
    ring_edges = rising_edges(table["time"], table["v(xlane.ckb0)"], env["vdd"] / 2)
    ring_edges = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    joules = energy(table["time"], supply_powers(table, env["vdd"]), start, stop)
    bits_in_window = (stop - start) / UI

    quiet = min(drivers.transitions(left[first:last + 1]),
                drivers.transitions(right[first:last + 1]))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    log(f"CPU {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s, simulations included")

    print(f"errors = {result['errors']}")
    print(f"bits_compared = {result['bits']}")
    print(f"aggressor_transitions = {quiet}")
    print(f"eye_height_mv = {eye['height_mv']:.1f}")
    print(f"eye_width_ui = {eye['width_ui']:.3f}")
    print(f"energy_pj_per_bit = {joules / bits_in_window * 1e12:.2f}")
    print(f"dither_uipp = {dither_uipp(ring_edges):.3f}")
    print(f"ctle_code = {codes['ctle']}")
    print(f"band_code = {codes['band']}")
    print(f"dac_code = {codes['dac']}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
