# ============================================================================
# tests/test_rawfile.py   reading ngspice ASCII raw files
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import read_raw
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_reads_the_noise_of_a_divider():
    vectors = read_raw(CASES / "divider_noise.raw")
    assert list(vectors["frequency"]) == [49e3, 50e3, 51e3]
    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * 5e3)
    assert vectors["onoise_spectrum"][1] == pytest.approx(thermal, rel=1e-5)
    assert vectors["onoise_r1"][1] == pytest.approx(thermal / np.sqrt(2), rel=1e-5)
    assert vectors["inoise_spectrum"][1] == pytest.approx(2 * thermal, rel=1e-5)
    assert vectors["onoise_r2_1overf"][2] == 0


@pytest.mark.parametrize("case, message", [("divider_noise_garbled.raw", "not a number"),
                                           ("divider_noise_short.raw", "value words"),
                                           ("absent.raw", "no such file"),
                                           ("rc_transient.txt", "not an ASCII raw file")])
def test_bad_raw_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(CASES / case)


def test_complex_plot_fails(tmp_path):
    text = (CASES / "divider_noise.raw").read_text().replace("Flags: real", "Flags: complex")
    (tmp_path / "complex.raw").write_text(text)
    with pytest.raises(MeasureError, match="real plot"):
        read_raw(tmp_path / "complex.raw")
