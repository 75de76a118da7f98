#!/usr/bin/env python3
"""Per-cycle coefficients, settling, quantizer threshold and supply coupling of anosdm from short transients."""
import sys
from pathlib import Path

import numpy as np

import command
from loopgain import (REFERENCES, ROOT, BenchError, logical_lines, read_real, run_ngspice,
                      subckt_spans, tokens)

PERIOD = 1 / 5.12e6
REFERENCE = 0.8                                  # V differential, one unit of u, x1, x2 and y
LEAVES = ('anosdm_bias', 'anosdm_clockgen', 'anosdm_comparator', 'anosdm_dacctl',
          'anosdm_ota1', 'anosdm_ota2')
PARENTS = ('anosdm_int1', 'anosdm_int2')

# DECISION SEQUENCE
# Cycle by cycle, u and y as int1 integrates them in ph2 (y also drives int2 in the ph1 before).
# x1 starts at -0.8 and x2 at +0.5, where u = y = -1 holds both still. Cycle 5 puts u = y = +1,
# which leaves x1 alone and moves x2 by b x1 - c = -1.0, to -0.5. Cycle 9 steps the input to
# +0.5 against y = -1, the largest step of x1 in use, and cycle 10 integrates it into x2.
STARTUP = 2
QUIET = (2, 3, 4, 6, 7, 8)
FLIP = 5
STEP = 9
LAST = 10
INPUT = [-1, -1, -1, -1, -1, 1, -1, -1, -1, 0.5, -1]
DECISION = [-1, -1, -1, -1, -1, 1, -1, -1, -1, -1, -1]
X1_START = -0.8
X2_START = 0.5
SWING = 1.2                                      # largest state the OTAs hold linearly

# SETTLING
TAIL_TOP = 2e-2                                  # of the step, where the tail fit starts
TAIL_BOTTOM = 5e-4                               # and ends; also the settling tolerance
SAMPLE_LEAD = 1e-9                               # states read this long before a phase falls
X2_READ = 40e-9                                  # and x2 this long after ph2 rises
SLEW_SPAN = 1e-9                                 # dV/dt taken over this span
GRID = 0.05e-9                                   # resampling of a step
# Limits of 0.2, 0.5 and 1 ns give a1, g and the offset within reltol of each other.
MAX_STEP = 1e-9

# SUPPLY RIPPLE
# The same cycles run with a ripple on vdd and with the ripple inverted. u steps by +-0.5 in pairs
# and y alternates, so ripple times 1, u and y fall on f, fs/4 +- f and fs/2 +- f, and the states
# stay within -0.25 to +0.4. The record holds one period of the ripple, 427 kHz.
RIPPLE_INPUT = (0.5, 0.5, -0.5, -0.5)
RIPPLE_DECISION = (1, -1, 1, -1)
RIPPLE_X1_START = 0.0
RIPPLE_X2_START = 0.25
RIPPLE_WARMUP = 1                                # cycles before the record
RIPPLE_RECORD = 12                               # cycles, whole periods of the pattern and the ripple
RIPPLE_PERIODS = 1
RIPPLE_V = 0.05                                  # V peak on vdd
RESOLUTION_SIGMAS = 3
SUPPLY_TERMS = ('add1', 'a1', 'dac', 'add2', 'b', 'c')

# COMPARATOR SEARCH
SEARCH_RANGE = 0.2                               # V either side of zero
SEARCH_STEPS = 15                                # halvings, to 12 uV at first
HYSTERESIS_RANGE = 2e-3                          # V either side of the first threshold
PRESET = 0.4                                     # V differential for the first decision
COMPARATOR_RELTOL = 1e-5


