import pathlib

import pytest

from mertia.spice import printed_values, run
from mertia.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Ideal feedback network: R0 + code * LSB + the half-LSB segment unless SEARCH is high, all
# ten times larger when RANGE is high, and one Cf a side.
IDEAL_FBNET = """
.param vdd=1.2 vddd=1.2
.subckt mertia_fbnet VGP VGN OTAP OTAN DMP DMN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH RANGE
+ DPH1 DPH1B DPH2 DPH2B VDDD VSS
Bcode code 0 v = 32*u(v(TRIM5)-0.6) + 16*u(v(TRIM4)-0.6) + 8*u(v(TRIM3)-0.6)
+ + 4*u(v(TRIM2)-0.6) + 2*u(v(TRIM1)-0.6) + u(v(TRIM0)-0.6)
Bres res 0 v = (1 + 9*u(v(RANGE)-0.6)) * ({r0} + {lsb}*v(code) + {half}*(1 - u(v(SEARCH)-0.6)))
Ba OTAP VGN i = (v(OTAP) - v(VGN)) / v(res)
Bb OTAN VGP i = (v(OTAN) - v(VGP)) / (v(res) + {skew})
Ca VGN OTAP {cfa}
Cb VGP OTAN {cfb}
.ends mertia_fbnet
"""


def trimdac(tmp_path, monkeypatch, range_=0, r0=430e3, lsb=2.2e3, half=1.1e3, skew=0.0,
            cfa=1.4e-12, cfb=1.4e-12):
    monkeypatch.setenv("ROOT", str(ROOT))
    deck = (ROOT / "benches" / "trimdac.sp").read_text()
    title, rest = deck.split("\n", 1)
    network = IDEAL_FBNET.format(r0=r0, lsb=lsb, half=half, skew=skew, cfa=cfa, cfb=cfb)
    rest = rest.replace(".param range=0", f".param range={range_}")
    return printed_values(run(title + "\n" + network + rest, tmp_path, "trimdac"))


@pytest.mark.parametrize("range_, scale", [(0, 1), (1, 10)])
def test_known_network_in_each_range(tmp_path, monkeypatch, range_, scale):
    values = trimdac(tmp_path, monkeypatch, range_=range_)
    assert values["lsb_max_pct"] == pytest.approx(0.44, rel=1e-4)
    assert values["step_min_pct"] == pytest.approx(0.44, rel=1e-4)
    assert values["search_step_pct"] == pytest.approx(0.22, rel=1e-4)
    assert values["r_code0_kohm"] == pytest.approx(431.1 * scale, rel=1e-5)
    assert values["r_code63_kohm"] == pytest.approx((431.1 + 63 * 2.2) * scale, rel=1e-5)
    assert values["side_mismatch_ohm"] < 1e-3 * scale
    assert values["cf_pf"] == pytest.approx(1.4, rel=1e-4)
    assert values["cf_match_pct"] < 1e-4


def test_skewed_side_and_reversed_segment(tmp_path, monkeypatch):
    values = trimdac(tmp_path, monkeypatch, half=-1.1e3, skew=50.0)
    assert values["search_step_pct"] == pytest.approx(-0.22, rel=1e-4)
    assert values["side_mismatch_ohm"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("cfa, cfb", [(1.4e-12, 1.442e-12), (1.442e-12, 1.4e-12)])
def test_unequal_feedback_capacitors_in_both_orders(tmp_path, monkeypatch, cfa, cfb):
    values = trimdac(tmp_path, monkeypatch, cfa=cfa, cfb=cfb)
    assert values["cf_match_pct"] == pytest.approx(200 * 0.042 / 2.842, rel=1e-3)
    assert values["cf_pf"] == pytest.approx(1.421, rel=1e-4)


def test_feedback_capacitance_not_positive_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        trimdac(tmp_path, monkeypatch, cfb=-1e-15)
