"""Write the block runs used by tests/test_model.py from a model bench run folder.

The rows from 2.0 to 2.9 GHz in 100 MHz steps are kept, which is enough for the
narrow-band fit. Run it with the run folder, for example
python3 tests/cases/model_blocks/make_case.py build/signoff/goldphase.sim.model/spec/model/tt
"""

import sys
from pathlib import Path

LOW_HZ, HIGH_HZ, STEP_HZ = 2.0e9, 2.9e9, 100e6


def keep(line):
    frequency = float(line.split()[0])
    steps = (frequency - LOW_HZ) / STEP_HZ
    return LOW_HZ - 1 <= frequency <= HIGH_HZ + 1 and abs(steps - round(steps)) < 1e-6


def main():
    source = Path(sys.argv[1])
    target = Path(__file__).parent
    files = sorted([*source.glob("blocks_*.dat"), *source.glob("vga_*.dat")])
    if not files:
        sys.exit(f"make_case: no block runs in {source}")
    for path in files:
        header, *rows = path.read_text().strip().split("\n")
        (target / path.name).write_text("\n".join([header, *filter(keep, rows)]) + "\n")
    print(f"make_case: wrote {len(files)} files to {target}")


if __name__ == "__main__":
    main()
