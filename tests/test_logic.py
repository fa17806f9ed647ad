import json
import os
import re
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

from benches import logic
from jonspan import curvature, design, trim_law
from jonspan.spice import ROOT


def test_rtl_synthesises():
    run = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr + run.stdout
    assert "ERROR" not in run.stdout + run.stderr


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert logic.run_reset(tmp_path) == 0


def test_reset_test_counts_an_unknown_output(tmp_path):
    # A copy of the RTL whose pfd_en output flop has lost its reset value
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "pll_ctrl.sv"
    text = top.read_text()
    planted = text.replace("      pfd_en_q <= 1'b0;\n", "", 1)
    assert planted != text
    top.write_text(planted)
    assert logic.run_reset(tmp_path, rtl) == 1


def test_bench_stops_on_rtl_that_does_not_build(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "regs.sv").write_text((rtl / "regs.sv").read_text().replace("endmodule", ""))
    with pytest.raises(Exception):
        logic.run_cocotb(tmp_path, rtl)
    with pytest.raises(logic.BenchError):
        logic.run_reset(tmp_path, rtl)


def test_parse_reset():
    assert logic.parse_reset("reset_checks = 69\nreset_unknown_outputs = 2\n") == 2
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknown_outputs = 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_checks = 0\nreset_unknown_outputs = 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("")


def spacing_read(lanes, cycles, planted, false_flags=0):
    return {"name": f"read of {lanes}", "n": 16, "lanes": lanes, "cycles": cycles, "false_flags": false_flags,
            "planted_flagged": planted, "worst_ps": 0.1}


def results(**changes):
    data = {"failures": 0, "messages": [], "false_flags": 0, "unreachable": [True, True],
            "detect": [96, 120, 101], "loop_gain": [("a", 0.02), ("b", -0.07), ("c", 0.05)],
            "settle": [("a", 5, 2e-4), ("b", 7, 4e-4)], "done": [],
            "spacing": [spacing_read(4, 5496, 2), spacing_read(4, 5500, 2), spacing_read(1, 1374, 1)]}
    data.update(changes)
    return data


def test_figures_pick_the_worst():
    values, name = logic.figures(results(), 0)
    # 5500 cycles at 250 MHz is 22 us; the one-lane read's single planted error is no miss
    assert values == {"failures": 0, "unreachable_reported": 1, "loop_gain_error_pct": 7.0,
                      "monitor_detect_cycles": 120, "monitor_false_flags": 0, "reset_unknown_outputs": 0,
                      "spacing_false_flags": 0, "spacing_planted_flagged": 2, "spacing_read_us": 22.0}
    assert name == "b"
    values, name = logic.figures(results(loop_gain=[("c", 0.05), ("b", -0.07), ("a", 0.02)],
                                         detect=[120, 96]), 3)
    assert (values["loop_gain_error_pct"], values["monitor_detect_cycles"], name) == (7.0, 120, "b")
    assert values["reset_unknown_outputs"] == 3


def test_spacing_figures_take_the_worst_read_in_either_order():
    reads = [spacing_read(4, 6000, 1, false_flags=2), spacing_read(4, 5496, 2, false_flags=1),
             spacing_read(1, 1374, 0)]
    for order in (reads, reads[::-1]):
        values, _ = logic.figures(results(spacing=order), 0)
        assert values["spacing_false_flags"] == 3
        assert values["spacing_planted_flagged"] == 1
        assert values["spacing_read_us"] == 24.0


def test_spacing_figures_of_missing_reads():
    with pytest.raises(logic.BenchError):
        logic.figures(results(spacing=[]), 0)
    with pytest.raises(logic.BenchError):
        logic.figures(results(spacing=[spacing_read(1, 1374, 1)] * 3), 0)
    data = results()
    del data["spacing"]
    with pytest.raises(logic.BenchError):
        logic.figures(data, 0)


def test_figures_of_a_missed_case():
    assert logic.figures(results(unreachable=[True, False]), 0)[0]["unreachable_reported"] == 0
    assert logic.figures(results(unreachable=[]), 0)[0]["unreachable_reported"] == 0
    with pytest.raises(logic.BenchError):
        logic.figures(results(detect=[]), 0)
    with pytest.raises(logic.BenchError):
        logic.figures(results(loop_gain=[]), 0)
    with pytest.raises(logic.BenchError):
        logic.figures(results(settle=[]), 0)


def test_package_matches_the_python_twin():
    assert (ROOT / "rtl" / "pll_ctrl_pkg.sv").read_text() == curvature.package_text()


