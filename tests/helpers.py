"""Shared helpers of the unit tests."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent


def figures(stdout):
    """Figures printed as 'name = number' lines."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def run_post(module, folder):
    """A post script of a deck bench, run on a run folder as signoff runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", module], cwd=PROJECT, env=environment,
        capture_output=True, text=True, timeout=60)


class FolderTest(unittest.TestCase):
    """A test case that works in a fresh temporary folder, self.folder."""

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()
