import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_netlist", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


@pytest.fixture
def kit():
    # no skip without the kit: the port order under test is the kit's own
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / netlist.KIT_CELLS


def small_def():
    return (CASES / "netlist_small.def").read_text()


def changed(tmp_path, old, new, count=1):
    text = small_def()
    assert text.count(old) == count
    path = tmp_path / "changed.def"
    path.write_text(text.replace(old, new))
    return path


# NETLIST OF THE SMALL CASE

def test_small_def_gives_the_expected_netlist(kit):
    text = netlist.netlist(CASES / "netlist_small.def", kit)
    assert text == (CASES / "netlist_small.sp").read_text()


def test_written_file_is_the_netlist(kit, tmp_path):
    out = tmp_path / "spice" / "nonslew_ctrl.sp"
    code = netlist.main(["--def", str(CASES / "netlist_small.def"), "--cells", str(kit), "--out", str(out)])
    assert code == 0
    assert out.read_text() == (CASES / "netlist_small.sp").read_text()
    assert not list(out.parent.glob("*.partial"))


def test_names_are_legal_and_unique_without_case():
    assert netlist.legal("count\\[3\\]$_DFFE_PN0P_") == "count_3___DFFE_PN0P_"
    assert netlist.legal("tm[0]") == "tm_0_"
    assert netlist.legal("0") == "n0" and netlist.legal("gnd") == "ngnd"
    names = netlist.Names(["CK"])
    assert names.add("ck") == "ck_1"
    assert names.add("a[1]") == "a_1_" and names.add("a_1_") == "a_1__1"


# FAILURES

@pytest.mark.parametrize("name, message", [
    ("netlist_unknown_cell.def", "sg13g2_nor2_9, which the kit's cell netlist does not define"),
    ("netlist_truncated.def", "no END COMPONENTS"),
])
def test_case_that_cannot_be_read_fails(kit, name, message):
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.netlist(CASES / name, kit)


@pytest.mark.parametrize("old, new, message", [
    ("( _10_ B )", "( _10_ C )", "_10_ (sg13g2_nor2_1) has no pin C"),
    ("( input1 X ) ( mode", "input1 X ( mode", "'input1' not understood"),
    ("COMPONENTS 6 ;", "COMPONENTS 7 ;", "COMPONENTS announces 7 statements and holds 6"),
    ("- wen + NET wen", "- wen_out + NET wen", "pin wen_out is not a port"),
    ("( _10_ Y )", "( _10_ Y ) ( output2 X )", "output2 X is already on"),
    ("( * VSS )", "( * VSSX )", "FILLER_0_0 VSS is on no special net"),
    ("END NETS", "END NET", "no END NETS"),
    ("END DESIGN", "", "no END DESIGN"),
])
def test_broken_def_fails(kit, tmp_path, old, new, message):
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.netlist(changed(tmp_path, old, new), kit)


def test_missing_port_fails(kit, tmp_path):
    text = re.sub(r"    - wen \+ NET wen .*?;\n", "", small_def(), flags=re.DOTALL)
    text = text.replace("PINS 12 ;", "PINS 11 ;")
    path = tmp_path / "no_wen.def"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="no pin for the port WEN"):
        netlist.netlist(path, kit)


def test_missing_files_fail(kit, tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the DEF"):
        netlist.netlist(tmp_path / "missing.def", kit)
    with pytest.raises(netlist.NetlistError, match="cannot read the kit's cell netlist"):
        netlist.netlist(CASES / "netlist_small.def", tmp_path / "missing.spice")


def test_failed_run_writes_nothing(kit, tmp_path, capsys):
    out = tmp_path / "nonslew_ctrl.sp"
    code = netlist.main(["--def", str(CASES / "netlist_unknown_cell.def"), "--cells", str(kit),
                         "--out", str(out)])
    assert code == 1
    assert not out.exists()
    assert "sg13g2_nor2_9" in capsys.readouterr().err
