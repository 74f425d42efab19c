"""Tests of the reader behind the datasheet's sequence plot."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sequence_plot  # noqa: E402


def write(text):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "sequence.txt"
    path.write_text(text)
    return path


def waveform(rows=200, columns=None):
    names = columns or sequence_plot.COLUMNS
    lines = [" ".join(names)]
    for k in range(rows):
        t = k * 1e-8
        lines.append(" ".join([f"{t:.6e}"] + [f"{c + 0.5 * k:.6e}" for c in range(1, len(names))]))
    return "\n".join(lines) + "\n"


class ReadTest(unittest.TestCase):
    def test_columns_by_name(self):
        waves = sequence_plot.read(write(waveform()))
        self.assertAlmostEqual(waves["time"][10], 1e-7)
        self.assertAlmostEqual(waves["v(out)"][4], 5 + 2.0)
        self.assertAlmostEqual(waves["i(vdd)"][0], 9.0)

    def test_swapped_columns_refused(self):
        names = list(sequence_plot.COLUMNS)
        names[5], names[6] = names[6], names[5]
        with self.assertRaises(ValueError):
            sequence_plot.read(write(waveform(columns=names)))

    def test_short_or_empty_refused(self):
        with self.assertRaises(ValueError):
            sequence_plot.read(write(waveform(rows=3)))
        with self.assertRaises((ValueError, StopIteration)):
            sequence_plot.read(write(""))

    def test_garbled_number_refused(self):
        text = waveform().replace("1.000000e-07", "1.0x0e-07", 1)
        with self.assertRaises(ValueError):
            sequence_plot.read(write(text))

    def test_missing_file_refused(self):
        with self.assertRaises(OSError):
            sequence_plot.read(Path(tempfile.mkdtemp()) / "none.txt")


if __name__ == "__main__":
    unittest.main()
