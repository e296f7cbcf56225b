import numpy as np
import pytest

from ctdsm import wrdata
from ctdsm.settle import settle_time

RAMP = 5e-6
VCM = 0.9
CMFB = 0.62


def startup(path, cm_tau=0.2e-6, cmfb_tau=0.1e-6, latched=False, drop=None):
    # uneven steps, as a transient run writes them
    time = np.unique(np.concatenate([np.linspace(0, RAMP, 50), RAMP + np.geomspace(1e-9, 15e-6, 400)]))
    after = np.clip(time - RAMP, 0, None)
    ramp = np.clip(time / RAMP, 0, 1)
    cm = VCM * ramp + 0.2 * np.exp(-after / cm_tau) * (time >= RAMP)
    cmfb = CMFB * ramp - 0.3 * np.exp(-after / cmfb_tau) * (time >= RAMP)
    if latched:
        cm = np.where(time >= RAMP, 1.75, cm)
    columns = {"time": time, "v(vop)": cm + 0.05, "v(von)": cm - 0.05, "v(cmfb)": cmfb}
    if drop:
        del columns[drop]
    wrdata.write(path, columns)
    return path


def args(path):
    return [path, "--vcm", VCM, "--cmfb-op", CMFB, "--tol", 0.01, "--ramp-end", RAMP]


def test_known_exponential():
    time = np.linspace(0, 10e-6, 100001)
    error = 0.2 * np.exp(-time / 1e-6)
    settled = settle_time(time, {"cm": error}, 0.01, 0.0)
    assert settled == pytest.approx(1e-6 * np.log(20), rel=1e-4)


