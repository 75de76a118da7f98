import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# SWEEP
F_START = 1e3
F_STOP = 5e9
POINTS_PER_DECADE = 100


class BenchError(Exception):
    pass


# NETLIST TEXT

# references on the board, 1.2 V and 0.4 V through 10 ohm with 1 nF
REFERENCES = [
    'vrp vrp 0 1.2',
    'rrp vrp refp 10',
    'crp refp 0 1n',
    'vrn vrn 0 0.4',
    'rrn vrn refn 10',
    'crn refn 0 1n',
]


def logical_lines(text):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def strip_comment(line):
    if line.lstrip().startswith('*'):
        return ''
    return re.split(r'\s[$;]|^[$;]', line, maxsplit=1)[0].strip()


def tokens(line):
    return re.sub(r'\s*=\s*', '=', strip_comment(line)).split()


def subckt_spans(lines):
    """Start and end line index of every .subckt block, by lower-case name."""
    spans = {}
    start = name = None
    for index, line in enumerate(lines):
        words = tokens(line)
        if not words:
            continue
        key = words[0].lower()
        if key == '.subckt':
            start, name = index, words[1].lower()
        elif key == '.ends' and start is not None:
            spans[name] = (start, index)
            start = name = None
    return spans


def subckt_ports(line):
    return [word.lower() for word in tokens(line)[2:] if '=' not in word]


def element_nodes(line):
    """Element name, nodes and model of an X or M line; None for other lines."""
    words = tokens(line)
    if not words or words[0][0].lower() not in 'xm':
        return None
    if words[0][0].lower() == 'm':
        return words[0], [w.lower() for w in words[1:5]], words[5].lower()
    plain = [index for index, word in enumerate(words) if index > 0 and '=' not in word]
    if len(plain) < 2:
        return None
    model = plain[-1]
    return words[0], [w.lower() for w in words[1:model]], words[model].lower()


def is_mosfet(model, nodes):
    return len(nodes) == 4 and 'fet' in model


@dataclasses.dataclass
class Probe:
    """One Tian probe: a 0 V source from the gate-side node to the net, and a
    current source into the gate-side node, both inside the cell."""
    net: str
    tag: str
    path: str = ''

    def _name(self, prefix, kind):
        local = f'{prefix}tian_{self.tag}'
        return f'{kind}.{self.path}.{local}' if self.path else local

    @property
    def node(self):
        return f'{self.path}.tian_{self.tag}' if self.path else f'tian_{self.tag}'

    @property
    def vsource(self):
        return self._name('v', 'v')

    @property
    def isource(self):
        return self._name('i', 'i')


def insert_probes(text, cell, probes, port_order=None):
    """Copy of the netlist text in which every MOSFET of the cell whose gate is a
    probe's net is gated by a new node, joined to the net through the probe."""
    lines = logical_lines(text)
    spans = subckt_spans(lines)
    if cell not in spans:
        raise BenchError(f'{cell} is not defined in the netlist')
    start, end = spans[cell]
    header = lines[start]
    ports = subckt_ports(header)
    if port_order is not None:
        if sorted(ports) != sorted(port_order):
            raise BenchError(f'{cell} has ports {" ".join(ports)}, expected {" ".join(port_order)}')
        if ports != port_order:
            params = [w for w in tokens(header)[2:] if '=' in w]
            header = ' '.join(['.subckt', tokens(header)[1]] + port_order + params)
    body = lines[start + 1:end]
    nets = body_nets(body) | set(ports)
    children = set(spans)

    moved = {probe.net: 0 for probe in probes}
    new_body = []
    for line in body:
        element = element_nodes(line)
        if element is None:
            new_body.append(line)
            continue
        name, nodes, model = element
        touched = [p for p in probes if p.net in nodes]
        mosfet = is_mosfet(model, nodes)
        if touched and not mosfet and model in children:
            raise BenchError(f'{name} in {cell} is an instance of {model} on a probed net; '
                             'the probe needs a flat cell')
        if not touched or not mosfet or nodes[1] not in moved:
            new_body.append(line)
            continue
        probe = next(p for p in probes if p.net == nodes[1])
        if f'tian_{probe.tag}' in nets:
            raise BenchError(f'{cell} already has a net tian_{probe.tag}')
        words = tokens(line)
        words[2] = f'tian_{probe.tag}'
        new_body.append(' '.join(words))
        moved[probe.net] += 1

    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise BenchError(f'no transistor of {cell} is gated by {", ".join(missing)}')
    for probe in probes:
        new_body.append(f'vtian_{probe.tag} tian_{probe.tag} {probe.net} dc 0 ac 0')
        new_body.append(f'itian_{probe.tag} 0 tian_{probe.tag} dc 0 ac 0')
    out = lines[:start] + [header] + new_body + lines[end:]
    return '\n'.join(out) + '\n', moved


