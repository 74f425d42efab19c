"""Known answers for the finger merge of extracted netlists, and its refusals."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, 'tests', 'cases')
SCRIPT = os.path.join(ROOT, 'layout', 'merge_parallel.py')

sys.path.insert(0, os.path.join(ROOT, 'layout'))
import merge_parallel  # noqa: E402


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith('X'):
            found[fields[0]] = fields
    return found


def param(fields, key):
    for field in fields:
        if field.startswith(key + '='):
            return field.split('=', 1)[1]
    return None


class MergeCase(unittest.TestCase):
    def test_fingers_merged(self):
        text, before, after = merge_parallel.merge(read_case('merge_fingers.spice'))
        found = devices(text)
        self.assertEqual((before, after), (6, 3))
        self.assertEqual(param(found['X0'], 'm'), '3')
        self.assertEqual(param(found['X3'], 'm'), '1')
        self.assertEqual(param(found['X4'], 'm'), '3')
        self.assertNotIn('X1', found)
        self.assertNotIn('X5', found)

    def test_swapped_finger_keeps_its_junctions(self):
        text, _, _ = merge_parallel.merge(read_case('merge_fingers.spice'))
        merged = devices(text)['X0']
        self.assertEqual(merged[1:6], ['out', 'in', 'vss', 'vss', 'sg13_hv_nmos'])
        self.assertEqual((param(merged, 'ad'), param(merged, 'as')), ('0.76p', '1.36p'))
        self.assertEqual((param(merged, 'pd'), param(merged, 'ps')), ('4.38u', '8.68u'))

    def test_other_lines_pass_through(self):
        text, _, _ = merge_parallel.merge(read_case('merge_fingers.spice'))
        self.assertIn('X6 out vss cap_cmim l=5.72u w=5.72u', text)
        self.assertIn('C0 out vss 1.5f', text)
        self.assertIn('.subckt pair vdd vss in out', text)

    def test_unequal_junctions_kept_apart_in_both_orders(self):
        text = read_case('merge_junctions_differ.spice')
        lines = text.splitlines()
        swapped = '\n'.join(lines[:2] + [lines[3], lines[2]] + lines[4:])
        for case in (text, swapped):
            merged, before, after = merge_parallel.merge(case)
            self.assertEqual((before, after), (2, 2))
            self.assertEqual(sorted(param(f, 'm') for f in devices(merged).values()), ['1', '1'])

    def test_garbled_parameter_fails(self):
        text = read_case('merge_fingers.spice').replace('w=8u', 'w8u')
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(text)

    def test_missing_size_fails(self):
        text = read_case('merge_fingers.spice').replace(' l=1u m=2', ' m=2')
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(text)

    def test_unclosed_subckt_fails(self):
        text = read_case('merge_fingers.spice').replace('.ends', '')
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(text)

    def test_no_subckt_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge('X0 out in vss vss sg13_hv_nmos w=4u l=6u\n')

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, 'none.spice'),
                                  os.path.join(folder, 'out.spice')], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn('error', run.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, 'out.spice')))


if __name__ == '__main__':
    unittest.main()
