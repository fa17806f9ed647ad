import pytest

from jonspan import monitor_logic as mon
from jonspan.monitor_logic import MonitorLogicError


def test_a_lane_of_rising_codes_reads_as_its_errors_about_the_mean():
    # sum 508, so pair 0 has E = 8 * 60 - 508 = -28 in T/12800, 14 in T/6400
    assert mon.errors([60, 61, 62, 63, 64, 65, 66, 67]) == [-14, -10, -6, -2, 2, 6, 10, 14]


def test_one_long_spacing_follows_its_pair_in_either_order():
    # sum 518: the 70 has E = 560 - 518 = 42, every 64 has E = 512 - 518 = -6
    codes = [64, 64, 70, 64, 64, 64, 64, 64]
    assert mon.errors(codes) == [-3, -3, 21, -3, -3, -3, -3, -3]
    assert mon.errors(codes[::-1]) == [-3, -3, -3, -3, -3, 21, -3, -3]


def test_halving_rounds_away_from_zero():
    # sum 1: E = 7 for pair 0 and -1 for the rest, so 4 and -1
    assert mon.errors([1, 0, 0, 0, 0, 0, 0, 0]) == [4, -1, -1, -1, -1, -1, -1, -1]
    # sum 2: E = 14 and -2, so 7 and -1
    assert mon.errors([2, 0, 0, 0, 0, 0, 0, 0]) == [7, -1, -1, -1, -1, -1, -1, -1]
    assert mon.errors([64] * 8) == [0] * 8


def test_errors_saturate_at_127():
    # E = 1016 - 127 = 889 gives 445, and the others -127 give -64; the mirror image
    assert mon.errors([127, 0, 0, 0, 0, 0, 0, 0]) == [127] + [-64] * 7
    assert mon.errors([0] + [127] * 7) == [-127] + [64] * 7


@pytest.mark.parametrize("codes", [[64] * 7, [64] * 9, [64] * 7 + [128], [64] * 7 + [-1], [64] * 7 + [1.5]])
def test_garbled_codes_are_refused(codes):
    with pytest.raises(MonitorLogicError):
        mon.errors(codes)


def test_register_holds_sign_and_size():
    assert mon.register(-14) == 0x8E
    assert mon.register(14) == 0x0E
    assert mon.from_register(0x8E) == -14
    assert mon.from_register(0x7F) == 127
    assert all(mon.from_register(mon.register(error)) == error for error in range(-127, 128))
    for bad in (0x80, 256, -1):
        with pytest.raises(MonitorLogicError):
            mon.from_register(bad)
    with pytest.raises(MonitorLogicError):
        mon.register(128)


def test_flags_mark_sizes_beyond_the_threshold_in_either_order():
    assert mon.flags([52, -52, 51, -51, 0, 0, 0, 0], 51) == 0b0000_0011
    assert mon.flags([0, 0, 0, 0, -51, 51, -52, 52], 51) == 0b1100_0000
    assert mon.flags([0] * 8, 0) == 0
    with pytest.raises(MonitorLogicError):
        mon.flags([0] * 8, 256)


def test_a_unit_is_a_6400th_of_the_period():
    # 250 ps at N = 16 and 400 ps at N = 10
    assert mon.unit_ps(16) == pytest.approx(0.0390625)
    assert mon.unit_ps(10) == pytest.approx(0.0625)
    assert mon.code_ps(16) == pytest.approx(8 * mon.unit_ps(16) / 2)
    with pytest.raises(MonitorLogicError):
        mon.unit_ps(0)


def test_the_threshold_after_reset_is_2_ps_at_the_reset_n():
    # 2 / 0.0390625 = 51.2, and 2 / 0.0625 = 32 exactly
    assert mon.threshold_units(2.0, 16) == 51 == mon.RESET_THRESHOLD
    assert mon.threshold_units(2.0, 10) == 32
    with pytest.raises(MonitorLogicError):
        mon.threshold_units(10.0, 16)  # 256 units
    with pytest.raises(MonitorLogicError):
        mon.threshold_units(-1.0, 16)


def test_search_walks_down_from_the_top_bit():
    code, tried = mon.search(lambda trial: trial <= 37)
    assert code == 37
    assert tried == [64, 32, 48, 40, 36, 38, 37]
    assert mon.search(lambda trial: True)[0] == 127
    assert mon.search(lambda trial: False)[0] == 0


def test_waits_cover_the_worst_corner_with_half_again():
    # pair 311.5 ns at ss, 1.5 * 311.5 / 4 = 116.8; zero 28.0 ns at ff, 1.5 * 28 / 4 = 10.5
    assert mon.pair_settle_cycles() == 117
    assert mon.first_settle_cycles() == 234
    assert mon.recovery_cycles() == 11


def test_a_lane_reads_in_1374_cycles():
    # zero 1, recovery 11 and seven comparisons of four cycles, the last ending at its decision
    assert mon.pair_cycles() == 39
    # start 1, settling 234 + 7 * 117, pairs 8 * 39, errors 8
    assert mon.read_cycles() == 1374
