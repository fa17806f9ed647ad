import math
import shutil
from pathlib import Path

import pytest
from PIL import Image

from jonspan import plots

# A sign-off run's spec folder with only the model bench at ss, from tests/cases/phase_noise_run/generate.py:
# 1/f sources whose total integrates to 2.5 ps at 4.0 GHz
CASE = Path(__file__).parent / "cases" / "phase_noise_run"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "model", run / "model")
    return run


def title_of(png):
    with Image.open(png) as image:
        return image.text["Title"]


def test_phase_noise_title_names_the_run_and_its_jitter(tmp_path):
    out = tmp_path / "plots"
    assert plots.signoff_phase_noise(CASE, label="CI run at 0123abc", out=out) == pytest.approx(2.5)
    title = title_of(out / "phase_noise.png")
    assert "sign-off run CI run at 0123abc" in title
    assert "random jitter estimate 2.5 ps rms" in title
    assert "at ss" in title and "estimate" in title and "model bench" in title


def test_phase_noise_names_the_folder_without_a_label(tmp_path):
    run = copy_case(tmp_path)
    plots.signoff_phase_noise(run, out=tmp_path)
    assert f"sign-off run {run}\n" in title_of(tmp_path / "phase_noise.png")


def test_synthetic_spectrum_integrates_to_its_known_jitter():
    columns = plots.read_spectrum(CASE / "model" / "ss" / "phase_noise.csv")
    frequency, total = columns["frequency_hz"], columns["total"]
    # a 1/f density C/f gives C ln(100e6 / 10e3) rad^2
    variance = (total * frequency).mean() * math.log(1e4)
    assert math.sqrt(variance) / (2 * math.pi * 4e9) == pytest.approx(2.5e-12, rel=1e-4)


@pytest.mark.parametrize("name", ["phase_noise.csv", "command.log"])
def test_phase_noise_fails_without_the_table_or_the_log(tmp_path, name):
    run = copy_case(tmp_path)
    (run / "model" / "ss" / name).unlink()
    with pytest.raises(FileNotFoundError, match="SIGNOFF_RUN"):
        plots.signoff_phase_noise(run, out=tmp_path)
    assert not (tmp_path / "phase_noise.png").exists()


def test_phase_noise_fails_without_the_jitter_figure(tmp_path):
    run = copy_case(tmp_path)
    log = run / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("jitter_rms_ps = 2.5\n", ""))
    with pytest.raises(ValueError, match="jitter_rms_ps"):
        plots.signoff_phase_noise(run, out=tmp_path)


@pytest.mark.parametrize("printed", ["5", "1.25", "2.6"])
def test_phase_noise_fails_when_table_and_figure_disagree(tmp_path, printed):
    run = copy_case(tmp_path)
    log = run / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("jitter_rms_ps = 2.5", f"jitter_rms_ps = {printed}"))
    with pytest.raises(ValueError, match="not from the same run"):
        plots.signoff_phase_noise(run, out=tmp_path)


def test_phase_noise_fails_on_a_garbled_table(tmp_path):
    run = copy_case(tmp_path)
    table = run / "model" / "ss" / "phase_noise.csv"
    lines = table.read_text().splitlines()
    row = lines[3].split(",")
    table.write_text("\n".join(lines[:3] + [",".join(row[:-1] + ["nan"])] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="not finite"):
        plots.signoff_phase_noise(run, out=tmp_path)
    table.write_text("\n".join([lines[0].replace(",pump", "")] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="no column pump"):
        plots.signoff_phase_noise(run, out=tmp_path)


def test_phase_noise_fails_on_a_table_short_of_the_band(tmp_path):
    run = copy_case(tmp_path)
    table = run / "model" / "ss" / "phase_noise.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:-4]) + "\n")
    with pytest.raises(ValueError, match="does not cover the band"):
        plots.signoff_phase_noise(run, out=tmp_path)


def test_make_plots_reports_a_missing_signoff_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    assert plots.main(["--signoff", str(tmp_path / "no_run")]) == 1
    err = capsys.readouterr().err
    assert "no phase noise plot" in err and "no tuning curves plot" in err and "no lock transient plot" in err


def test_the_tuning_curves_come_from_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    folder = tmp_path / "run" / "ring" / "tt"
    folder.mkdir(parents=True)
    (folder / "curves.csv").write_text("band,vtune_v,frequency_hz\n0,0.22,5e9\n0,0.38,4e9\n1,0.22,4.5e9\n1,0.38,3.6e9\n")
    plots.tuning_curves("tt", tmp_path / "run", "CI at 0123abc")
    assert (tmp_path / "tuning_curves.png").stat().st_size > 1000