def body_nets(body):
    nets = set()
    for line in body:
        element = element_nodes(line)
        if element:
            nets.update(element[1])
        else:
            nets.update(w.lower() for w in tokens(line)[1:3])
    return nets


def cell_nets(text, cell):
    lines = logical_lines(text)
    start, end = subckt_spans(lines)[cell]
    return body_nets(lines[start + 1:end]) | set(subckt_ports(lines[start]))


def instance_net(text, parent, child, port, child_ports):
    """Net of the parent that drives the given port of its instance of child."""
    lines = logical_lines(text)
    start, end = subckt_spans(lines)[parent]
    for line in lines[start + 1:end]:
        element = element_nodes(line)
        if element and element[2] == child:
            return element[1][child_ports.index(port)]
    raise BenchError(f'{parent} holds no instance of {child}')


def instance_name(text, parent, child):
    lines = logical_lines(text)
    start, end = subckt_spans(lines)[parent]
    for line in lines[start + 1:end]:
        element = element_nodes(line)
        if element and element[2] == child:
            return element[0].lower()
    raise BenchError(f'{parent} holds no instance of {child}')


# NGSPICE

def run_ngspice(deck, folder):
    """Run one deck in batch mode; any error line voids the run."""
    log = folder / (deck.stem + '.log')
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, 'w') as stream:
        result = subprocess.run(['ngspice', '-b', str(deck)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors='replace')
    bad = [line for line in text.splitlines()
           if re.search(r'error|fatal|timestep too small', line, re.I)]
    if result.returncode != 0 or bad:
        first = bad[0].strip() if bad else f'exit status {result.returncode}'
        raise BenchError(f'ngspice failed on {deck.name}: {first} (see {log})')
    return text, cpu


def read_complex(path, count):
    """wrdata output of count complex vectors: frequency and the vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f'{path} does not hold {count} complex vectors')
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_real(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f'{path} does not hold {count} real vectors')
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def printed_values(log, names):
    """Values that a print command wrote, by vector name."""
    values = {}
    for line in log.splitlines():
        match = re.match(r'^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$', line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f'operating point has no value for {", ".join(missing)}')
    return {name: values[name.lower()] for name in names}


# TIAN PROBE

@dataclasses.dataclass
class Loop:
    """A loop opened by one probe, or by a pair driven in antiphase."""
    name: str
    probes: list
    signs: list


def sweep_command():
    return f'ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}'


def loop_control(loop):
    """Control lines for the two injections of one loop."""
    vectors = [f'v({p.node})' for p in loop.probes] + [f'i({p.vsource})' for p in loop.probes]
    lines = []
    for kind, source in (('v', 'vsource'), ('i', 'isource')):
        for probe, sign in zip(loop.probes, loop.signs):
            lines.append(f'alter {getattr(probe, source)} acmag={sign}')
        lines.append(sweep_command())
        lines.append(f'wrdata {loop.name}_{kind}.txt ' + ' '.join(vectors))
        for probe in loop.probes:
            lines.append(f'alter {getattr(probe, source)} acmag=0')
    return lines


def save_vectors(loops):
    names = []
    for loop in loops:
        for probe in loop.probes:
            names += [probe.node, f'i({probe.vsource})']
    return names


def loop_response(loop, folder):
    """Return ratio of one loop from the files that loop_control wrote."""
    count = 2 * len(loop.probes)
    freq, run_v = read_complex(folder / f'{loop.name}_v.txt', count)
    freq_i, run_i = read_complex(folder / f'{loop.name}_i.txt', count)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise BenchError(f'the two injections of {loop.name} have different sweeps')
    n = len(loop.probes)
    weights = [s / n for s in loop.signs]
    v1 = sum(w * x for w, x in zip(weights, run_v[:n]))
    i1 = sum(w * x for w, x in zip(weights, run_v[n:]))
    v2 = sum(w * x for w, x in zip(weights, run_i[:n]))
    i2 = sum(w * x for w, x in zip(weights, run_i[n:]))
    return freq, tian(v1, i1, v2, i2)


def tian(v1, i1, v2, i2):
    """Tian's return ratio. Run 1 injects the series voltage, run 2 the shunt
    current; v is the gate-side node and i the current of the series source
    from the gate side to the net."""
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return x / (1 - x)


# LOOP FIGURES

def _interpolate(x, y, k, target):
    """Point between samples k and k+1 where y reaches target, in log frequency."""
    lx0, lx1 = math.log10(x[k]), math.log10(x[k + 1])
    share = (target - y[k]) / (y[k + 1] - y[k])
    return 10 ** (lx0 + share * (lx1 - lx0)), share


def loop_figures(freq, ratio):
    """Unity-gain crossings, phase margin and gain margins of a return ratio
    that is positive at low frequency for negative feedback."""
    mag = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    if mag[0] <= 0:
        raise BenchError(f'|T| is {mag[0]:.1f} dB at {freq[0]:g} Hz, so the loop has no gain to cross')
    if mag[-1] >= 0:
        raise BenchError(f'|T| is still {mag[-1]:.1f} dB at {freq[-1]:g} Hz')

    crossings = []
    for k in range(len(freq) - 1):
        if (mag[k] > 0) != (mag[k + 1] > 0):
            f_cross, share = _interpolate(freq, mag, k, 0.0)
            p_cross = phase[k] + share * (phase[k + 1] - phase[k])
            crossings.append((f_cross, (p_cross + 360) % 360 - 180))
    first = crossings[0][0]

    # Crossings of the negative real axis. Above the first unity crossing they
    # give the usual gain margin; below it, where |T| > 1, they give the factor
    # by which the gain may fall (a loop whose T is negative at low frequency,
    # such as a CMFB loop against a positive common-mode loop, starts there).
    upper, lower = [], []
    if abs((phase[0] + 360) % 360 - 180) < 5:
        lower.append(mag[0])
    for k in range(len(freq) - 1):
        turn0 = math.floor((phase[k] + 180) / 360)
        turn1 = math.floor((phase[k + 1] + 180) / 360)
        if turn0 != turn1:
            target = 360 * max(turn0, turn1) - 180
            f_axis, share = _interpolate(freq, phase, k, target)
            level = mag[k] + share * (mag[k + 1] - mag[k])
            if f_axis > first:
                upper.append(-level)
            elif level > 0:
                lower.append(level)

    # With several crossings the worst margin is reported; whether -1 is
    # encircled then follows from the gain margin, not from the phase.
    return {
        'ugf_hz': first,
        'phase_margin_deg': min(margin for _, margin in crossings),
        'crossings': len(crossings),
        'all_crossings': crossings,
        'gain_margin_db': min(upper) if upper else None,
        'low_gain_margin_db': min(lower) if lower else None,
        'top_db': mag[-1],
    }


# HELD INTEGRATOR PAIR

@dataclasses.dataclass
class Setup:
    """One OTA measured inside its own integrator, with the other integrator
    and the comparator as the rest of the loop filter."""
    integrator: str           # anosdm_int1 or anosdm_int2
    kick_amps: float          # common-mode kick into each output

    @property
    def cell(self):
        return OTAS[self.integrator]

    @property
    def integrating(self):
        return 'ph2' if self.integrator == 'anosdm_int1' else 'ph1'


INTEGRATORS = ('anosdm_int1', 'anosdm_int2')
OTAS = {'anosdm_int1': 'anosdm_ota1', 'anosdm_int2': 'anosdm_ota2'}
FIXTURES = {'anosdm_ota1': (400e-15, 100e-15), 'anosdm_ota2': (51.5e-15, 33e-15)}
OUTPUTS = {'anosdm_int1': ('x1p', 'x1n'), 'anosdm_int2': ('x2p', 'x2n')}
INSTANCES = {'anosdm_int1': 'xint1', 'anosdm_int2': 'xint2'}
# the first integrator's top plates are reset to vci, the second's to vcm
SUMMING_LEVEL = {'anosdm_int1': 'vci', 'anosdm_int2': 'vcm'}
LEAVES = ('anosdm_ota1', 'anosdm_ota2', 'anosdm_comparator')
PERIOD = 1 / 5.12e6


def schematic(cell):
    path = ROOT / 'analog' / f'{cell}.spice'
    if not path.exists():
        raise BenchError(f'{path} is missing')
    return path.read_text()


def ports_of(cell):
    lines = logical_lines(schematic(cell))
    return subckt_ports(lines[subckt_spans(lines)[cell][0]])


def state_line_loads():
    """Wire capacitors of the top level on the x1 and x2 lines."""
    text = schematic('anosdm')
    lines = logical_lines(text)
    start, end = subckt_spans(lines)['anosdm']
    loads = []
    for line in lines[start + 1:end]:
        words = tokens(line)
        if words and words[0][0].lower() == 'c':
            nodes = {w.lower() for w in words[1:3]}
            if nodes & {'x1p', 'x1n', 'x2p', 'x2n'} and nodes <= {'x1p', 'x1n', 'x2p', 'x2n', 'vss'}:
                loads.append(' '.join([words[0]] + ['0' if w.lower() == 'vss' else w
                                                    for w in words[1:]]))
    if len(loads) < 4:
        raise BenchError('anosdm has no wire loads on the x1 and x2 lines')
    return loads


class HeldPair:
    """Both integrators and the comparator, as the modulator wires them."""

    def __init__(self, setup, netlist_text):
        self.setup = setup
        self.cell = setup.cell
        port_order = ports_of(self.cell)
        self.path = {}
        self.summing = {}
        for integrator in INTEGRATORS:
            text = schematic(integrator)
            ota = OTAS[integrator]
            ota_ports = ports_of(ota)
            top = INSTANCES[integrator]
            self.path[integrator] = f'{top}.{instance_name(text, integrator, ota)}'
            self.summing[integrator] = [f'{top}.{instance_net(text, integrator, ota, port, ota_ports)}'
                                        for port in ('sump', 'sumn')]
        dut_path = self.path[setup.integrator]
        self.diff = Loop('dm', [Probe('sump', 'dp', dut_path), Probe('sumn', 'dn', dut_path)], [1, -1])
        self.common = Loop('cm', [Probe('cms', 'cm', dut_path)], [1])
        probes = [Probe('sump', 'dp'), Probe('sumn', 'dn'), Probe('cms', 'cm')]
        self.cells_text, self.moved = insert_probes(netlist_text, self.cell, probes, port_order)
        needed = {'o1', 'o2', 'g9', 'g10', 'cms'}
        missing = needed - cell_nets(netlist_text, self.cell)
        if missing:
            raise BenchError(f'{self.cell} has no net {", ".join(sorted(missing))}; '
                             'the fixtures need them by their schematic names')
        defined = set(subckt_spans(logical_lines(netlist_text)))
        self.includes = [str(ROOT / 'analog' / f'{c}.spice') for c in LEAVES + INTEGRATORS
                         if c not in defined]

    # deck parts

    def supplies(self):
        return [
            '* SUPPLY, REFERENCES AND BIAS',
            'vsup vsup 0 {vdd}',
            'rsup vsup vdd 1',
            'vcm0 vcm0 0 0.8',
            'rcm vcm0 vcm 100',
            'cdcm vcm 0 10p',
        ] + REFERENCES + [
            'iib1 vdd ib1 20u',
            'iib2 vdd ib2 10u',
            'ibn vdd vbn2 10u',
            'xrep vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58',
            'cbn vbn2 0 2p',
            'vb0 vb0 0 1.0',
            'rb0 vb0 vb01 1k',
            'cb0 vb01 0 2p',
            'vcl0 vcl 0 0.5',
            'vci0 vci 0 0.9',
            '.param fs=5.12e6 per={1/fs}',
        ]

    def circuit(self):
        # The input sits at the DAC level of y1 = +1, so the first integrator
        # moves only by its own errors.
        return [
            '',
            '* INTEGRATORS AND COMPARATOR',
            'xint1 vdd 0 refp refn refp refn vcm x2p x2n x1p x1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db',
            '+ s1p s1pb s1n s1nb ib1 vbn2 vb01 vcl vci anosdm_int1',
            'xint2 vdd 0 x1p x1n refp refn vcm x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db',
            '+ s2p s2pb s2n s2nb ib2 vbn2 vb01 vcl anosdm_int2',
            '* The comparator is held in reset: in evaluation its latch has no stable',
            '* operating point at balanced inputs, and its input differs by about 1 fF.',
            'xcmp vdd 0 x2p x2n cmpclk q qb anosdm_comparator',
            'vcmpclk cmpclk 0 0',
            '.nodeset v(q)=0',
        ] + state_line_loads()

    def held_clocks(self, held):
        lines = ['', f'* CLOCKS HELD IN {held.upper()}']
        for phase in ('ph1', 'ph1d', 'ph2', 'ph2d'):
            on = phase.startswith(held)
            lines.append(f'v{phase} {phase} 0 {"{vdd}" if on else "0"}')
            lines.append(f'v{phase}b {phase}b 0 {"0" if on else "{vdd}"}')
        # selects follow y1 = y = +1, gated by ph2d for int1 and ph1d for int2
        for select, phase in (('s1p', 'ph2'), ('s2p', 'ph1')):
            on = held == phase
            lines.append(f'v{select} {select} 0 {"{vdd}" if on else "0"}')
            lines.append(f'v{select}b {select}b 0 {"0" if on else "{vdd}"}')
        for select in ('s1n', 's2n'):
            lines.append(f'v{select} {select} 0 0')
            lines.append(f'v{select}b {select}b 0 {{vdd}}')
        return lines

    def running_clocks(self):
        def pulse(name, delay, width, period='{per}', inverted=False):
            low, high = ('{vdd}', '0') if inverted else ('0', '{vdd}')
            return f'v{name} {name} 0 pulse({low} {high} {delay} 0.5n 0.5n {width} {period})'

        top, bottom = '{per/2-3n}', '{per/2-2n}'
        lines = ['', '* CLOCKS', '* Bottom-plate phases fall 1 ns after the top-plate ones.']
        for phase, delay in (('ph1', '0'), ('ph2', '{per/2}')):
            lines.append(pulse(phase, delay, top))
            lines.append(pulse(phase + 'b', delay, top, inverted=True))
            lines.append(pulse(phase + 'd', delay, bottom))
            lines.append(pulse(phase + 'db', delay, bottom, inverted=True))
        lines += [
            '* y1 stays +1, so the first integrator sees its input at the DAC level;',
            '* y alternates from +1 in cycle 0, so x2 is back at its start after odd cycles',
            pulse('s1p', '{per/2}', bottom),
            pulse('s1pb', '{per/2}', bottom, inverted=True),
            'vs1n s1n 0 0',
            'vs1nb s1nb 0 {vdd}',
            pulse('s2p', '0', bottom, '{2*per}'),
            pulse('s2pb', '0', bottom, '{2*per}', inverted=True),
            pulse('s2n', '{per}', bottom, '{2*per}'),
            pulse('s2nb', '{per}', bottom, '{2*per}', inverted=True),
        ]
        return lines

    def fixtures(self):
        """Noiseless DC definitions of the floating switched-capacitor nodes."""
        lines = ['', '* OPERATING-POINT FIXTURES',
                 '* averaged refresh resistors 1/(fs C) and 1 GH summing-node feeds']
        for integrator in INTEGRATORS:
            path = self.path[integrator]
            cb, cr = FIXTURES[OTAS[integrator]]
            outp, outn = OUTPUTS[integrator]
            sump, sumn = self.summing[integrator]
            tag = integrator[-1]
            level = SUMMING_LEVEL[integrator]
            lines += [
                f'efb{tag}p fb{tag}p 0 value={{v({level}) + 0.5*(v({outp})-v({outn}))}}',
                f'lfb{tag}p fb{tag}p {sump} 1G',
                f'efb{tag}n fb{tag}n 0 value={{v({level}) - 0.5*(v({outp})-v({outn}))}}',
                f'lfb{tag}n fb{tag}n {sumn} 1G',
                f'esh{tag}p {path}.o1 sh{tag}p vb01 vbn2 1',
                f'rsh{tag}p sh{tag}p {path}.g9 {{1/(fs*{cb:.4g})}} noisy=0',
                f'esh{tag}n {path}.o2 sh{tag}n vb01 vbn2 1',
                f'rsh{tag}n sh{tag}n {path}.g10 {{1/(fs*{cb:.4g})}} noisy=0',
                f'ecm{tag}p {outp} cm{tag}p vcm vcl 1',
                f'rcm{tag}p cm{tag}p {path}.cms {{1/(fs*{cr:.4g})}} noisy=0',
                f'ecm{tag}n {outn} cm{tag}n vcm vcl 1',
                f'rcm{tag}n cm{tag}n {path}.cms {{1/(fs*{cr:.4g})}} noisy=0',
            ]
        return lines

    def floating(self):
        """Nodes of the OTA under test that the operating-point distance covers."""
        integrator = self.setup.integrator
        path = self.path[integrator]
        return self.summing[integrator] + [f'{path}.g9', f'{path}.g10', f'{path}.cms']

    def head(self, title, header, cells):
        lines = [title, f'.include {header}', f'.include {cells}']
        lines += [f'.include {path}' for path in self.includes]
        return lines + self.supplies() + self.circuit()

    def ac_deck(self, held, header, cells):
        title = f'{self.cell} return ratio, {held} held'
        loops = [self.diff, self.common]
        outp, outn = OUTPUTS[self.setup.integrator]
        points = self.floating() + [outp, outn]
        control = ['.control', 'set num_threads=1', 'save ' + ' '.join(save_vectors(loops) + points),
                   'op', 'print ' + ' '.join(f'v({p})' for p in points)]
        for loop in loops:
            control += loop_control(loop)
        control += ['.endc', '.end']
        return (self.head(title, header, cells) + self.held_clocks(held) + self.fixtures()
                + self.nodeset() + [''] + control)

    def nodeset(self):
        # Without a starting point Newton fails at slow_cold, on the loops that the fixtures close.
        return ['', '.nodeset ' + ' '.join(self.guesses() + [f'v({node})=0.8' for node in
                                                            ('x1p', 'x1n', 'x2p', 'x2n')])]

    def guesses(self):
        """Levels that the refresh holds on the floating nodes of both OTAs."""
        levels = []
        for integrator in INTEGRATORS:
            path = self.path[integrator]
            start = 0.9 if SUMMING_LEVEL[integrator] == 'vci' else 0.8
            levels += [f'v({node})={start}' for node in self.summing[integrator]]
            levels += [f'v({path}.g9)=0.70', f'v({path}.g10)=0.70', f'v({path}.o1)=1.0',
                       f'v({path}.o2)=1.0', f'v({path}.cms)=0.5']
        return levels

    def tran_deck(self, header, cells, times, kick_at):
        title = f'{self.cell} clocked in its integrators'
        integrator = self.setup.integrator
        outp, outn = OUTPUTS[integrator]
        ics = self.guesses()
        kick = self.setup.kick_amps
        lines = self.head(title, header, cells) + self.running_clocks() + [
            '',
            '* COMMON-MODE KICK INTO BOTH OUTPUTS, 4 NS',
            f'ikp 0 {outp} pulse(0 {kick:g} {kick_at:.6e} 0.2n 0.2n 4n 1)',
            f'ikn 0 {outn} pulse(0 {kick:g} {kick_at:.6e} 0.2n 0.2n 4n 1)',
            '',
            '* Floating nodes start at the levels that their refresh holds.',
            '.ic ' + ' '.join(ics),
            '',
            '.control',
            'set num_threads=1',
            'save ' + ' '.join(self.floating() + [outp, outn, 'vcm']),
            f'tran 0.1n {times:.6e}',
            'wrdata tran.txt ' + ' '.join(f'v({p})' for p in self.floating() + [outp, outn, 'vcm']),
            '.endc',
            '.end',
        ]
        return lines


def phase_end(phase, cycle):
    """1 ns before the top-plate phase of the cycle falls."""
    start = cycle * PERIOD + (0 if phase == 'ph1' else PERIOD / 2)
    return start + PERIOD / 2 - 3.5e-9


def phase_start(phase, cycle):
    return cycle * PERIOD + (0 if phase == 'ph1' else PERIOD / 2)


def measure(setup, folder, header, netlist):
    pair = HeldPair(setup, Path(netlist).read_text())
    cells = folder / 'cells_probed.spice'
    cells.write_text(pair.cells_text)
    hold = 'ph1' if setup.integrating == 'ph2' else 'ph2'
    figures = {}
    cpu = 0.0
    op = {}
    outp, outn = OUTPUTS[setup.integrator]
    points = pair.floating() + [outp, outn]

    for held, prefix in ((setup.integrating, ''), (hold, 'hold_')):
        deck = folder / f'ac_{held}.sp'
        deck.write_text('\n'.join(pair.ac_deck(held, header, cells)) + '\n')
        log, seconds = run_ngspice(deck, folder)
        cpu += seconds
        print(f'{deck.name} took {seconds:.1f} CPU-s')
        values = printed_values(log, [f'v({p})' for p in points])
        op[held] = [values[f'v({p})'] for p in points]
        for loop, kind in ((pair.diff, ''), (pair.common, 'cm_')):
            freq, ratio = loop_response(loop, folder)
            np.savetxt(folder / f'{prefix}{kind}loop.txt',
                       np.column_stack([freq, 20 * np.log10(np.abs(ratio)),
                                        np.degrees(np.angle(ratio))]),
                       header='frequency_hz magnitude_db phase_deg')
            result = loop_figures(freq, ratio)
            label = f'{prefix}{kind}loop'
            print(f'{label} crossings: ' + ', '.join(f'{f / 1e6:.1f} MHz at {m:.1f} deg'
                                                     for f, m in result['all_crossings']))
            figures[f'{prefix}{kind}phase_margin_deg'] = result['phase_margin_deg']
            figures[f'{prefix}{kind}ugf_mhz'] = result['ugf_hz'] / 1e6
            figures[f'{prefix}{kind}crossings'] = result['crossings']
            if result['gain_margin_db'] is None:
                print(f'{label}: phase stays above -180 deg up to {F_STOP / 1e9:g} GHz, '
                      f'where |T| is {result["top_db"]:.1f} dB, so no gain margin is printed')
            else:
                figures[f'{prefix}{kind}gain_margin_db'] = result['gain_margin_db']
            if result['low_gain_margin_db'] is not None:
                figures[f'{prefix}{kind}low_gain_margin_db'] = result['low_gain_margin_db']

    # clocked transient: the AC operating points against the end of the same phases
    kick_cycle = 20
    kick_at = phase_start(setup.integrating, kick_cycle) + 30e-9
    stop = phase_end(setup.integrating, kick_cycle) + 5e-9
    deck = folder / 'tran.sp'
    deck.write_text('\n'.join(pair.tran_deck(header, cells, stop, kick_at)) + '\n')
    _, seconds = run_ngspice(deck, folder)
    cpu += seconds
    print(f'{deck.name} took {seconds:.1f} CPU-s')
    time, waves = read_real(folder / 'tran.txt', len(points) + 1)
    if time[-1] < stop * 0.999:
        raise BenchError(f'the transient ended at {time[-1]:.4g} s')

    def sample(wave, at):
        """Mean over the last 10 ns before at, which averages out ringing."""
        grid = np.linspace(at - 10e-9, at, 201)
        return float(np.interp(grid, time, wave).mean())

    def ocm_at(at):
        return 0.5 * (sample(waves[-3], at) + sample(waves[-2], at))

    # Phases of cycle 19 end with x2 back at its start, after an odd number of DAC steps.
    for held, prefix in ((setup.integrating, ''), (hold, 'hold_')):
        at = phase_end(held, 19)
        clocked = [sample(wave, at) for wave in waves[:-1]]
        distance = [abs(a - b) for a, b in zip(op[held][:-2], clocked[:-2])]
        distance.append(abs(0.5 * (op[held][-2] + op[held][-1]) - 0.5 * (clocked[-2] + clocked[-1])))
        figures[f'{prefix}op_distance_mv'] = 1e3 * max(distance)
        figures[f'{prefix}cm_error_mv'] = 1e3 * (ocm_at(at) - sample(waves[-1], at))

    # A held phase that rings shows as ripple at its end. Its growth at 500 MHz
    # needs steps of 0.1 ns; 0.2 ns steps damp it to about two thirds.
    at = phase_end(hold, 19)
    tail = (time > at - 20e-9) & (time <= at)
    figures['hold_ripple_mv'] = 1e3 * float(np.ptp(waves[-3][tail] - waves[-2][tail]))

    # The kicked phase is compared with the same phase one cycle earlier, which
    # the common mode repeats to within a fraction of a millivolt.
    window = (time >= kick_at) & (time <= phase_end(setup.integrating, kick_cycle))
    ocm = 0.5 * (waves[-3] + waves[-2])
    deviation = np.abs(ocm[window] - np.interp(time[window] - PERIOD, time, ocm))
    figures['cm_kick_mv'] = 1e3 * float(deviation.max())
    outside = np.nonzero(deviation > 1e-3)[0]
    if len(outside) and outside[-1] == len(deviation) - 1:
        print('common mode is not back within 1 mV by the end of the kicked phase')
    elif len(outside):
        figures['cm_settle_ns'] = 1e9 * (time[window][outside[-1] + 1] - kick_at)
    else:
        figures['cm_settle_ns'] = 0.0
    figures['cpu_s'] = cpu
    return figures, pair.moved


def main(setup):
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        folder = Path(os.environ['SIGNOFF_DIR'])
    except KeyError as missing:
        print(f'{missing.args[0]} is not set; run this bench through signoff', file=sys.stderr)
        return 2
    figures = {}
    try:
        figures, moved = measure(setup, folder, header, netlist)
        for net, count in moved.items():
            print(f'probe on {net} moved the gates of {count} transistors')
    except (BenchError, OSError, ValueError) as error:
        print(f'{setup.cell} return ratio: {error}', file=sys.stderr)
        return 1
    finally:
        for name, value in figures.items():
            print(f'{name} = {value:.6g}')
    return 0
