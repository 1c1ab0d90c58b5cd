import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

EXTRACTED = """.subckt det_core GS GR XS XR YS YR VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=0.775
X1 XS GS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=0.775
X2 XR GR net_1 VSS sky130_fd_pr__nfet_01v8 w=7.75 l=0.775
X39 VSS GS XS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=0.775
X40 YS XS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X41 YR XR VSS VSS sky130_fd_pr__nfet_01v8
+ w=5 l=1
Cw0 GR GS 3e-16
.ends
"""


def test_devices_of_a_drawn_core():
    paths, inputs = noise.core_devices(EXTRACTED)
    assert paths == ["x1", "x2", "x39"]
    assert inputs == ["x40", "x41"]


def test_core_without_replica_fails():
    with pytest.raises(noise.BenchError):
        noise.core_devices(EXTRACTED.replace("XR GR net_1", "XR VSS net_1"))


def test_deck_lists_the_drawn_devices():
    paths, inputs = noise.core_devices(EXTRACTED)
    text = noise.deck((ROOT / "benches" / "noise.sp").read_text(), "h.spice", "n.spice", ROOT, paths, inputs)
    assert "foreach dev x1 x2 x39\n" in text
    assert "foreach dev x40 x41\n" in text
    assert ".param vdd=" not in text
    assert '.include "n.spice"' in text


def test_deck_without_device_lists_fails():
    with pytest.raises(noise.BenchError):
        noise.deck("* empty\n", "h.spice", "n.spice", ROOT, ["x1"], ["x2"])


def test_figures_take_named_numbers_only():
    log = "noise_na = 1.1\nwarning: x\n  z_low =  4.4e+05\nnoise_na = 1.1 from= 3\n"
    assert noise.figures(log) == [("noise_na", "1.1"), ("z_low", "4.4e+05")]
