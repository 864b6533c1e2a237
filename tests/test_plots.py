import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def small_run(folder):
    model = folder / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "model_linearity.csv").write_text(
        "count,resolved_level,inl_lsb,dnl_lsb\n0,0.0,0.0,\n1,1.1,0.1,0.1\n2,2.0,0.0,-0.1\n")
    (model / "model_histograms.csv").write_text("count,code,nominal_column,mismatch_dice\n60,59,0,3\n60,60,200,190\n60,61,0,7\n")
    (model / "model_code_sigma.csv").write_text(
        "count,mean_lsb,sigma_lsb,sigma_with_noise_estimate_lsb,rms_lsb\n0,0.0,0.7,0.71,0.7\n60,0.1,0.5,0.51,0.51\n")
    transfer = folder / "spec" / "column_transfer" / "tt"
    transfer.mkdir(parents=True)
    (transfer / "post.log").write_text("count 0 code 0 resolved 0.0\ncount 8 code 8 resolved 8.2\n"
                                       "count 16 code 16 resolved 16.0\ninl_lsb = 0\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncode_sigma,tt,0.26,LSB2,configured\n"
                                                "code_spread,tt,0.49,LSB,configured\n")


def test_plots_of_a_run(tmp_path):
    small_run(tmp_path / "run")
    plots.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])
    for name in ("transfer_inl.png", "code_histogram_60.png", "code_sigma.png"):
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_endpoint_deviation_of_the_transistor_sweep():
    points = plots.deviation([(0, 0.0), (8, 8.2), (16, 16.0)])
    assert [count for count, _ in points] == [0, 8, 16]
    assert [value for _, value in points] == pytest.approx([0.0, 0.2, 0.0])


def test_a_run_without_the_model_fails(tmp_path):
    small_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "model" / "tt" / "model_histograms.csv").unlink()
    with pytest.raises(SystemExit):
        plots.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])
