"""The measures sit below the sizers: importing one never pulls in a sizer."""
import subprocess
import sys

import pytest

SIZERS = ("tatra.negres.dac", "tatra.negres.study", "tatra.synth.solver", "tatra.synth.size")


@pytest.mark.parametrize("module", ["tatra.measure.rneg", "tatra.measure.sparams", "tatra.measure.kick",
                                    "tatra.measure.startup", "tatra.need"])
def test_measure_imports_no_sizer(module):
    """A fresh interpreter that imports the module holds none of the sizer modules afterwards."""
    code = f"import sys, {module}; print(' '.join(sorted(m for m in sys.modules if m.startswith('tatra'))))"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    loaded = set(done.stdout.split())
    assert module in loaded
    assert not loaded & set(SIZERS), loaded & set(SIZERS)


def test_the_check_sees_a_sizer():
    """The same check on a sizer finds it, so an empty answer above means something."""
    code = "import sys, tatra.negres.dac; print(' '.join(m for m in sys.modules if m.startswith('tatra')))"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert "tatra.negres.dac" in done.stdout.split()
