import re
from types import SimpleNamespace

from benches import spur as bench


class Corner:
    name = "ss"
    vdd = 0.63

    def __getitem__(self, key):
        return {"fref": 250e6}[key]


def session(folder):
    return SimpleNamespace(corner=Corner(), folder=folder, cpu={})


def test_deck_starts_at_the_lock_voltage_with_the_calibrated_trim(tmp_path):
    point = SimpleNamespace(vlock=0.3172, trim=5, header=3.4e-15)
    text, stop, period = bench.deck(session(tmp_path), point, 4e-12, 6, 4e-12, "search0_4ps.txt")
    assert re.search(r"^\.ic v\(vcp\)=0\.317200 v\(filter_in\)=0\.317200 v\(xfilter\.mid\)=0\.317200 "
                     r"v\(vtune\)=0\.317200$", text, re.M)
    levels = dict(re.findall(r"^Vtrim(\d) trim\d 0 (\S+)$", text, re.M))
    assert levels == {"0": "0.63", "1": "0.0", "2": "0.63", "3": "0.0"}
    assert "Cheader vtune 0 3.4e-15" in text
    assert re.search(r"^tran 1p 2\.6e-08 0 4e-12$", text, re.M)
    assert "wrdata search0_4ps.txt" in text
    assert period == 4e-9 and stop == 2e-9 + 6 * 4e-9


def test_each_step_runs_in_its_own_folder_and_keeps_one_cpu_record(tmp_path):
    parent = session(tmp_path)
    coarse = bench.step_session(parent, 4e-12)
    fine = bench.step_session(parent, 2e-12)
    assert coarse.folder == tmp_path / "step_4ps" and coarse.folder.is_dir()
    assert fine.folder == tmp_path / "step_2ps" and fine.folder.is_dir()
    assert parent.folder == tmp_path
    coarse.cpu["steady_4ps"] = 12.0
    fine.cpu["steady_2ps"] = 20.0
    fine.cpu["search0_12ps"] = 7.0
    assert parent.cpu == {"steady_4ps": 12.0, "steady_2ps": 20.0, "search0_12ps": 7.0}
    assert bench.spur_cpu(parent, "2ps") == 20.0
    assert bench.spur_cpu(parent, "4ps") == 12.0
