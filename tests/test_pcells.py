import json
import os
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "pcells.py"

# the kit's PCell library writes its preprocessed bond-pad module to this name in
# the temporary folder; a folder of that name stands in for another run's file
KIT_FILE = "bondpad_code_pre.py"


def run(tmp_path, table):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, and the PCells need its klayout module"
    temporary = tmp_path / "tmp"
    (temporary / KIT_FILE).mkdir(parents=True)
    result = subprocess.run([python, str(SCRIPT), str(tmp_path / "out")],
                            input=json.dumps(table), text=True, capture_output=True,
                            env={**os.environ, "TMPDIR": str(temporary)})
    return result, temporary


def test_runs_apart_from_the_shared_temporary_folder(tmp_path):
    result, temporary = run(tmp_path, {"cap": ["cmim", {"w": "5u", "l": "5u"}]})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "cap.gds").stat().st_size > 0
    assert sorted(p.name for p in temporary.iterdir()) == [KIT_FILE]


def test_unknown_pcell_fails(tmp_path):
    result, _ = run(tmp_path, {"x": ["nokit_device", {}]})
    assert result.returncode != 0
