import pytest

from jonspan.design import SIZED
from jonspan.sizing import filter_from_netlist, netlist, size

TEXT = """* other cells
.subckt pfd a b
C1 a 0 {9e-15*cap_scale}
.ends
.subckt loop_filter vcp vtune vss
C1 vcp vss {1.5e-13*cap_scale}  $ pole
R2 vcp mid {1.2e+04*res_scale}
C2 mid vss {4.8e-12*cap_scale}
R3 vcp vtune {5.4e4*res_scale}
C3 vtune vss {3.0e-14*cap_scale}
Cw vtune vss {wire_cap*wire_scale}
.ends loop_filter
"""


def test_parts_read_from_the_loop_filter_only():
    parts = filter_from_netlist(TEXT)
    assert (parts.c1, parts.r2, parts.c2, parts.r3, parts.c3) == pytest.approx((1.5e-13, 1.2e4, 4.8e-12, 5.4e4, 3.0e-14))


def test_spread_and_header_gate():
    parts = filter_from_netlist(TEXT, res_scale=1.2, cap_scale=0.8, header_gate=2e-15)
    assert parts.r2 == pytest.approx(1.44e4)
    assert parts.c2 == pytest.approx(3.84e-12)
    assert parts.c3 == pytest.approx(0.8 * 3.0e-14 + 2e-15)


def test_missing_parts_fail():
    with pytest.raises(ValueError):
        filter_from_netlist(TEXT.replace("R3 vcp vtune {5.4e4*res_scale}", ""))
    with pytest.raises(ValueError):
        filter_from_netlist("* nothing here\n")


def test_generated_netlist_reads_back():
    _, parts = size(SIZED)
    text = netlist(SIZED, parts, "python3 -m jonspan.sizing --write")
    back = filter_from_netlist(text, header_gate=SIZED.header_gate)
    assert back.c1 == pytest.approx(parts.c1, rel=1e-3)
    assert back.c3 == pytest.approx(parts.c3, rel=1e-3)
    assert back.r3 == pytest.approx(parts.r3, rel=1e-3)


def test_negative_or_repeated_parts_fail():
    with pytest.raises(ValueError):
        filter_from_netlist(TEXT.replace("{1.2e+04*res_scale}", "{-1.2e+04*res_scale}"))
    with pytest.raises(ValueError):
        filter_from_netlist(TEXT.replace("{3.0e-14*cap_scale}", "{0*cap_scale}"))
    with pytest.raises(ValueError):
        filter_from_netlist(TEXT.replace("Cw vtune", "C3 vtune vss {1e-14*cap_scale}\nCw vtune"))