def test_committed_curves_cover_every_corner():
    curves = curvature.load()
    names = sorted(setting.name for setting in curves)
    assert names == ["ff", "ff_wire_scale_2", "ss", "ss_wire_scale_2", "tt", "tt_wire_scale_2"]
    for ring in curves.values():
        assert ring(0, 0.22) > ring(0, 0.38) > ring(15, 0.38)


def synthetic(tmp_path, name, shape):
    folder = tmp_path / name
    folder.mkdir()
    lines = ["band,vtune_v,frequency_hz"]
    for band in range(16):
        for vtune in design.VTUNE_POINTS:
            lines.append(f"{band},{vtune},{shape(band, vtune):.9e}")
    path = folder / "curves.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def lock_cases(ring):
    return [trim_law.Case(f"{ring.setting.name} N={n}", "corners", curvature.Scaled(ring), n) for n in range(10, 17)]


def test_fit_of_straight_curves_is_one(tmp_path):
    path = synthetic(tmp_path, "tt", lambda band, v: 4e9 / 1.1 ** band * (1 - 1.0 * (v - 0.30)))
    ring = curvature.RingCurves(curvature.setting_of(path), curvature.read_bench_curves(path))
    coefficients, lock_residual, residual = curvature.fit([ring], lock_cases(ring))
    assert lock_residual < 1e-6
    assert residual < 1e-6
    # Every band has the same r at a given p, so evaluate on that line: r = 0.16 / (1.08 - 0.16 p)
    assert curvature.terms(0.4, 0.16 / (1.08 - 0.064)) @ coefficients == pytest.approx(1.0, abs=1e-6)
    up, down = curvature.half_ranges([ring])
    assert up == pytest.approx(0.08, rel=1e-6)
    assert down == pytest.approx(0.08, rel=1e-6)


def test_fit_of_curved_curves(tmp_path):
    # Slope grows toward vhi: k is below 1 near vlo (p = 0) and above it near vhi
    path = synthetic(tmp_path, "ss_wire_scale_2",
                     lambda band, v: 4.5e9 / 1.1 ** band * (1 - 1.0 * (v - 0.30) - 3.0 * (v - 0.30) ** 2))
    setting = curvature.setting_of(path)
    assert (setting.corner, setting.wire_scale) == ("ss", 2.0)
    ring = curvature.RingCurves(setting, curvature.read_bench_curves(path))
    cases = lock_cases(ring)
    coefficients, lock_residual, residual = curvature.fit([ring], cases)
    # The lock points come first, within 0.1% of their own best: the seven here (N = 10 to 16, one of them
    # in two bands by its counts' rounding) take 0.10%, and every band measured and stretched 4.2%
    assert len(curvature.lock_point_samples(cases)) == 7
    assert lock_residual < 0.002
    assert lock_residual < residual < 0.05
    low, high = (curvature.terms(p, 0.16) @ coefficients for p in (0.05, 0.95))
    assert low < 1 < high
    # Stretched copies keep the shape while r moves, so r must not stand in for the curvature. The lock
    # points all sit near one r, so r moves k by about 5% here, a tenth of what p does (0.64 to 1.42)
    for position in (0.2, 0.5, 0.8):
        narrow, wide = (curvature.terms(position, r) @ coefficients for r in (0.13, 0.26))
        assert abs(narrow - wide) < 0.1 * (high - low)


def test_stretched_ring_keeps_its_shape():
    curves = curvature.RingCurves(curvature.Setting("ff", 1.0),
                                  {band: [(v, 4e9 / 1.1 ** band * (1 - 1.2 * (v - 0.30) - 4 * (v - 0.30) ** 2))
                                          for v in design.VTUNE_POINTS] for band in range(16)})
    ring = curvature.stretched(curves, 3, 0.13, 16, 0.35, name="narrow")
    assert (ring.name, ring.setting.name) == ("narrow", "ff")
    assert ring.fine_range(3) == pytest.approx(0.13, rel=1e-9)
    vlo, vmid, vhi = curvature.design_clamp()
    span = ring(3, vlo) - ring(3, vhi)
    assert 16 * design.FREF == pytest.approx(ring(3, vmid) + 0.35 * span, rel=1e-12)
    # A place toward vlo is a faster target, so the lock point lies below vmid
    assert ring.lock_voltage(3, 16 * design.FREF) < vmid
    # Slope over chord at any vtune is the curve's own
    for vtune in (0.23, 0.30, 0.37):
        own = curves.slope(3, vtune) / (curves(3, vlo) - curves(3, vhi))
        assert ring.slope(3, vtune) / span == pytest.approx(own, rel=1e-9)


