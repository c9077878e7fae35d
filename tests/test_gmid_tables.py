"""Known-answer and garbled-input tests of scripts/gmid_tables.py's parsing and gm/ID maths."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gmid_tables  # noqa: E402

# Weak-inversion law ID = I0 exp(VGS / (n UT)): gm/ID = 1 / (n UT) exactly.
SLOPE_N = 1.4
THERMAL_V = 0.02585
GMID_EXPECTED = 1.0 / (SLOPE_N * THERMAL_V)  # 27.6 /V
GDS_EXPECTED = 2e-9  # id2 - id1 over DVDS_V, set below


def synthetic_text():
    vgs = np.arange(0.3, 0.6001, 0.01)
    id1 = 1e-9 * np.exp(vgs / (SLOPE_N * THERMAL_V))
    id2 = id1 + GDS_EXPECTED * gmid_tables.DVDS_V
    rows = ["v-sweep dc1.vgs dc1.id1 id2 dc1.vth"]
    rows += [f"{-v:.8e} {v:.8e} {i1:.8e} {i2:.8e} 1.0" for v, i1, i2 in zip(vgs, id1, id2)]
    return "\n".join(rows) + "\n"


def test_gmid_known_answer():
    table = gmid_tables.gmid_table(gmid_tables.parse_sweep(synthetic_text()), w_um=10)
    assert np.allclose(table["gm_id_per_v"], GMID_EXPECTED, rtol=0.01)
    assert np.allclose(table["gds_s"], GDS_EXPECTED, rtol=0.01)
    assert np.allclose(table["id_w_a_per_um"], table["id_a"] / 10)


def test_gmid_catches_factor_of_two():
    """A steeper law (half n) must give twice the gm/ID, not the same."""
    text = synthetic_text()
    sweep = gmid_tables.parse_sweep(text)
    sweep["id1"] = sweep["id1"] ** 2 / 1e-9  # exponent doubled
    table = gmid_tables.gmid_table(sweep)
    assert np.allclose(table["gm_id_per_v"], 2 * GMID_EXPECTED, rtol=0.01)


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("dc1.id1", "dc1.idx"),          # missing column
    lambda t: t.replace("1.0\n", "nan?\n", 1),           # non-numeric field
    lambda t: "\n".join(t.splitlines()[:2]),              # too short
    lambda t: t + "1.0 2.0\n",                            # short row
    lambda t: "",                                          # empty output
])
def test_garbled_input_raises(mangle):
    with pytest.raises(ValueError):
        gmid_tables.gmid_table(gmid_tables.parse_sweep(mangle(synthetic_text())))


def test_falling_vgs_raises():
    sweep = gmid_tables.parse_sweep(synthetic_text())
    sweep["vgs"] = sweep["vgs"][::-1]
    with pytest.raises(ValueError):
        gmid_tables.gmid_table(sweep)
