# Tests of the kit cell extraction
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit_cells  # noqa: E402

SCRIPT = ROOT / "benches" / "kit_cells.py"
INVERTER = "INVx1_ASAP7_75t_R"


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def inverter_block():
    """The kit's INVx1 with its PM subcircuits, as raw text."""
    text = pathlib.Path(kit_cells.KIT_NETLIST).read_text()
    start = text.index(".subckt PM_INVx1_ASAP7_75t_R")
    cell = text.index(f".subckt {INVERTER} ")
    end = text.index(".ends", cell) + len(".ends")
    return text[start:end] + "\n"


def test_inverter_devices(tmp_path):
    out = kit_cells.kit_cells_netlist([INVERTER], tmp_path / "cells.sp")
    text = out.read_text()
    assert kit_cells.device_names(text, INVERTER) == ["NM0", "NM1"]
    devices = [line.split() for line in text.splitlines() if line.startswith("NM")]
    assert [d[5] for d in devices] == ["nmos_rvt", "pmos_rvt"]
    assert all("nfin=3" in d for d in devices)
    assert "W=" not in text and "$X" not in text
    assert ".subckt PM_INVx1_ASAP7_75t_R%A " in text
    assert ".subckt PM_INVx1_ASAP7_75t_R%Y " in text
    assert text.count(".subckt") == 3 and text.count(".ends") == 3


def test_flip_flop_pulls_its_parasitics(tmp_path):
    out = kit_cells.kit_cells_netlist(["DFFASRHQNx1_ASAP7_75t_R"], tmp_path / "cells.sp")
    text = out.read_text()
    names = kit_cells.device_names(text, "DFFASRHQNx1_ASAP7_75t_R")
    assert len(names) == 33 and all(n.startswith("NM") for n in names)
    for line in text.splitlines():
        if line.startswith("x"):
            assert f".subckt {kit_cells.instance_target(line.split())} " in text


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(kit_cells.KitError, match="nokit_cell"):
        kit_cells.kit_cells_netlist(["nokit_cell"], tmp_path / "cells.sp")
    result = run_script(tmp_path / "cells.sp", INVERTER, "nokit_cell")
    assert result.returncode != 0
    assert "nokit_cell" in result.stderr
    assert not (tmp_path / "cells.sp").exists()


def test_unreadable_kit_fails(tmp_path):
    result = run_script(tmp_path / "cells.sp", INVERTER, "--kit", tmp_path / "missing.sp")
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_unterminated_subcircuit_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(inverter_block().rsplit(".ends", 1)[0])
    with pytest.raises(kit_cells.KitError, match="no .ends"):
        kit_cells.kit_cells_netlist([INVERTER], tmp_path / "cells.sp", garbled)
    assert run_script(tmp_path / "cells.sp", INVERTER, "--kit", garbled).returncode != 0


def test_missing_parasitic_subcircuit_fails(tmp_path):
    text = inverter_block()
    start = text.index(".subckt PM_INVx1_ASAP7_75t_R%Y")
    end = text.index(".ends", start) + len(".ends")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text[:start] + text[end:])
    with pytest.raises(kit_cells.KitError, match="PM_INVx1_ASAP7_75t_R%Y"):
        kit_cells.kit_cells_netlist([INVERTER], tmp_path / "cells.sp", garbled)


def test_truncated_device_line_fails(tmp_path):
    text = inverter_block().replace("M1 N_M1_d N_M1_g VDD VDD pmos_rvt", "M1 N_M1_d")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text)
    with pytest.raises(kit_cells.KitError, match="device line"):
        kit_cells.kit_cells_netlist([INVERTER], tmp_path / "cells.sp", garbled)


def test_cells_from_spice(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("block\n.subckt block vdd vss a y\n"
                    "x1 vss vdd a b INVx1_ASAP7_75t_R\n"
                    "x2 vss vdd b\n+ y INVx1_ASAP7_75t_R\n"
                    "x3 a y own_cell\n.ends\n")
    assert kit_cells.cells_in_spice([deck]) == [INVERTER]
    result = run_script(tmp_path / "cells.sp", "--from-spice", deck)
    assert result.returncode == 0, result.stderr
    assert kit_cells.device_names((tmp_path / "cells.sp").read_text(), INVERTER) == ["NM0", "NM1"]


def test_blocks_without_kit_cells(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("block\n.subckt block vdd vss a y\nx1 a y own_cell\n"
                    "N1 y a vss vss nmos_rvt nfin=1 l=20n\n.ends\n")
    assert kit_cells.cells_in_spice([deck]) == []
    result = run_script(tmp_path / "cells.sp", "--from-spice", deck)
    assert result.returncode == 0, result.stderr
    assert "wrote 0 cells" in result.stdout
    text = (tmp_path / "cells.sp").read_text()
    assert ".subckt" not in text and text.startswith("* ASAP7 kit cells: none")


def test_blocks_without_kit_cells_still_need_the_kit(tmp_path):
    result = run_script(tmp_path / "cells.sp", "--kit", tmp_path / "missing.sp")
    assert result.returncode != 0
    assert "unreadable" in result.stderr