def test_bad_curve_files(tmp_path):
    with pytest.raises(curvature.CurveError):
        curvature.setting_of(tmp_path / "nokit" / "curves.csv")
    bad = tmp_path / "tt"
    bad.mkdir()
    (bad / "curves.csv").write_text("band,vtune\n0,0.3\n")
    with pytest.raises(curvature.CurveError):
        curvature.read_bench_curves(bad / "curves.csv")
    (bad / "curves.csv").write_text("band,vtune_v,frequency_hz\n0,0.3,oops\n")
    with pytest.raises(curvature.CurveError):
        curvature.read_bench_curves(bad / "curves.csv")
    with pytest.raises(curvature.CurveError):
        curvature.RingCurves(curvature.Setting("tt", 1.0), {0: [(0.22, 4e9), (0.38, 3.5e9)]})


def test_lock_voltage_rails_and_solves():
    ring = curvature.RingCurves(curvature.Setting("tt", 1.0),
                                {band: [(0.22, 4.4e9 / 1.1 ** band), (0.38, 3.6e9 / 1.1 ** band)]
                                 for band in range(16)})
    assert ring.lock_voltage(0, 4.0e9) == pytest.approx(0.30, abs=1e-9)
    assert ring.lock_voltage(0, 5.0e9) == 0.22
    assert ring.lock_voltage(0, 3.0e9) == 0.38
    assert ring.slope(0, 0.3) == pytest.approx(-5e9)
    assert np.isclose(ring(1, 0.30), 4.0e9 / 1.1)


PUMP_TRIM_TB = """
module pump_trim_tb;
  logic clk = 0, rst_n = 0, start = 0, done;
  logic [14:0] c_lo, c_hi;
  logic [4:0] ndiv;
  logic [3:0] trim, trim_next;
  logic [34:0] vectors [COUNT];
  int cycles;
  pump_trim u_trim (.clk_ref_i(clk), .rst_ni(rst_n), .init_i(1'b0), .start_i(start), .c_lo_i(c_lo),
                    .c_hi_i(c_hi), .ndiv_i(ndiv), .done_o(done), .trim_o(trim), .trim_next_o(trim_next));
  always #2 clk = ~clk;
  initial begin
    $readmemh("vectors.hex", vectors);
    #1 rst_n = 1;
    for (int i = 0; i < COUNT; i++) begin
      {ndiv, c_lo, c_hi} = vectors[i];
      @(negedge clk) start = 1;
      @(negedge clk) start = 0;
      cycles = 1;
      while (!done) begin
        @(negedge clk) cycles++;
      end
      @(negedge clk);
      $display("trim %0d cycles %0d", trim, cycles);
    end
    $finish;
  end
endmodule
"""


def trim_vectors(count, seed):
    """Counts that bracket the target, from narrow and wide fine ranges to the words' extremes."""
    generator = np.random.default_rng(seed)
    cases = [(16, 2048 + 300, 2048 - 300), (10, 32767, 0), (31, 32767, 3967), (0, 5, 0),
             (1, 129, 127), (16, 2049, 2047), (10, 1281, 0), (16, 32767, 2048)]
    while len(cases) < count:
        n = int(generator.integers(10, 17)) if len(cases) % 4 else int(generator.integers(0, 32))
        target = 128 * n
        spread = generator.choice([0.03, 0.15, 0.40, 2.5, 8.0])
        chord = max(1, int(target * generator.uniform(0.5, 1.0) * spread))
        c_lo = min(target + int(generator.integers(0, chord + 1)), (1 << 15) - 1)
        c_hi = max(c_lo - chord, 0)
        if c_hi > target or c_hi == c_lo:
            continue
        cases.append((n, c_lo, c_hi))
    return cases


def run_pump_trim(folder, package, cases):
    (folder / "vectors.hex").write_text("".join(f"{n << 30 | c_lo << 15 | c_hi:09x}\n" for n, c_lo, c_hi in cases))
    (folder / "pump_trim_tb.sv").write_text(PUMP_TRIM_TB.replace("COUNT", str(len(cases))))
    (folder / "pll_ctrl_pkg.sv").write_text(package)
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "pll_ctrl_pkg.sv", str(ROOT / "rtl" / "pump_trim.sv"),
                            "pump_trim_tb.sv"], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("trim ")]
    assert len(lines) == len(cases), run.stdout[-2000:] + run.stderr
    return [int(line[1]) for line in lines], [int(line[3]) for line in lines]