def supply_network(ripple_v=0.0, ripple_hz=0.0):
    source = 'vsup vsup 0 {supply}'
    if ripple_v:
        source = f'vsup vsup 0 dc {{supply}} sin({{supply}} {ripple_v:g} {ripple_hz:.9g} 0 0 0)'
    return [
        '* SUPPLY',
        '* 1 nH of bond wire and 0.5 ohm, 2 nF of decoupling on the board',
        '.param supply={vdd}',
        source,
        'rsup vsup vs1 0.5',
        'lsup vs1 vdd 1n',
        'cdec vdd 0 2n',
    ]


def clock_source():
    return [
        '* CLOCK, 5.12 MHZ, PH1 WHILE HIGH',
        '.param per={1/5.12e6}',
        'vclk vclk 0 pulse({supply} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})',
        'rclk vclk clk 50',
    ]


def top_level_loads(nets):
    """Wire capacitors of anosdm on the given nets, renamed to the deck's."""
    text = (ROOT / 'analog' / 'anosdm.spice').read_text()
    lines = logical_lines(text)
    spans = subckt_spans(lines)
    if 'anosdm' not in spans:
        raise BenchError('analog/anosdm.spice defines no anosdm')
    start, end = spans['anosdm']
    loads = []
    for line in lines[start + 1:end]:
        words = tokens(line)
        if not words or words[0][0].lower() != 'c':
            continue
        net, other = words[1].lower(), words[2].lower()
        if net in nets and other == 'vss':
            loads.append(f'{words[0]}_top {nets[net]} 0 {words[3]}')
    if len(loads) < len(nets):
        raise BenchError(f'anosdm has wire loads on only {len(loads)} of {len(nets)} nets')
    return loads


def check_cells(netlist):
    defined = set(subckt_spans(logical_lines(Path(netlist).read_text())))
    missing = [cell for cell in LEAVES if cell not in defined]
    if missing:
        raise BenchError(f'the netlist lacks {", ".join(missing)}')
    return [str(ROOT / 'analog' / f'{cell}.spice') for cell in PARENTS]


# INTEGRATOR DECK

