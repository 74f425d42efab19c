"""The macro's xschem symbol against the top level's port order."""

import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, 'tests', 'cases', 'sc_integrator_instance.sch')
TOP = os.path.join(ROOT, 'spice', 'sc_integrator.spice')
XSCHEMRC = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'xschem', 'xschemrc')


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == '.subckt' and words[1] == name:
            return words[2:]
    raise ValueError(f'no .subckt {name}')


def instance_nets(text, instance, model):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == instance:
            if words[-1] != model:
                raise ValueError(f'{instance} is a {words[-1]}, not a {model}')
            return words[1:-1]
    raise ValueError(f'no instance {instance}')


class SymbolPins(unittest.TestCase):
    def netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            home = os.path.join(folder, 'home')
            os.makedirs(os.path.join(home, '.xschem'))
            subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--tcl', 'set undo_type memory',
                            '--rcfile', XSCHEMRC,
                            '--tcl', f'append XSCHEM_LIBRARY_PATH :{os.path.join(ROOT, "xschem")}',
                            '-o', folder, CASE],
                           check=True, capture_output=True, env=dict(os.environ, HOME=home, PDK='ihp-sg13g2'), timeout=120)
            with open(os.path.join(folder, 'sc_integrator_instance.spice')) as handle:
                return handle.read()

    def test_pins_in_top_level_order(self):
        ports = subckt_ports(open(TOP).read(), 'sc_integrator')
        nets = instance_nets(self.netlist(), 'x1', 'sc_integrator')
        self.assertEqual(nets, [f'a_{port}' for port in ports])

    def test_symbol_brings_no_empty_subckt(self):
        heads = [line.split()[:2] for line in self.netlist().lower().splitlines() if line.strip()]
        self.assertNotIn(['.subckt', 'sc_integrator'], heads)

    def test_missing_instance_fails(self):
        with self.assertRaises(ValueError):
            instance_nets('x2 a b sc_integrator\n', 'x1', 'sc_integrator')

    def test_other_model_fails(self):
        with self.assertRaises(ValueError):
            instance_nets('x1 a b ota\n', 'x1', 'sc_integrator')

    def test_missing_subckt_fails(self):
        with self.assertRaises(ValueError):
            subckt_ports('.subckt ota a b\n.ends\n', 'sc_integrator')


if __name__ == '__main__':
    unittest.main()
