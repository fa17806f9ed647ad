from types import SimpleNamespace

from jonspan.cputime import run_seconds


def test_run_seconds_sum_only_the_runs_of_the_prefix():
    # 3 s and 5 s of jitter runs beside 7 s of a seed run, so a sum over every run would give 15 s
    session = SimpleNamespace(cpu={"jitter_clean": 3.0, "pump_seed01": 7.0, "jitter_noise": 5.0})
    assert run_seconds(session, "jitter_") == 8.0
    assert run_seconds(session, "pump_seed") == 7.0
    assert run_seconds(session, "none_") == 0
