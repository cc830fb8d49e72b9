import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


@pytest.mark.parametrize("name, corner, vdd, sample", [
    ("fast_hot_sample_12", "fast_hot", None, "12"),
    ("tt_vdd_0.9_sample_3", "tt", "0.9", "3"),
    ("slow_cold_vdd_1.3", "slow_cold", "1.3", None),
    ("tt", "tt", None, None),
])
def test_run_folder_names(name, corner, vdd, sample):
    match = plots.POINT.match(name)
    assert (match["corner"], match["vdd"], match["sample"]) == (corner, vdd, sample)


def test_figures_of_the_runs(tmp_path):
    spec = tmp_path / "spec"
    for name, value in (("tt_vdd_0.9", "-0.05"), ("fast_hot_vdd_1.3", "-0.816")):
        run = spec / "sampler" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"vmref_err_pct = {value}\nrun ended: end\nnoise = n/a\n")
    values = sorted(plots.figure_values(spec, "sampler", "vmref_err_pct"))
    assert values == [("fast_hot", 1.3, None, -0.816), ("tt", 0.9, None, -0.05)]
    with pytest.raises(plots.RunError):
        plots.figure_values(spec, "sampler", "share_settle_us")
    with pytest.raises(plots.RunError):
        plots.figure_values(spec, "detector", "rise_v")