def test_pump_trim_matches_the_twin_bit_for_bit(tmp_path):
    from jonspan import calibration

    cases = trim_vectors(400, 7)
    codes, cycles = run_pump_trim(tmp_path, curvature.package_text(), cases)
    expected = [calibration.trim_from_counts(c_lo, c_hi, n) for n, c_lo, c_hi in cases]
    assert codes == expected
    assert len(set(codes)) > 8
    assert set(cycles) == {calibration.trim_cycles()}


# Trim law of 7.5% steps about code 3, and coefficients at the ends of wider words
WIDE_LAW = tuple(1.075 ** (code - 3) for code in range(16))


@pytest.mark.parametrize("coefficients", [None, (8191, -8192, 8191, 8191, -8192, 8191),
                                          (8191, -8192, 8191, -8192, 8191, -8192),
                                          (-30000, 2047, 99999, -77777, 12, 65535)])
def test_pump_trim_takes_its_widths_from_the_package(tmp_path, monkeypatch, coefficients):
    from jonspan import calibration

    monkeypatch.setattr(design, "TRIM_RATIOS", WIDE_LAW)
    monkeypatch.setattr(design, "RESET_TRIM", 3)
    if coefficients:
        monkeypatch.setattr(calibration, "CURVATURE_FX", coefficients)
    package = curvature.package_text()
    assert "localparam int unsigned RatioWidth = 14;" in package
    cases = trim_vectors(300, 11)
    codes, cycles = run_pump_trim(tmp_path, package, cases)
    expected = [calibration.trim_from_counts(c_lo, c_hi, n) for n, c_lo, c_hi in cases]
    assert codes == expected
    assert set(cycles) == {calibration.trim_cycles()}
    if coefficients is None:
        assert len(set(codes)) > 8
    corrections = [calibration.corrected_slope(c_lo, c_hi, n).correction for n, c_lo, c_hi in cases]
    if coefficients:
        assert calibration.CORRECTION_MAX in corrections or 0 in corrections


def test_pump_trim_ties_on_a_boundary(tmp_path, monkeypatch):
    # k = 1 makes S = 4096 D, and the slope target puts 2 G exactly on the boundary of codes 5 and 6,
    # then one count of N above it, where only the division's remainder tells the two apart
    from jonspan import calibration

    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    n, c_lo, c_hi = 16, 2048 + 200, 2048 - 200
    slope = calibration.corrected_slope(c_lo, c_hi, n).slope
    assert slope == 400 * one
    tie = calibration.trim_boundaries_fx()[5] * slope // (2 * n)
    codes = []
    for target, code in ((tie, 5), (tie + 1, 6)):
        monkeypatch.setattr(calibration, "SLOPE_TARGET_FX", target)
        folder = tmp_path / str(code)
        folder.mkdir()
        cases = [(n, c_lo, c_hi), (10, 1280 + 150, 1280 - 150)]
        found, _ = run_pump_trim(folder, curvature.package_text(), cases)
        assert found == [calibration.trim_from_counts(lo, hi, m) for m, lo, hi in cases]
        codes.append(found[0])
    assert codes == [5, 6]


def bench_module():
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    try:
        import cocotb_logic
    finally:
        sys.path.pop(0)
    return cocotb_logic


CLAMP_RUN_NS = {"ss": (109.6, 185.2, 51.4), "ss_wire_scale_2": (109.6, 185.2, 51.4),
                "tt": (28.9, 93.7, 27.7), "tt_wire_scale_2": (28.9, 93.7, 27.7),
                "ff": (14.7, 38.4, 15.0), "ff_wire_scale_2": (14.7, 38.4, 15.0)}


def test_clamp_time_constants_give_the_settling_run_times():
    bench = bench_module()
    vlo, vmid, vhi = curvature.design_clamp()
    assert sorted(bench.CLAMP_TAU_NS) == sorted(CLAMP_RUN_NS)
    for setting, times in CLAMP_RUN_NS.items():
        for tap, start, settled in zip((1, 3, 2), (vmid, vlo, vhi), times):
            remaining = abs(bench.TAPS[tap] - start) * np.exp(-settled / bench.CLAMP_TAU_NS[setting][tap])
            assert remaining == pytest.approx(1e-3, rel=1e-9)
    # vhi after the step from vlo at ss is the slowest, about 36 ns
    assert bench.CLAMP_TAU_NS["ss"][3] == pytest.approx(185.2 / np.log(160), rel=1e-9)
    assert bench.CLAMP_TAU_NS["ss"][3] == max(tau for taus in bench.CLAMP_TAU_NS.values() for tau in taus.values())


