"""Deliberate test bug: doubles the generator's fingers in this copy's negres design file.

Applied by signoff to a copy of the project (faults nr_width_doubled and nr_width_doubled_mc) before
make bpf remakes the netlists and the layout from it. The mirror and the DAC are left as sized, so the
doubled device runs at the same tail current; the trim search in every bench then trims it as it would
a part on the tester.

    python tests/faults/nr_width_doubled.py [designs/negres.yaml]
"""
import sys
from pathlib import Path

# this copy's own package, not whichever one is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from tatra import design  # noqa: E402


def main(argv: list[str]) -> int:
    path = argv[0] if argv else "designs/negres.yaml"
    values = design.load_negres(path)
    values["generator"]["ng"] *= 2
    design.save(path, values, "deliberate test bug: generator fingers doubled by tests/faults/nr_width_doubled.py",
                force=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
