import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("offset_spread", ROOT / "benches/offset_spread.py")
offset_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_spread)


def write_run(folder, untrimmed, trimmed, code, dark=None):
    folder.mkdir(parents=True)
    lines = [f"code = {code}", f"vos_untrimmed_mv = {untrimmed}", f"vos_trimmed_mv = {trimmed}"]
    if dark is not None:
        lines += [f"vos_dark_mv = {dark[0]}", f"vos_dark_trimmed_mv = {dark[1]}"]
    (folder / "run.log").write_text("\n".join(["Note: ngspice"] + lines + ["cycles = 110"]) + "\n")


def run(arguments, capsys):
    sys.argv = ["offset_spread.py"] + [str(argument) for argument in arguments]
    with pytest.raises(SystemExit) as stop:
        offset_spread.main()
    return stop.value.code, capsys.readouterr().out


def test_worst_sample_and_gain_residual(tmp_path, capsys):
    write_run(tmp_path / "tt_025C_1v80_darktrip_2.0_sample_1", 3.0, 1.0, 16, dark=(2.5, 0.9))
    write_run(tmp_path / "tt_025C_1v80_darktrip_2.0_sample_2", -31.0, 2.0, 8, dark=(-31.2, 0.8))
    code, out = run([tmp_path, "--corners", "tt_025C_1v80", "--samples", 2, "--dark"], capsys)
    assert code == 0
    assert "worst -31.00 mV (sample 2, code 8, trimmed 2.00 mV), outside +/-30 mV" in out
    # (2.0 - 0.8) - (-31.0 + 31.2)
    assert "gain residual 1.00 mV at the worst sample" in out


def test_missing_sample_or_figure_fails(tmp_path, capsys):
    write_run(tmp_path / "ss_105C_1v62_sample_1", 3.0, 1.0, 16)
    code, out = run([tmp_path, "--corners", "ss_105C_1v62", "--samples", 2], capsys)
    assert code == 1 and "0 run folders for ss_105C_1v62 sample 2" in out

    code, out = run([tmp_path, "--corners", "ss_105C_1v62", "--samples", 1, "--dark"], capsys)
    assert code == 1 and "0 lines of vos_dark_mv" in out
