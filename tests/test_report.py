import shutil

from test_function import function_args, function_file, ideal_codes


def test_report_writes_spectrum_and_figures(generated, run_cli):
    folder = generated / "report_run"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "tt").mkdir(parents=True)
    path = function_file(folder / "tt" / "function.txt", ideal_codes())
    png = generated / "report.png"
    png.unlink(missing_ok=True)
    result = run_cli("report", "--runs", folder, "--png", png, *function_args(path)[1:])
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct_fs"] < 0.4
    assert png.stat().st_size > 10000
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_without_a_run_fails(generated, run_cli):
    folder = generated / "report_empty"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    result = run_cli("report", "--runs", folder, "--png", generated / "none.png", "--t0", "1e-6")
    assert result.returncode != 0 and result.figures == {}


def test_report_of_a_model_run(generated, run_cli):
    import numpy as np

    from ctdsm import TS, ideal, model

    clocks = model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS
    frequency = model.coherent_frequency(model.ANALYSED_CLOCKS)
    amplitude = 10 ** (-3 / 20)
    codes, _ = ideal.simulate(lambda tau: amplitude * np.sin(2 * np.pi * frequency * TS * tau), clocks)
    runs = generated / "report_model"
    shutil.rmtree(runs, ignore_errors=True)
    (runs / "tt" / "run" / "tone_250k").mkdir(parents=True)
    lines = [f"{(k + 0.5) * TS:.6e} {int(c > 0)} {int(c < 0)}" for k, c in enumerate(codes)]
    (runs / "tt" / "run" / "tone_250k" / "codes.txt").write_text("\n".join(lines) + "\n")

    folder = generated / "report_run_model"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "tt").mkdir(parents=True)
    path = function_file(folder / "tt" / "function.txt", ideal_codes())
    png = generated / "report_model.png"
    result = run_cli("report", "--runs", folder, "--png", generated / "report2.png",
                     "--model-runs", runs, "--model-png", png, *function_args(path)[1:])
    assert result.returncode == 0, result.stderr
    assert 64 < result.figures["model_sndr_db"] < 70  # the ideal loop's SQNR at -3 dBFS
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_model_run_needs_its_png(generated, run_cli):
    result = run_cli("report", "--runs", generated, "--png", generated / "x.png", "--model-runs", generated, "--t0", "1e-6")
    assert result.returncode != 0
