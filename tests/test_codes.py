import numpy as np
import pytest

from initap import codes

def test_flip_point_in_both_orders():
    leads = np.arange(-1.0, 1.01, 0.25)
    decided = (leads > 0.3).astype(int)
    assert codes.flip_point(leads, decided) == pytest.approx(0.375)
    assert codes.flip_point(leads[::-1], decided[::-1]) == pytest.approx(0.375)
    with pytest.raises(codes.CodeError):
        codes.flip_point(leads, np.ones_like(decided))
    stray = decided.copy()
    stray[0] = 1
    with pytest.raises(codes.CodeError):
        codes.flip_point(leads, stray)


def test_bad_input_fails():
    with pytest.raises(codes.CodeError):
        codes.bits(32)
    with pytest.raises(codes.CodeError):
        codes.flip_point([0.0, float("nan")], [0, 1])
    with pytest.raises(codes.CodeError):
        codes.flip_point([0.0, 1.0], [1, 0])


def test_fit_cursors_known():
    rng = np.random.default_rng(5)
    levels = rng.integers(0, 4, 200)
    truth = {-1: 0.004, 0: 0.072, 1: 0.025, 2: 0.008, 3: 0.002, 4: 0.0}
    centred = levels - 1.5
    samples = np.full(len(levels), 0.35)
    for k, g in truth.items():
        samples += g * np.roll(centred, k)
    values, mid, residual = codes.fit_cursors(levels, samples, before=1, after=4)
    for k, g in truth.items():
        assert values[k] == pytest.approx(g, abs=1e-9)
    assert mid == pytest.approx(0.35) and residual < 1e-9


def test_fit_cursors_needs_symbols():
    with pytest.raises(codes.CodeError):
        codes.fit_cursors([0, 1, 2], [0.1, 0.2, 0.3])


RX = """xlhe tne nhe the_0 the_1
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline lift=15
xlme tne nme tme_0
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline
xlle tne nle tle_0
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline lift=-16
xlho tno nho tho_0
+ vdd vss rx_tline
+ lift=15
xlmo tno nmo tmo_0 vdd vss rx_tline
xllo tno nlo tlo_0 vdd vss rx_tline lift=-16
xbhe tpe phe che_0 vdd vss rx_tbuf lift=15
xbme tpe pme cme_0 vdd vss rx_tbuf
xble tpe ple cle_0
+ vdd vss rx_tbuf lift=-16
xbho tpo pho cho_0 vdd vss rx_tbuf lift=15
xbmo tpo pmo cmo_0 vdd vss rx_tbuf
xblo tpo plo clo_0 vdd vss rx_tbuf lift=-16
"""


def test_role_lifts_read_from_the_receiver():
    assert codes.line_lifts(RX) == {"he": 15, "me": 0, "le": -16, "ho": 15, "mo": 0, "lo": -16}
    with pytest.raises(codes.CodeError):
        codes.line_lifts(RX.replace("lift=-16\n", "\n", 1))
    with pytest.raises(codes.CodeError):
        codes.line_lifts(RX.replace("xlmo", "xlmx"))
    # a buffer without its line's lift, or missing
    with pytest.raises(codes.CodeError):
        codes.line_lifts(RX.replace("rx_tbuf lift=15\nxbme", "rx_tbuf\nxbme"))
    with pytest.raises(codes.CodeError):
        codes.line_lifts(RX.replace("xblo", "xblx"))
