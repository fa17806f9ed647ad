import re

import numpy as np
import pytest

from jonspan import mismatch

NETLIST = """* small block
.subckt block a b vdd vss
Nn1 a b vss vss nmos_lvt nfin=2 $ input
Np1 a b vdd vdd pmos_lvt nfin=8
Xstack b a vss block_stack nfin=32 $ tail
Cwire a vss {wire_cap*wire_scale}
R1 a b {1k*res_scale}
.ends block

.subckt block_stack d g s nfin=1
Nn1 d g m s nmos_slvt nfin={nfin} $ drain side
Nn2 m g s s nmos_lvt nfin={nfin}
Cm m s {wire_cap*wire_scale}
.ends block_stack
Ndriver out in 0 0 nmos_lvt nfin=2
"""

DRAW = re.compile(r"(?:delvtrand|dvt_\w+)=(-?[0-9.]+e[-+][0-9]+)")


def draws(text):
    return [float(value) for value in DRAW.findall(text)]


def many_devices(nfin, count=3000):
    lines = [".subckt many a vss"]
    lines += [f"Nd{index} a a vss vss nmos_lvt nfin={nfin}" for index in range(count)]
    return "\n".join(lines + [".ends many"])


def test_fixed_seed_gives_the_same_draw():
    first = mismatch.apply(NETLIST, 7, 0.015)
    assert first == mismatch.apply(NETLIST, 7, 0.015)
    assert first != mismatch.apply(NETLIST, 8, 0.015)
    assert len(draws(first)) == 4


def test_sigma_scales_with_inverse_root_of_nfin():
    two = np.std(draws(mismatch.apply(many_devices(2), 1, 0.015)))
    eight = np.std(draws(mismatch.apply(many_devices(8), 1, 0.015)))
    assert two == pytest.approx(0.015, rel=0.05)
    assert eight == pytest.approx(0.0075, rel=0.05)
    assert mismatch.device_sigma(0.015, 32) == pytest.approx(0.015 / 4)


def test_lines_that_are_not_devices_are_untouched():
    before = NETLIST.splitlines()
    after = mismatch.apply(NETLIST, 3, 0.015).splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old.startswith(("Nn", "Np", "Xstack", ".subckt block_stack")):
            assert new != old
        else:
            assert new == old
    assert "Ndriver out in 0 0 nmos_lvt nfin=2" in after


def test_device_draw_goes_before_the_comment():
    after = mismatch.apply(NETLIST, 3, 0.015).splitlines()
    line = next(line for line in after if line.startswith("Nn1 a b"))
    assert re.match(r"Nn1 a b vss vss nmos_lvt nfin=2 delvtrand=\S+ \$ input$", line)


def test_sized_by_parameter_draws_at_the_instance():
    after = mismatch.apply(NETLIST, 3, 0.015)
    assert ".subckt block_stack d g s nfin=1 dvt_nn1=0 dvt_nn2=0" in after
    assert "Nn1 d g m s nmos_slvt nfin={nfin} delvtrand={dvt_nn1} $ drain side" in after
    instance = next(line for line in after.splitlines() if line.startswith("Xstack"))
    assert re.search(r"dvt_nn1=\S+ dvt_nn2=\S+ \$ tail$", instance)
    wide = [mismatch.apply(NETLIST.replace("nfin=32", "nfin=2"), seed, 0.015) for seed in range(400)]
    narrow = [mismatch.apply(NETLIST, seed, 0.015) for seed in range(400)]

    def stack_draws(texts):
        return [draws(next(line for line in text.splitlines() if line.startswith("Xstack"))) for text in texts]

    assert np.std(stack_draws(wide)) / np.std(stack_draws(narrow)) == pytest.approx(4.0, rel=0.15)


def test_device_without_nfin_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("pmos_lvt nfin=8", "pmos_lvt"), 1, 0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("nfin=32", "w=32"), 1, 0.015)


def test_garbled_netlists_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace(".ends block_stack", ""), 1, 0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("nfin=8", "nfin=8 delvtrand=0.01"), 1, 0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("nfin=8", "nfin=eight"), 1, 0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, 1, -0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(None, 1, 0.015)