def test_every_ring_takes_the_clamp_settling_of_its_own_setting(monkeypatch):
    bench = bench_module()
    assert sorted(bench.CLAMP_TAU_NS) == sorted(setting.name for setting in curvature.load())
    # the runs give ff the same times at both wire scales, so the wire-2 entry is made unequal here
    times = dict(bench.CLAMP_TAU_NS, ff_wire_scale_2={**bench.CLAMP_TAU_NS["ff_wire_scale_2"], 3: 99.0})
    monkeypatch.setattr(bench, "CLAMP_TAU_NS", times)
    model = object.__new__(bench.Bench)
    model.dut = types.SimpleNamespace(band=types.SimpleNamespace(value=4), clamp=types.SimpleNamespace(value=3))
    model.ring = types.SimpleNamespace(setting=curvature.Setting("ff", 2.0))
    band, target, tau = model.controls()
    assert (band, target) == (4, curvature.design_clamp()[2])
    assert tau == 99.0 != bench.CLAMP_TAU_NS["ff"][3]
    model.ring = types.SimpleNamespace(setting=curvature.Setting("ss", 1.0))
    assert model.controls()[2] == bench.CLAMP_TAU_NS["ss"][3]
    model.ring = types.SimpleNamespace(setting=curvature.Setting("sf", 2.0))
    with pytest.raises(KeyError):
        model.controls()


def test_ring_state_decays_toward_its_heading():
    bench = bench_module().Bench
    entry = (100.0, 0.30, 0.1, 5, 0.22, 10.0)
    vtune, residual, band = bench.decayed(entry, 110.0)
    assert vtune == pytest.approx(0.22 + 0.08 / np.e)
    assert residual == pytest.approx(0.1 / np.e)
    assert band == 5
    assert bench.decayed((100.0, 0.27, 0.0, 2, None, None), 500.0) == (0.27, 0.0, 2)


CLAMP_WAIT_BUG = ROOT / "tests" / "cases" / "clamp_wait_short.patch"


def patched_tree(tmp_path, patch):
    """A copy of the RTL, the package and the benches with a deliberate test bug applied, and the
    environment that runs it."""
    assert patch.read_text().startswith("Deliberate test bug")
    tree = tmp_path / "tree"
    for part in ("rtl", "jonspan", "benches"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(tree)
    return tree, env


def test_short_clamp_wait_fails_the_logic_bench(tmp_path):
    tree, env = patched_tree(tmp_path, CLAMP_WAIT_BUG)
    assert "CLAMP_SETTLE_CYCLES = 40" in (tree / "jonspan" / "calibration.py").read_text()
    run = subprocess.run([sys.executable, "-m", "benches.logic"], cwd=tree, env=env, capture_output=True,
                         text=True, timeout=1800)
    assert run.returncode == 0, run.stderr[-2000:]
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert failures and int(failures.group(1)) > 0
    assert re.search(r"count \d+ at vhi started \d+\.\d+ mV from the tap", run.stderr)
    # The twin still agrees with the RTL, so only the settling finds the fault
    assert "in the RTL and" not in run.stderr and "the ring gave" not in run.stderr


MONITOR_WAIT_BUG = ROOT / "tests" / "cases" / "monitor_wait_short.patch"


def test_short_monitor_wait_fails_the_spacing_read(tmp_path):
    tree, env = patched_tree(tmp_path, MONITOR_WAIT_BUG)
    assert "MonitorPairSettleCycles = 19;" in (tree / "rtl" / "pll_ctrl_pkg.sv").read_text()
    script = ("import json, sys; from pathlib import Path; from benches import logic; "
              "data = logic.run_cocotb(Path(sys.argv[1]), cases=['spacing_read']); "
              "print(json.dumps({'failures': data['failures'], 'messages': data['messages']}))")
    run = subprocess.run([sys.executable, "-P", "-c", script, str(tmp_path / "sim")], cwd=tree, env=env,
                         capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, run.stderr[-2000:]
    data = json.loads(run.stdout.strip().splitlines()[-1])
    assert data["failures"] > 0
    assert any("ps from its level" in message for message in data["messages"])
    # The twin's read takes as long as the RTL's, so the settling check is what finds the fault; the errors
    # then follow the unsettled levels, not the twin's reading of the settled ones
    assert not any("the twin counts" in message for message in data["messages"])
