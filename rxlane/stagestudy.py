"""Ring stage variants for the current-gain study: split tails, tail slices, gated bias lines."""

import math
import re
from pathlib import Path

from rxlane import ringsweep, spice

DEVICE = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
          "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
          "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")

# split tails, slices of about 1.3 % of each tail, latch tails mirrored from ictl
BASE = dict(wpt=40, lpt=0.35, wnt=12, lnt=0.15, wcp=22, wcn=14, wlpt=10, wlnt=3, wlp=5, wln=2.5,
            wd=3.0, wpm=2.0, wpd=6.8, wps=0.52, lps=0.35, wns=0.42, lns=0.4, wtg=4.0,
            wire_ff=0.0, latch_ua=0.0, tail_n='nfet_01v8')

VARIANTS = {
    'split': {},
    'split_fixed_latch': dict(latch_ua=300.0),
    'split_fixed_latch_wide_p': dict(latch_ua=300.0, wcp=33),
    # twice the cores and 2.5 times the tails, with 50 fF a node of wiring
    'scaled_wired': dict(latch_ua=750.0, wcp=66, wcn=28, wnt=30, wpt=100, wlpt=25, wlnt=7.5,
                         wlp=10, wln=5, wps=1.3, lns=0.16, wire_ff=50.0),
    # p tails twice as wide at the same current, so their saturation voltage falls
    'wide_p_tails': dict(latch_ua=300.0, wcp=33, wpt=80, wpd=13.6, wlpt=20, wps=1.04),
    # the same with a quarter more tail current and smaller slices
    'wide_p_tails_more_current': dict(latch_ua=300.0, wcp=33, wpt=100, wpd=13.6, wlpt=25, wps=1.3,
                                      wnt=15, lns=0.32, wlnt=3.75),
    # standard-threshold p cores at the shortest length: less gate for the same drive
    'std_p_cores': dict(latch_ua=300.0, core_p='pfet_01v8', wcp=24, lcp=0.15),
    # best of a random search over eight sizes with 50 fF of wiring a node: lvt and standard
    # p cores side by side, wide p tails, the latch on a fixed 780 uA
    'searched': dict(latch_ua=780.0, core_p='pfet_01v8', lcp=0.15, wcp=5.6, wcp_lvt=30.8,
                     wcn=18.2, wnt=18.1, wpt=160, wpd=13.6, wlpt=20, wlp=8.4, wln=2.4, wps=1.04,
                     wire_ff=50.0),
    # n tails and their mirrors at 0.49 um, so the n side's current moves less with its drain
    'long_n_tails': dict(latch_ua=527.0, core_p='pfet_01v8', lcp=0.15, wcp=5.5, wcp_lvt=27.3,
                         wcn=13.7, wnt=54.7, lnt=0.49, wd=9.8, wpm=6.53, wpt=160, wpd=13.6,
                         wlpt=20, wlp=10.7, wln=2.4, wlnt=10.0, wps=1.04, wire_ff=50.0),
    # the same with its tails, mirrors and slices in fingers of one slice each
    'long_n_tails_fingered': dict(latch_ua=527.0, core_p='pfet_01v8', lcp=0.15, wcp=5.5,
                                  wcp_lvt=27.3, wcn=13.7, wnt=54.4, nnt=80, lnt=0.49, wns=0.68,
                                  lns=0.49, wpt=160, npt=80, wps=2.0, wd=9.52, nd=14, wpm=6.8,
                                  npm=10, wpd=14, npd=7, wlpt=20, nlpt=10, wlp=10.7, wln=2.4,
                                  wlnt=10.2, nlnt=15, wire_ff=50.0),
    # the same as long_n_tails with low-threshold n tails and mirrors
    'long_n_tails_lvt': dict(latch_ua=527.0, core_p='pfet_01v8', lcp=0.15, wcp=5.5, wcp_lvt=27.3,
                             wcn=13.7, wnt=54.7, lnt=0.49, wd=9.8, wpm=6.53, wpt=160, wpd=13.6,
                             wlpt=20, wlp=10.7, wln=2.4, wlnt=10.0, wps=1.04, wire_ff=50.0,
                             tail_n='nfet_01v8_lvt'),
    # two stages of a quarter period each at half the current, the latch mirrored from ictl
    'two_stage': dict(stages=2, core_p='pfet_01v8', lcp=0.15, wcp=3.7, wcp_lvt=18.0, wcn=9.1,
                      wnt=27.3, lnt=0.49, wd=9.8, wpm=6.53, wpt=80, wpd=13.6, wlpt=40, wlp=10.7,
                      wln=2.4, wlnt=20.0, wps=0.52, wire_ff=50.0),
    # tails of fingers equal to one slice each
    'fingered': dict(latch_ua=750.0, wcp=66, wcn=28, wnt=30.24, nnt=72, wpt=98.8, npt=76,
                     wlpt=25, wlnt=7.5, wlp=10, wln=5, wps=1.3, wns=0.42, lns=0.15, wire_ff=50.0),
}

