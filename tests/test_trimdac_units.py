"""The typed-out unit instances of cells/trimdac.spice against their generator beside it."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import trimdac_units  # noqa: E402


def test_trimdac_units_match_their_generator():
    text = (ROOT / "cells" / "trimdac.spice").read_text().splitlines()
    start = text.index("* bit 0, 1 unit")
    end = text.index(".ends")
    assert text[start:end] == trimdac_units.lines()


def test_trimdac_has_63_units_and_a_centring_unit():
    instances = [line for line in trimdac_units.lines() if line.startswith("XU")]
    assert len(instances) == 64 * trimdac_units.STACK
