import matplotlib.image

import oscgen
from lasosc import plot

BEFORE = [0.2e-6, 0.3e-6] + [0.5e-6] * 14
AFTER = [(0.51e-6, 0.49e-6)] * 6


def test_png_of_the_osc_waveforms(tmp_path):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER)
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    png = tmp_path / "osc.png"
    assert plot.main([str(tmp_path / "osc.raw"), str(png)]) == 0
    height, width = matplotlib.image.imread(png).shape[:2]
    assert (width, height) == (900, 600)


def test_no_png_from_a_bad_raw(tmp_path):
    (tmp_path / "osc.raw").write_text("not a raw file\n")
    assert plot.main([str(tmp_path / "osc.raw"), str(tmp_path / "osc.png")]) == 1
    assert not (tmp_path / "osc.png").exists()
