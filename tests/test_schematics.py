"""The leaf schematics against their generators, and the drawing checks of the writer."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, 'cells', 'gen')
sys.path.insert(0, GEN)

import grid  # noqa: E402

XSCHEMRC = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'xschem', 'xschemrc')
GENERATORS = {'sink_bias': 'gen_bias.py', 'sink_dac': 'gen_dac.py', 'sink_ccii': 'gen_ccii.py',
              'sink_core': 'gen_core.py'}


@pytest.mark.parametrize('cell', sorted(GENERATORS))
def test_committed_schematic_is_what_its_generator_types(cell, tmp_path):
    copy = tmp_path / 'cells'
    shutil.copytree(os.path.join(ROOT, 'cells'), copy)
    subprocess.run([sys.executable, GENERATORS[cell]], cwd=copy / 'gen', check=True)
    with open(os.path.join(ROOT, 'cells', f'{cell}.sch')) as committed:
        assert (copy / f"{cell}.sch").read_text() == committed.read()


def netlist(schematic, folder):
    home = folder / 'home'
    (home / '.xschem').mkdir(parents=True)
    subprocess.run(['xschem', '--rcfile', XSCHEMRC, '-n', '-s', '-q', '-x', '-o', str(folder),
                    '--tcl', 'set top_is_subckt 1; set undo_type memory', schematic],
                   env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, timeout=120)
    name = os.path.splitext(os.path.basename(schematic))[0]
    devices = {}
    for line in (folder / f'{name}.spice').read_text().splitlines():
        words = line.split()
        if words and words[0][0] in 'XD':
            devices[words[0][1:] if words[0][0] == 'X' else words[0]] = words[1:]
    return devices


@pytest.mark.parametrize('cell', ['sink_bias', 'sink_ccii'])
def test_drawn_cell_connects_as_its_table(cell, tmp_path):
    generator = __import__(GENERATORS[cell][:-3])
    devices = netlist(os.path.join(ROOT, 'cells', f'{cell}.sch'), tmp_path)
    rows = [row for row in generator.rows if not row[0].startswith('#')]
    assert len(devices) == len(rows)
    for name, kind, pins, _, _ in rows:
        nets = pins.split()
        if kind == grid.CP:
            nets = nets[:1] + ['VSS']
        assert devices[name][:len(nets)] == nets, name


def drawn_pair():
    sheet = grid.Sheet('test', ['VDD', 'VSS'])
    sheet.nmos('MA', 'x', 'g', 'VSS', '1u', '1u', at=(0, 0))
    sheet.nmos('MB', 'y', 'g', 'VSS', '1u', '1u', at=(100, 0))
    return sheet


def test_wire_between_pins_of_one_net_is_drawn():
    sheet = drawn_pair()
    sheet.join('MA.S', 'MB.S')
    text = sheet.text()
    assert 'N 20 30 120 30 {lab=VSS}' in text
    assert text.count('lab_wire.sym') == 1
    # the two gates and drains are left to labels
    assert 'lab=g}' in text and 'lab=x}' in text and 'lab=y}' in text


def test_wire_that_joins_two_nets_is_refused():
    sheet = drawn_pair()
    sheet.join('MA.D', 'MB.D')
    with pytest.raises(grid.DrawingError, match='touches a wire'):
        sheet.text()


def test_wire_running_over_a_pin_of_another_net_is_refused():
    sheet = drawn_pair()
    # from MA's gate across to MB's gate passes over MA's bulk pin (VSS)
    sheet.wire('MA.G', 'MB.G')
    with pytest.raises(grid.DrawingError, match='MA.B'):
        sheet.text()


def test_slanted_wire_is_refused():
    sheet = drawn_pair()
    with pytest.raises(grid.DrawingError, match='not horizontal or vertical'):
        sheet.wire((0, 0), (10, 10))
