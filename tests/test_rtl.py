# Controller synthesis and reset tests
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "rtl" / "run_bench.py"
SYNTH = ROOT / "tests" / "rtl" / "synth_check.py"

sys.path.insert(0, str(ROOT / "tests" / "rtl"))
import synth_check  # noqa: E402


def run(script, *args):
    result = subprocess.run([sys.executable, str(script), *args], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(text, name):
    values = re.findall(rf"^{name} = ([\d.]+)$", text, re.MULTILINE)
    assert len(values) == 1, f"expected one '{name}' line"
    return float(values[0])


def broken_copy(tmp_path, case):
    patch_file = CASES / case
    assert patch_file.read_text().startswith("deliberate test bug")
    shutil.copytree(RTL, tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch_file)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tmp_path / "rtl"


def test_synthesis_maps_without_latches(tmp_path):
    result = run(SYNTH, "--work", str(tmp_path / "synth"))
    assert result.returncode == 0
    assert figure(result.stdout, "synth_latches") == 0
    assert figure(result.stdout, "synth_unmapped") == 0
    assert figure(result.stdout, "synth_flops") > 100
    assert figure(result.stdout, "synth_cells") > 500


def test_synthesis_refuses_inferred_latch(tmp_path):
    rtl = broken_copy(tmp_path, "synth_latch.patch")
    result = run(SYNTH, "--rtl", str(rtl), "--work", str(tmp_path / "synth"))
    assert result.returncode == 1
    assert "latch" in result.stderr.lower()


def test_latch_cells_known_from_liberty():
    paths = [synth_check.library_folder() / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"]
    names = synth_check.latch_cells(paths)
    assert "DHLx1_ASAP7_75t_R" in names
    assert "DLLx1_ASAP7_75t_R" in names
    assert "ICGx1_ASAP7_75t_R" in names
    assert "DFFHQNx1_ASAP7_75t_R" not in names
    assert "DFFASRHQNx1_ASAP7_75t_R" not in names


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run(BENCH, "reset", "--work", str(tmp_path))
    assert result.returncode == 0
    assert figure(result.stdout, "reset_unknown_outputs") == 0


def test_reset_test_counts_a_missing_reset(tmp_path):
    rtl = broken_copy(tmp_path, "reset_lol_missing.patch")
    result = run(BENCH, "reset", "--rtl", str(rtl), "--work", str(tmp_path / "run"))
    assert result.returncode == 1
    assert figure(result.stdout, "reset_unknown_outputs") > 0


def test_reset_test_fails_without_sources(tmp_path):
    (tmp_path / "rtl").mkdir()
    result = run(BENCH, "reset", "--rtl", str(tmp_path / "rtl"), "--work", str(tmp_path / "run"))
    assert result.returncode == 2
    assert "reset_unknown_outputs" not in result.stdout