def integrator_deck(header, netlist, parents, stop, name, pattern, supply):
    def pwl(values, at, side):
        points = [(0.0, side(values[0]))]
        for cycle in range(1, len(values)):
            if values[cycle] != values[cycle - 1]:
                moment = cycle * PERIOD + at
                points += [(moment, side(values[cycle - 1])), (moment + 1e-9, side(values[cycle]))]
        return 'pwl(' + ' '.join(f'{t:.6e} {v}' for t, v in points) + ')'

    def decision(value):
        return '{supply}' if value > 0 else '0'

    # The input moves in ph2, while Cs1 sits on the reference, and y moves 10 ns into ph2,
    # where the comparator would have decided.
    input_at = -0.25 * PERIOD
    decision_at = -0.5 * PERIOD + 10e-9
    inputs, decisions, x1, x2 = pattern
    x1 *= REFERENCE
    x2 *= REFERENCE
    lines = [
        'anosdm integrators clocked with held decisions',
        f'.include {header}',
        f'.include {netlist}',
    ] + [f'.include {path}' for path in parents] + [''] + supply + [
        '',
    ] + ['* REFERENCES'] + REFERENCES + [''] + clock_source() + [
        '',
        '* INPUT',
        'vip vip 0 ' + pwl(inputs, input_at, lambda u: f'{0.8 + 0.4 * u:.4g}'),
        'rip vip inp 50',
        'vin vin 0 ' + pwl(inputs, input_at, lambda u: f'{0.8 - 0.4 * u:.4g}'),
        'rin vin inn 50',
        '',
        '* DECISIONS, HELD',
        'vq vq 0 ' + pwl(decisions, decision_at, decision),
        'rq vq q 1k',
        'vqb vqb 0 ' + pwl([-y for y in decisions], decision_at, decision),
        'rqb vqb qb 1k',
        '',
        '* BIAS, CLOCKS AND DAC CONTROL',
        'xbias vdd 0 refp refn vcm ib1 ib2 vbn2 vb01 vcl vci anosdm_bias',
        'xclk vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db anosdm_clockgen',
        'xdac vdd 0 q qb ph1 ph1d ph2d s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout anosdm_dacctl',
        'cdout dout 0 50f',
        '',
        '* LOOP FILTER AND QUANTIZER',
        'xint1 vdd 0 inp inn refp refn vcm x2p x2n x1p x1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db',
        '+ s1p s1pb s1n s1nb ib1 vbn2 vb01 vcl vci anosdm_int1',
        'xint2 vdd 0 x1p x1n refp refn vcm x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db',
        '+ s2p s2pb s2n s2nb ib2 vbn2 vb01 vcl anosdm_int2',
        '* its decisions load only these, since the held ones drive the DAC control',
        'xcmp vdd 0 x2p x2n ph2 cq cqb anosdm_comparator',
        'ccq cq 0 20f',
        'ccqb cqb 0 20f',
        '',
        '* WIRE LOADS OF THE TOP LEVEL',
    ] + top_level_loads({n: n for n in ('x1p', 'x1n', 'x2p', 'x2n', 'vcm', 'refp', 'refn')}) + [
        '',
        '* STARTING STATES',
        '* Floating nodes start at the levels their refresh holds, the latch in a defined state.',
        f'.ic v(x1p)={0.8 + x1 / 2:.4g} v(x1n)={0.8 - x1 / 2:.4g} '
        f'v(x2p)={0.8 + x2 / 2:.4g} v(x2n)={0.8 - x2 / 2:.4g}',
        '+ v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.g9)=0.70 v(xint1.xota.g10)=0.70',
        '+ v(xint1.xota.o1)=1.0 v(xint1.xota.o2)=1.0 v(xint1.xota.cms)=0.5',
        '+ v(xint2.sump)=0.8 v(xint2.sumn)=0.8 v(xint2.xota.g9)=0.70 v(xint2.xota.g10)=0.70',
        '+ v(xint2.xota.o1)=1.0 v(xint2.xota.o2)=1.0 v(xint2.xota.cms)=0.5',
        '+ v(cq)=0 v(cqb)={supply}',
        '',
        '.control',
        'set num_threads=1',
        'save v(x1p) v(x1n) v(x2p) v(x2n) v(ph1) v(ph2) v(vdd)',
        f'tran 0.1n {stop:.6e} 0 {MAX_STEP:g}',
        f'wrdata {name}.txt v(x1p) v(x1n) v(x2p) v(x2n) v(ph1) v(ph2) v(vdd)',
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


class Waves:
    def __init__(self, path, stop):
        time, columns = read_real(path, 7)
        if time[-1] < stop * 0.999:
            raise BenchError(f'{path.name} ends at {time[-1]:.4g} s, not {stop:.4g} s')
        self.time = time
        self.x1 = columns[0] - columns[1]
        self.x2 = columns[2] - columns[3]
        self.ph1, self.ph2, self.vdd = columns[4:]

    def edge(self, phase, rising, near):
        """Half-supply crossing of a phase nearest to the given time."""
        wave = (self.ph1 if phase == 'ph1' else self.ph2) - 0.5 * self.vdd
        if rising:
            index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
        else:
            index = np.nonzero((wave[:-1] >= 0) & (wave[1:] < 0))[0]
        if len(index) == 0:
            raise BenchError(f'{phase} never {"rises" if rising else "falls"}')
        share = -wave[index] / (wave[index + 1] - wave[index])
        times = self.time[index] + share * (self.time[index + 1] - self.time[index])
        best = times[np.argmin(np.abs(times - near))]
        if abs(best - near) > PERIOD / 4:
            raise BenchError(f'{phase} has no edge near {near * 1e9:.1f} ns')
        return best

    def phase(self, phase, cycle):
        """Start and end of a phase of a cycle; ph1 is the first half."""
        start = cycle * PERIOD + (0 if phase == 'ph1' else PERIOD / 2)
        end = self.edge(phase, False, start + PERIOD / 2)
        if cycle == 0 and phase == 'ph1':
            return self.time[0], end
        return self.edge(phase, True, start), end

    def at(self, wave, moment):
        return float(np.interp(moment, self.time, wave))


def settling(waves, wave, start, end, before):
    """Slew, tail time constant and settling time of a step from before to the end of a phase."""
    final = waves.at(wave, end - SAMPLE_LEAD)
    step = final - before
    if abs(step) < 0.1:
        raise BenchError(f'the step at {start * 1e9:.1f} ns is only {step * 1e3:.1f} mV')
    grid = np.arange(start, end - SAMPLE_LEAD, GRID)
    error = (np.interp(grid, waves.time, wave) - final) / step

    # The switches first kick the output against the step by charge sharing, and its return is
    # set by them, not by the amplifier, so the slew is read once the output is back past its start.
    kicked = np.nonzero(np.abs(error) > 1)[0]
    begin = kicked[-1] + 1 if len(kicked) else 0
    span = int(round(SLEW_SPAN / GRID))
    rate = (np.interp(grid[begin + span:], waves.time, wave)
            - np.interp(grid[begin:-span], waves.time, wave))
    slew = float(np.max(rate * np.sign(step))) / SLEW_SPAN

    outside = np.nonzero(np.abs(error) > TAIL_BOTTOM)[0]
    if len(outside) == 0 or outside[-1] == len(grid) - 1:
        raise BenchError(f'the step at {start * 1e9:.1f} ns does not settle to {TAIL_BOTTOM:g}')
    settle = grid[outside[-1] + 1] - start
    above = np.nonzero(np.abs(error) > TAIL_TOP)[0]
    first = above[-1] + 1 if len(above) else 0
    tail = slice(first, outside[-1] + 1)
    if outside[-1] + 1 - first < 10:
        raise BenchError(f'the tail of the step at {start * 1e9:.1f} ns has too few points')
    slope = np.polyfit(grid[tail], np.log(np.abs(error[tail])), 1)[0]
    if slope >= 0:
        raise BenchError(f'the tail of the step at {start * 1e9:.1f} ns does not decay')
    return {'tau_ns': -1e9 / slope, 'slew_v_per_us': slew * 1e-6, 'settle_ns': settle * 1e9}


def coefficients(waves):
    """Per-cycle fit of the loop equations to the states that each cycle leaves."""
    cycles = range(LAST + 1)
    ph1 = [waves.phase('ph1', n) for n in cycles]
    ph2 = [waves.phase('ph2', n) for n in cycles[:-1]]
    ph2_rise = [waves.edge('ph2', True, n * PERIOD + PERIOD / 2) for n in cycles]

    # The ph2 switches of int1 inject charge into Ci1 as they open, after int2 has sampled x1,
    # so int1's state is read in the ph1 that follows and the sampled x1 at the end of ph2.
    # x2 is read once the injection of ph1's end has settled, as Cg and the comparator see it.
    x1 = np.array([waves.at(waves.x1, ph1[n + 1][1] - SAMPLE_LEAD) for n in cycles[:-1]])
    x1_sampled = np.array([waves.at(waves.x1, ph2[n][1] - SAMPLE_LEAD) for n in cycles[:-1]])
    x2 = np.array([waves.at(waves.x2, ph2_rise[n] + X2_READ) for n in cycles])
    x1, x1_sampled, x2 = x1 / REFERENCE, x1_sampled / REFERENCE, x2 / REFERENCE
    u = np.array(INPUT, dtype=float)
    y = np.array(DECISION, dtype=float)

    # x1 step = a1 u - a1d y - g x2 + o1, over the quiet cycles, the flip and the input step.
    # The quiet cycles carry o1 - (a1 - a1d) and the flip o1 + (a1 - a1d), which parts the two.
    rows = list(QUIET) + [FLIP, STEP]
    design = np.column_stack([u[rows], -y[rows], -x2[rows], np.ones(len(rows))])
    change = x1[rows] - x1[[n - 1 for n in rows]]
    solution, *_ = np.linalg.lstsq(design, change, rcond=None)
    a1, a1_dac, g, offset = solution
    residual = (change - design @ solution)[:len(QUIET)]

    # x2 step = b x1 - c y + o2, with the x1 that Cs2 sampled in the ph2 before
    rows2 = list(range(STARTUP + 1, LAST + 1))
    design2 = np.column_stack([x1_sampled[[n - 1 for n in rows2]], -y[rows2], np.ones(len(rows2))])
    change2 = x2[rows2] - x2[[n - 1 for n in rows2]]
    (b, c, offset2), *_ = np.linalg.lstsq(design2, change2, rcond=None)

    # An amplifier at its rail, or a quiet cycle that is not, voids the fit.
    if max(np.max(np.abs(x1)), np.max(np.abs(x2))) > SWING:
        raise BenchError(f'a state leaves +-{SWING} reference units')
    if np.max(np.abs(residual)) > 0.1 * abs(g * X2_START):
        raise BenchError(f'the quiet cycles of x1 scatter by {np.max(np.abs(residual)):.3g}, '
                         f'against a resonator step of {g * X2_START:.3g}')

    return {
        'a1': a1, 'a1_dac': a1_dac, 'g': g, 'offset1': offset / a1, 'b': b, 'c': c,
        'offset2': offset2 / b,
        'ph1': ph1, 'ph2': ph2, 'x1': x1, 'x2': x2,
    }


def run_integrators(header, netlist, parents, folder):
    stop = LAST * PERIOD + PERIOD / 2 + X2_READ + 20e-9
    deck = folder / 'integrators.sp'
    pattern = (INPUT, DECISION, X1_START, X2_START)
    deck.write_text(integrator_deck(header, netlist, parents, stop, 'integrators', pattern, supply_network()))
    _, cpu = run_ngspice(deck, folder)
    waves = Waves(folder / 'integrators.txt', stop)
    return waves, coefficients(waves), cpu


# COMPARATOR DECK

def comparator_deck(header, netlist):
    first = 20e-9
    change = first + 120e-9
    read = first + PERIOD + 20e-9
    lines = [
        'anosdm comparator threshold after each decision',
        f'.include {header}',
        f'.include {netlist}',
        '',
    ] + supply_network() + [
        '',
        '* CLOCK, 5.12 MHZ, HIGH 95 NS',
        f'vclk sclk 0 pulse(0 {{supply}} {first:.6e} 0.5n 0.5n 95n {PERIOD:.6e})',
        'rclk sclk clk 50',
        '',
        '* X2 AS THE COMPARATOR SEES IT',
        '* a preset level for the first decision, then the level under test; both set below',
        'vxp sxp 0 pwl(0 0.8 1n 0.8)',
        'rxp sxp x2p 1k',
        'cxp x2p 0 50f',
        'vxn sxn 0 pwl(0 0.8 1n 0.8)',
        'rxn sxn x2n 1k',
        'cxn x2n 0 50f',
        '',
        '* QUANTIZER',
        'xcmp vdd 0 x2p x2n clk q qb anosdm_comparator',
        '* the inputs of the DAC control',
        'cq q 0 20f',
        'cqb qb 0 20f',
        '.ic v(q)=0 v(qb)={supply}',
        '',
        '.control',
        'set num_threads=1',
        '* the decision turns on tens of microvolts, below what reltol 1e-4 resolves at 0.8 V',
        f'option reltol={COMPARATOR_RELTOL:g}',
        'save v(q) v(qb)',
        '',
        '* BISECTION AFTER EACH DECISION',
        '* The threshold after a -1 lies within the hysteresis of the one after a +1.',
        f'set lo = {-SEARCH_RANGE:g}',
        f'set hi = {SEARCH_RANGE:g}',
        f'foreach preset {PRESET:g} {-PRESET:g}',
        f'  repeat {SEARCH_STEPS}',
        '    let mid = ($lo + $hi)/2',
        '    let pp = 0.8 + $preset/2',
        '    let pn = 0.8 - $preset/2',
        '    let tp = 0.8 + mid/2',
        '    let tn = 0.8 - mid/2',
        f'    alter @vxp[pwl] = [ 0 $&pp {change:.6e} $&pp {change + 1e-9:.6e} $&tp ]',
        f'    alter @vxn[pwl] = [ 0 $&pn {change:.6e} $&pn {change + 1e-9:.6e} $&tn ]',
        f'    tran 0.1n {read + 2e-9:.6e} 0 2n',
        f'    meas tran qpreset find v(q) at={change - 5e-9:.6e}',
        f'    meas tran qbpreset find v(qb) at={change - 5e-9:.6e}',
        f'    meas tran qtest find v(q) at={read:.6e}',
        f'    meas tran qbtest find v(qb) at={read:.6e}',
        '    echo "trial $preset $&mid $&qpreset $&qbpreset $&qtest $&qbtest"',
        '    if qtest > qbtest',
        '      set hi = "$&mid"',
        '    else',
        '      set lo = "$&mid"',
        '    end',
        '    destroy',
        '  end',
        '  echo "bracket $preset $lo $hi"',
        f'  let low = ($lo + $hi)/2 - {HYSTERESIS_RANGE:g}',
        f'  let high = ($lo + $hi)/2 + {HYSTERESIS_RANGE:g}',
        '  set lo = "$&low"',
        '  set hi = "$&high"',
        'end',
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def comparator_threshold(header, netlist, folder):
    deck = folder / 'comparator.sp'
    deck.write_text(comparator_deck(header, netlist))
    log, cpu = run_ngspice(deck, folder)
    thresholds = []
    trials = 0
    centre, span = 0.0, SEARCH_RANGE
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ['trial']:
            preset, _, q_preset, qb_preset, *_ = (float(w) for w in words[1:])
            trials += 1
            if (q_preset > qb_preset) != (preset > 0):
                raise BenchError(f'the preset decision in "{line.strip()}" went the wrong way')
        elif words[:1] == ['bracket']:
            preset, low, high = (float(w) for w in words[1:])
            if low <= centre - span * 0.999 or high >= centre + span * 0.999:
                raise BenchError(f'the threshold after {preset:+g} V lies outside '
                                 f'{(centre - span) * 1e3:.2f} to {(centre + span) * 1e3:.2f} mV')
            thresholds.append(0.5 * (low + high))
            centre, span = thresholds[-1], HYSTERESIS_RANGE
    if len(thresholds) != 2 or trials != 2 * SEARCH_STEPS:
        raise BenchError(f'{deck.name} gave {len(thresholds)} of 2 thresholds '
                         f'from {trials} of {2 * SEARCH_STEPS} trials')
    return thresholds[0], thresholds[1], cpu


# SUPPLY RIPPLE

def ripple_hz():
    return RIPPLE_PERIODS / (RIPPLE_RECORD * PERIOD)


def ripple_pattern():
    cycles = RIPPLE_WARMUP + RIPPLE_RECORD + 1
    inputs = [RIPPLE_INPUT[n % len(RIPPLE_INPUT)] for n in range(cycles)]
    decisions = [RIPPLE_DECISION[n % len(RIPPLE_DECISION)] for n in range(cycles)]
    return inputs, decisions, RIPPLE_X1_START, RIPPLE_X2_START


def run_ripple(header, netlist, parents, folder):
    """The pattern with the ripple on vdd and with the ripple inverted, as waves of each run."""
    stop = (RIPPLE_WARMUP + RIPPLE_RECORD) * PERIOD + PERIOD / 2 + 20e-9
    runs = []
    cpu = 0.0
    for name, amplitude in (('ripple_plus', RIPPLE_V), ('ripple_minus', -RIPPLE_V)):
        deck = folder / f'{name}.sp'
        supply = supply_network(amplitude, ripple_hz())
        deck.write_text(integrator_deck(header, netlist, parents, stop, name, ripple_pattern(), supply))
        _, seconds = run_ngspice(deck, folder)
        cpu += seconds
        runs.append(Waves(folder / f'{name}.txt', stop))
    return runs, cpu


def project(columns, change):
    """Least-squares fit of the change to ripple-weighted columns, two (sine, cosine) per term.

    Returns magnitude, phase in degrees and resolution of each term, and the residual. The
    resolution is RESOLUTION_SIGMAS standard errors along the worse axis of the term's covariance,
    from the scatter that the fit leaves.
    """
    names = list(columns)
    design = np.column_stack([column for name in names for column in columns[name]])
    solution, *_ = np.linalg.lstsq(design, change, rcond=None)
    residual = change - design @ solution
    freedom = len(change) - design.shape[1]
    if freedom < 4:
        raise BenchError(f'the ripple fit has {freedom} degrees of freedom')
    variance = float(residual @ residual) / freedom
    covariance = variance * np.linalg.inv(design.T @ design)
    terms = {}
    for index, name in enumerate(names):
        sine, cosine = solution[2 * index:2 * index + 2]
        block = covariance[2 * index:2 * index + 2, 2 * index:2 * index + 2]
        terms[name] = {
            'magnitude': float(np.hypot(sine, cosine)),
            'phase_deg': float(np.degrees(np.arctan2(cosine, sine))),
            'resolution': RESOLUTION_SIGMAS * float(np.sqrt(np.max(np.linalg.eigvalsh(block)))),
        }
    return terms, residual


def ripple_terms(plus, minus, nominal):
    """Supply coupling of both integrators from the two ripple runs.

    Every term is a coefficient times the ripple shifted by its phase, at the instant that cycle n
    begins (ph1 rising), in the units that the model takes.
    """
    first, last = RIPPLE_WARMUP, RIPPLE_WARMUP + RIPPLE_RECORD
    cycles = np.arange(first - 1, last)

    # Both runs are read at the same instants, midway between their own: x1 once int1 holds, and
    # x2 where Cg reads it.
    x1_at = [np.mean([waves.phase('ph1', n + 1)[1] for waves in (plus, minus)]) - SAMPLE_LEAD
             for n in cycles]
    x2_at = [np.mean([waves.edge('ph2', True, n * PERIOD + PERIOD / 2) for waves in (plus, minus)])
             + X2_READ for n in cycles]

    def states(waves):
        return (np.array([waves.at(waves.x1, t) for t in x1_at]) / REFERENCE,
                np.array([waves.at(waves.x2, t) for t in x2_at]) / REFERENCE)

    # Half the difference of the two runs is odd in the ripple, so its rectified part drops out.
    x1_plus, x2_plus = states(plus)
    x1_minus, x2_minus = states(minus)
    x1, x2 = 0.5 * (x1_plus + x1_minus), 0.5 * (x2_plus + x2_minus)
    if max(np.max(np.abs(x1)), np.max(np.abs(x2))) > SWING:
        raise BenchError(f'a state of the ripple pattern leaves +-{SWING} reference units')
    d1, d2 = 0.5 * (x1_plus - x1_minus), 0.5 * (x2_plus - x2_minus)

    n = cycles[1:]
    inputs, decisions, _, _ = ripple_pattern()
    u = np.array(inputs, dtype=float)[n]
    y = np.array(decisions, dtype=float)[n]
    angle = 2 * np.pi * ripple_hz() * n * PERIOD
    sine, cosine = RIPPLE_V * np.sin(angle), RIPPLE_V * np.cos(angle)

    def weighted(column):
        return (column * sine, column * cosine)

    a1, a1_dac, b, c, g = (nominal[name] for name in ('a1', 'a1_dac', 'b', 'c', 'g'))
    ones = np.ones(len(n))

    # x1 step = a1 (1 + ka r) (u + add1 r / Vref) - a1d (1 + kd r) y - g x2
    step1 = d1[1:] - d1[:-1] + g * d2[1:]
    int1, residual1 = project({
        'add1': weighted(a1 / REFERENCE * ones),
        'a1': weighted(a1 * u),
        'dac': weighted(-a1_dac * y),
    }, step1)

    # x2 step = b (1 + kb r) (x1 + add2 r / Vref) - c (1 + kc r) y
    step2 = d2[1:] - d2[:-1] - b * d1[:-1]
    int2, residual2 = project({
        'add2': weighted(b / REFERENCE * ones),
        'b': weighted(b * x1[:-1]),
        'c': weighted(-c * y),
    }, step2)

    terms = {**int1, **int2}
    terms['scatter1'] = float(np.std(residual1))
    terms['scatter2'] = float(np.std(residual2))
    return terms


# FIT

def fit(header, netlist, folder, ripple=True):
    """Coefficients, settling and the comparator, and the supply terms unless ripple is False."""
    folder = Path(folder)
    parents = check_cells(netlist)
    cpu = 0.0

    waves, nominal, seconds = run_integrators(header, netlist, parents, folder)
    cpu += seconds
    supply = {}
    if ripple:
        (plus, minus), seconds = run_ripple(header, netlist, parents, folder)
        cpu += seconds
        supply = ripple_terms(plus, minus, nominal)

    # int1 is sampled as ph2 falls. x2 is sampled by the comparator as ph2 rises, 2 ns after
    # int2's phase ends, and by Cg in the rest of ph2.
    start1, end1 = nominal['ph2'][STEP]
    int1 = settling(waves, waves.x1, start1, end1, REFERENCE * nominal['x1'][STEP - 1])
    start2, end2 = nominal['ph1'][FLIP]
    sampled2 = waves.edge('ph2', True, FLIP * PERIOD + PERIOD / 2)
    int2 = settling(waves, waves.x2, start2, end2, REFERENCE * nominal['x2'][FLIP - 1])

    after_plus, after_minus, seconds = comparator_threshold(header, netlist, folder)
    cpu += seconds

    figures = {name: float(nominal[name]) for name in ('a1', 'b', 'c', 'g', 'offset1')}
    figures.update({
        'tau1_ns': int1['tau_ns'],
        'slew1_v_per_us': int1['slew_v_per_us'],
        'window1_ns': (end1 - start1) * 1e9,
        'tau2_ns': int2['tau_ns'],
        'slew2_v_per_us': int2['slew_v_per_us'],
        'window2_ns': (sampled2 - start2) * 1e9,
        'comparator_offset_v': 0.5 * (after_plus + after_minus),
        'comparator_hysteresis_v': after_plus - after_minus,
        'cpu_s': cpu,
        'a1_dac': float(nominal['a1_dac']),
        'offset2': float(nominal['offset2']),
        'settle1_ns': int1['settle_ns'],
        'settle2_ns': int2['settle_ns'],
    })
    if supply:
        for name in SUPPLY_TERMS:
            figures[f'supply_{name}'] = supply[name]['magnitude']
            figures[f'supply_{name}_deg'] = supply[name]['phase_deg']
            figures[f'supply_{name}_resolution'] = supply[name]['resolution']
        figures['supply_scatter1'] = supply['scatter1']
        figures['supply_scatter2'] = supply['scatter2']
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f'no finite value for {", ".join(bad)}')
    return figures



if __name__ == '__main__':
    sys.exit(command.main('transient fit', fit))
