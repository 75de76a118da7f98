import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATES = re.compile(r'\bsignoff (sim|run)\b|crossings\.py')
LAYOUT = 'layout/anosdm_ota1.py'


def phony_targets():
    text = (ROOT / 'Makefile').read_text()
    found = re.search(r'^\.PHONY:(.*)$', text, flags=re.M)
    assert found, 'the Makefile declares no .PHONY targets'
    return found.group(1).split()


def dry_run(target):
    result = subprocess.run(['make', '-n', '-B', '-C', str(ROOT), target],
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def first(lines, test):
    return next((index for index, line in enumerate(lines) if test(line)), None)


@pytest.mark.parametrize('target', phony_targets())
def test_layout_is_drawn_before_any_simulation(target):
    lines = dry_run(target)
    simulation = first(lines, lambda line: SIMULATES.search(line))
    if simulation is None:
        return
    layout = first(lines, lambda line: LAYOUT in line)
    assert layout is not None and layout < simulation, \
        f'make {target} simulates before it draws {LAYOUT}'


def test_the_check_sees_a_missing_layout_step(tmp_path):
    (tmp_path / 'Makefile').write_text('modulator:\n\tsignoff sim signoff/anosdm.toml modulator_dc\n')
    result = subprocess.run(['make', '-n', '-C', str(tmp_path), 'modulator'],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert first(lines, lambda line: SIMULATES.search(line)) is not None
    assert first(lines, lambda line: LAYOUT in line) is None


def test_the_modulator_target_simulates():
    assert first(dry_run('modulator'), lambda line: SIMULATES.search(line)) is not None