PROP_A = 4e-6
SUPPLY_STEP = 0.05
STATES = {'idle': (0, 0, 0, 0), 'late': (0, 1, 0, 1)}
CONTROLS = ('vre', 'vrl', 'vre2', 'vrl2')


def tails(p):
    """The A half's p and n tail of stage 1, as the ring sweep probes them."""
    return [('p', 'x1.xpta.msky130_fd_pr__pfet_01v8_lvt'),
            ('n', f"x1.xnta.msky130_fd_pr__{p['tail_n']}")]


def fet(name, drain, gate, source, bulk, model, width, length, fingers=1):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length} W={width} "
            f"nf={fingers} {DEVICE}")


def stage(p):
    lines = [".subckt stage in_a in_b out_a out_b nb pb nbl nbe pbl pbe nl pl set_a clr_a set_b "
             "clr_b vdd vss"]
    tail_n = p['tail_n']
    for half, vin, vout in (('a', 'in_a', 'out_a'), ('b', 'in_b', 'out_b')):
        tp, tn = 'tp' + half, 'tn' + half
        lines += [fet('pt' + half, tp, 'pb', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wpt'], p['lpt'],
                      p.get('npt', 1)),
                  fet('nt' + half, tn, 'nb', 'vss', 'vss', tail_n, p['wnt'], p['lnt'],
                      p.get('nnt', 1)),
                  fet('pl' + half, tp, 'pbl', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wps'], p['lps']),
                  fet('pe' + half, tp, 'pbe', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wps'], p['lps']),
                  fet('nl' + half, tn, 'nbl', 'vss', 'vss', tail_n, p['wns'], p['lns']),
                  fet('ne' + half, tn, 'nbe', 'vss', 'vss', tail_n, p['wns'], p['lns']),
                  fet('cp' + half, vout, vin, tp, 'vdd', p.get('core_p', 'pfet_01v8_lvt'), p['wcp'],
                      p.get('lcp', 0.35)),
                  fet('cn' + half, vout, vin, tn, 'vss', 'nfet_01v8_lvt', p['wcn'], 0.15)]
        if p.get('wcp_lvt'):
            lines.append(fet('cq' + half, vout, vin, tp, 'vdd', 'pfet_01v8_lvt', p['wcp_lvt'], 0.35))
        if p['wire_ff']:
            lines.append(f"cw{half} {vout} vss {p['wire_ff']}f")
    lines += [fet('lpt', 'lp', 'pl', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wlpt'], p['lpt'],
                  p.get('nlpt', 1)),
              fet('lnt', 'ln', 'nl', 'vss', 'vss', 'nfet_01v8', p['wlnt'], p['lnt'], p.get('nlnt', 1)),
              fet('l1', 'out_a', 'out_b', 'lp', 'vdd', 'pfet_01v8_lvt', p['wlp'], 0.35),
              fet('l2', 'out_a', 'out_b', 'ln', 'vss', 'nfet_01v8_lvt', p['wln'], 0.15),
              fet('l3', 'out_b', 'out_a', 'lp', 'vdd', 'pfet_01v8_lvt', p['wlp'], 0.35),
              fet('l4', 'out_b', 'out_a', 'ln', 'vss', 'nfet_01v8_lvt', p['wln'], 0.15),
              fet('s1', 'out_a', 'set_a', 'vdd', 'vdd', 'pfet_01v8', 0.84, 0.15),
              fet('s2', 'out_a', 'clr_a', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15),
              fet('s3', 'out_b', 'set_b', 'vdd', 'vdd', 'pfet_01v8', 0.84, 0.15),
              fet('s4', 'out_b', 'clr_b', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15), ".ends"]
    return lines


def switches(p):
    """Line switches: a low-threshold pass gate from the bias, and a clamp to the rail."""
    width = p['wtg']
    lines = []
    for kind, clamp in (('n', fet('k', 'out', 'on_n', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15)),
                        ('p', fet('k', 'out', 'on', 'vdd', 'vdd', 'pfet_01v8', 0.84, 0.15))):
        lines += [f".subckt switch_{kind} src out on on_n vdd vss",
                  fet('tn', 'src', 'on', 'out', 'vss', 'nfet_01v8_lvt', width, 0.15),
                  fet('tp', 'src', 'on_n', 'out', 'vdd', 'pfet_01v8_lvt', width, 0.35),
                  clamp, ".ends"]
    lines += [".subckt inverter a y vdd vss",
              fet('p', 'y', 'a', 'vdd', 'vdd', 'pfet_01v8', 1.0, 0.15),
              fet('n', 'y', 'a', 'vss', 'vss', 'nfet_01v8', 0.5, 0.15), ".ends"]
    return lines


def ring(p):
    """The variant ring; its ports are the drawn ring's and the detector's four outputs."""
    lines = stage(p) + switches(p)
    tail_n = p['tail_n']
    lines += [".subckt ring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n early late "
              "early2 late2 vdd vss",
              fet('d', 'ictl', 'ictl', 'vss', 'vss', tail_n, p['wd'], p['lnt'], p.get('nd', 1)),
              fet('pm', 'pbias', 'ictl', 'vss', 'vss', tail_n, p['wpm'], p['lnt'], p.get('npm', 1)),
              fet('pd', 'pbias', 'pbias', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wpd'], p['lpt'],
                  p.get('npd', 1))]
    for source, out in (('rst_n', 'rst'), ('rst', 'run'), ('late', 'late_n'), ('early', 'early_n'),
                        ('late2', 'late2_n'), ('early2', 'early2_n')):
        lines.append(f"xi{out} {source} {out} vdd vss inverter")
    if p['latch_ua']:
        lines += [f"ilatch vdd nfix {p['latch_ua']}u",
                  fet('fd', 'nfix', 'nfix', 'vss', 'vss', 'nfet_01v8', p['wd'], p['lnt'],
                      p.get('nd', 1)),
                  fet('fm', 'pfix', 'nfix', 'vss', 'vss', 'nfet_01v8', p['wpm'], p['lnt'],
                      p.get('npm', 1)),
                  fet('fp', 'pfix', 'pfix', 'vdd', 'vdd', 'pfet_01v8_lvt', p['wpd'], p['lpt'],
                      p.get('npd', 1))]
        latch_n, latch_p = 'nfix', 'pfix'
    else:
        latch_n, latch_p = 'ictl', 'pbias'
    # stages 0 and 3 are gated through their bias lines and take pair 1, stages 1 and 2 pair 2
    lines += [f"xgn ictl nbg run rst vdd vss switch_n", f"xgp pbias pbg run rst vdd vss switch_p",
              f"xgln {latch_n} nlg run rst vdd vss switch_n",
              f"xglp {latch_p} plg run rst vdd vss switch_p"]
    for pair, (n_src, p_src) in (('1', ('nbg', 'pbg')), ('2', ('ictl', 'pbias'))):
        late, early = 'late' + ('' if pair == '1' else '2'), 'early' + ('' if pair == '1' else '2')
        lines += [f"xl{pair}n {n_src} nbl{pair} {late} {late}_n vdd vss switch_n",
                  f"xe{pair}n {n_src} nbe{pair} {early}_n {early} vdd vss switch_n",
                  f"xl{pair}p {p_src} pbl{pair} {late} {late}_n vdd vss switch_p",
                  f"xe{pair}p {p_src} pbe{pair} {early}_n {early} vdd vss switch_p"]
    gated = f"nbg pbg nbl1 nbe1 pbl1 pbe1 nlg plg"
    free = f"ictl pbias nbl2 nbe2 pbl2 pbe2 {latch_n} {latch_p}"
    if p.get('stages', 4) == 2:
        # two stages of a quarter period each; the second stage's A output is ck270
        lines += [f"x0 ck90 ck270 ck0 ck180 {gated} rst_n vss vdd rst vdd vss stage",
                  f"x1 ck0 ck180 ck270 ck90 {free} vdd vss vdd vss vdd vss stage"]
    else:
        lines += [f"x0 nb3 na3 ck0 ck180 {gated} rst_n vss vdd rst vdd vss stage",
                  f"x1 ck0 ck180 na1 nb1 {free} vdd vss vdd vss vdd vss stage",
                  f"x2 na1 nb1 ck90 ck270 {free} vdd vss vdd vss vdd vss stage",
                  f"x3 ck90 ck270 na3 nb3 {gated} vdd rst rst_n vss vdd vss stage"]
    for index, node in enumerate(('ck0', 'ck90', 'ck180', 'ck270')):
        for bit in range(4):
            units = 2 ** bit
            lines += [f"XC{index}{bit} {node} m{index}{bit} sky130_fd_pr__cap_mim_m3_1 W=2 L=2 "
                      f"MF={units} m={units}",
                      fet(f'b{index}{bit}', f'm{index}{bit}', f'band{bit}', 'vss', 'vss', 'nfet_01v8',
                          0.5 * units, 0.15)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def without_ring(text):
    """The lane's cells less its ring subcircuit."""
    found = re.search(r'^\.subckt\s+ring\s.*?^\.ends[^\n]*\n', text, re.M | re.S | re.I)
    if found is None:
        raise ValueError('the netlist holds no ring subcircuit')
    return text[:found.start()] + text[found.end():]


def points(band, dac):
    return [dict(band=band, dac=dac), dict(band=band, dac=dac, iprop=PROP_A),
            dict(band=band, dac=dac, dvdd=SUPPLY_STEP), dict(band=band, dac=dac, state='late')]


def deck(header, netlist, vdd, runs, tstop_ns, tmax_ps, probed=()):
    """The ring sweep's deck with the detector outputs driven from sources, one level a run."""
    text = ringsweep.point_deck(header, netlist, vdd, runs, tstop_ns, tmax_ps=tmax_ps,
                                tails=list(probed))
    text = text.replace('rst_n vdd 0 ring', 'rst_n re rl re2 rl2 vdd 0 ring')
    text = text.replace('iprop vdd ictl dc 0',
                        'iprop vdd ictl dc 0\n' + '\n'.join(f'{name} {name[1:]} 0 dc 0'
                                                             for name in CONTROLS))
    out, index = [], 0
    for line in text.split('\n'):
        if line.startswith('tran '):
            level = vdd + runs[index].get('dvdd', 0.0)
            out += [f'alter {name} dc={level * on:.4f}'
                    for name, on in zip(CONTROLS, STATES[runs[index].get('state', 'idle')])]
            index += 1
        out.append(line)
    if index != len(runs):
        raise ValueError('one transient per run')
    return '\n'.join(out)


def figures(found):
    """Frequency, current gain, pushing and slice step from the results of points()."""
    base, prop, supply, late = found
    if any(result['freq'] is None for result in found):
        raise ValueError('the ring stopped')
    if not base['ictl'] > 0:
        raise ValueError('no current into ictl')
    return {'freq_mhz': base['freq'] / 1e6,
            'current_gain': math.log(prop['freq'] / base['freq']) / math.log1p(PROP_A / base['ictl']),
            'pushing_pct_per_v': 100.0 * (supply['freq'] / base['freq'] - 1.0) / SUPPLY_STEP,
            'slice_step_pct': 100.0 * (late['freq'] / base['freq'] - 1.0),
            'supply_ma': base['supply'] * 1e3,
            'tail_p_saturated_pct': 100.0 * base['charge']['p'],
            'tail_n_saturated_pct': 100.0 * base['charge']['n']}


def run(header, cells, workdir, vdd, variant, band=5, dac=32, settle_ns=50.0, tstop_ns=60.0):
    """One variant at one point; returns figures()."""
    params = dict(BASE, **VARIANTS[variant])
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / 'cells.spice'
    netlist.write_text(without_ring(Path(cells).read_text()) + ring(params))
    runs = points(band, dac)
    probed = tails(params)
    text = deck(str(header), str(netlist), vdd, runs, tstop_ns, 20.0, probed)
    probes = ' '.join(f'@m.xring.{device}[id]' for _, device in probed)
    text = text.replace('save v(ck0)', f'save {probes} v(ck0)', 1)
    text = text.replace('wrdata point0.txt ', f'wrdata point0.txt {probes} ', 1)
    (workdir / 'study.sp').write_text(text)
    spice.run(workdir / 'study.sp', workdir)
    found = []
    for index, point in enumerate(runs):
        table = spice.read_table(workdir / f'point{index}.txt', ['time', 'v(ck0)', 'i(vdd)',
                                                                 'i(vsense)'])
        time = table['time']
        level = vdd + point.get('dvdd', 0.0)
        start = settle_ns * 1e-9
        result = {'freq': ringsweep.frequency(time, table['v(ck0)'], level / 2, start, 2),
                  'ictl': ringsweep.window_mean(time, table['i(vsense)'], start),
                  'supply': -ringsweep.window_mean(time, table['i(vdd)'], start)}
        if index == 0:
            result['charge'] = ringsweep.saturated_fractions(time, table, probed, start,
                                                             by_charge=True)
        found.append(result)
    return figures(found)