@pytest.mark.parametrize("cm_tau, cmfb_tau", [(0.5e-6, 0.1e-6), (0.1e-6, 0.5e-6)])
def test_later_signal_sets_the_time(generated, run_cli, cm_tau, cmfb_tau):
    path = startup(generated / "startup.txt", cm_tau, cmfb_tau)
    result = run_cli("settle", *args(path))
    assert result.returncode == 0, result.stderr
    expected = max(cm_tau * np.log(0.2 / 0.01), cmfb_tau * np.log(0.3 / 0.01))
    assert result.figures["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_settled_at_ramp_end_reads_zero():
    time = np.linspace(0, 10e-6, 1001)
    error = np.where(time < 4e-6, 0.5, 0.001)
    assert settle_time(time, {"cm": error}, 0.01, 5e-6) == 0.0


def test_latched_core_fails(generated, run_cli):
    path = startup(generated / "startup_latched.txt", latched=True)
    result = run_cli("settle", *args(path))
    assert result.returncode != 0 and result.figures == {}
    assert "end of the record" in result.stderr


def test_wrong_cmfb_target_fails(generated, run_cli):
    path = startup(generated / "startup.txt")
    result = run_cli("settle", path, "--vcm", VCM, "--cmfb-op", CMFB + 0.05, "--ramp-end", RAMP)
    assert result.returncode != 0 and result.figures == {}


@pytest.mark.parametrize("column", ["v(von)", "v(cmfb)"])
def test_missing_column_fails(generated, run_cli, column):
    path = startup(generated / "startup_missing.txt", drop=column)
    result = run_cli("settle", *args(path))
    assert result.returncode != 0 and result.figures == {}


def test_record_ending_before_ramp_fails():
    time = np.linspace(0, 4e-6, 100)
    with pytest.raises(ValueError, match="before"):
        settle_time(time, {"cm": np.zeros(100)}, 0.01, 5e-6)


def operating_point(path, cm, cmfb):
    path.write_text(f"cm_op = {cm:.6e}\ncmfb_op = {cmfb:.6e}\n")
    return path


def test_operating_point_file_sets_the_cmfb_target(generated, run_cli):
    path = startup(generated / "startup.txt")
    op = operating_point(generated / "op.txt", VCM + 0.002, CMFB)
    result = run_cli("settle", path, "--vcm", VCM, "--op", op, "--ramp-end", RAMP)
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(1e6 * 0.2e-6 * np.log(0.2 / 0.01), rel=0.01)


@pytest.mark.parametrize("cm, cmfb", [(VCM + 0.05, CMFB), (VCM, CMFB + 0.05)])
def test_operating_point_off_target_fails(generated, run_cli, cm, cmfb):
    path = startup(generated / "startup.txt")
    op = operating_point(generated / "op.txt", cm, cmfb)
    result = run_cli("settle", path, "--vcm", VCM, "--op", op, "--ramp-end", RAMP)
    assert result.returncode != 0 and result.figures == {}


@pytest.mark.parametrize("text", ["cm_op = 9.0e-01\n", "cm_op = 9.0e-01\ncmfb_op = oops\n", "garbage\n"])
def test_garbled_operating_point_fails(generated, run_cli, text):
    path = startup(generated / "startup.txt")
    op = generated / "op_bad.txt"
    op.write_text(text)
    result = run_cli("settle", path, "--vcm", VCM, "--op", op, "--ramp-end", RAMP)
    assert result.returncode != 0 and result.figures == {}


def fast_startup(path, tau, latched=False):
    # a 100 ns ramp, then an exponential recovery of the output CM and cmfb
    ramp = 100e-9
    time = np.unique(np.concatenate([np.linspace(0, ramp, 20), ramp + np.geomspace(1e-10, 4e-6, 400)]))
    after = np.clip(time - ramp, 0, None)
    scale = np.clip(time / ramp, 0, 1)
    cm = VCM * scale + 0.3 * np.exp(-after / tau) * (time >= ramp)
    cmfb = CMFB * scale + 0.1 * np.exp(-after / tau) * (time >= ramp)
    if latched:
        cm = np.where(time >= ramp, 0.05, cm)
    wrdata.write(path, {"time": time, "v(vop)": cm + 0.05, "v(von)": cm - 0.05, "v(cmfb)": cmfb})
    return path


@pytest.mark.parametrize("slow_tau, fast_tau", [(0.4e-6, 0.1e-6), (0.1e-6, 0.4e-6)])
def test_worse_of_two_ramps_is_the_figure(tmp_path, run_cli, slow_tau, fast_tau):
    slow = startup(tmp_path / "startup_slow.txt", slow_tau, slow_tau / 2)
    fast = fast_startup(tmp_path / "startup_fast.txt", fast_tau)
    result = run_cli("settle", slow, fast, "--vcm", VCM, "--cmfb-op", CMFB, "--ramp-end", RAMP, 100e-9)
    assert result.returncode == 0, result.stderr
    expected_slow = 1e6 * slow_tau * np.log(0.2 / 0.01)
    expected_fast = 1e6 * fast_tau * np.log(0.3 / 0.01)
    assert result.figures["settle_5000ns_us"] == pytest.approx(expected_slow, rel=0.01)
    assert result.figures["settle_100ns_us"] == pytest.approx(expected_fast, rel=0.01)
    assert result.figures["settle_us"] == pytest.approx(max(expected_slow, expected_fast), rel=0.01)


def test_latched_fast_ramp_fails(tmp_path, run_cli):
    slow = startup(tmp_path / "startup_slow.txt")
    fast = fast_startup(tmp_path / "startup_fast.txt", 0.1e-6, latched=True)
    result = run_cli("settle", slow, fast, "--vcm", VCM, "--cmfb-op", CMFB, "--ramp-end", RAMP, 100e-9)
    assert result.returncode != 0 and result.figures == {}
    assert "startup_fast.txt" in result.stderr


def test_ramp_ends_must_pair_with_records(tmp_path, run_cli):
    slow = startup(tmp_path / "startup_slow.txt")
    result = run_cli("settle", slow, slow, "--vcm", VCM, "--cmfb-op", CMFB, "--ramp-end", RAMP)
    assert result.returncode != 0 and result.figures == {}
