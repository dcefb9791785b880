# ============================================================================
# test_common_mode.py  table of the input common-mode sweep
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import common_mode  # noqa: E402

OFFSET_LOG = """\
offset_cm ff_hot input_cm=1.2: vos_diff_mv=-6.0697
Not a sign-off. Schematic of clkgen, refgen, tgate; runs in build/common_mode/offset_cm-ff_hot-1.2/spec
"""
FUNCTION_LOG = """\
function_cm ss_cold input_cm=0.6: gain_20k_db=0.05, phase_20k_deg=-8.5, polarity=1, thd_20k_dbc=-63.1, idd_ma=0.27
"""
FAILED_LOG = """\
function_cm ff_hot input_cm=1.2: the deck of bench function_cm failed: see run.log
"""


def test_figures_go_to_their_columns(tmp_path):
    (tmp_path / "offset_cm-ff_hot-1.2.log").write_text(OFFSET_LOG)
    (tmp_path / "function_cm-ss_cold-0.6.log").write_text(FUNCTION_LOG)
    assert common_mode.main(["common_mode.py", str(tmp_path)]) == 0
    rows = (tmp_path / "table.md").read_text().splitlines()
    assert rows[2] == "| ff_hot | 1.2 | not run | not run | not run | not run | -6.0697 |"
    assert rows[3] == "| ss_cold | 0.6 | 0.05 | -63.1 | 1 | 0.27 | not run |"


def test_failed_case_is_listed_and_fails(tmp_path):
    (tmp_path / "offset_cm-ff_hot-1.2.log").write_text(OFFSET_LOG)
    (tmp_path / "function_cm-ff_hot-1.2.log").write_text(FAILED_LOG)
    assert common_mode.main(["common_mode.py", str(tmp_path)]) == 1
    assert "| ff_hot | 1.2 | failed | failed | failed | failed | -6.0697 |" in (tmp_path / "table.md").read_text()


def test_empty_sweep_fails(tmp_path):
    assert common_mode.main(["common_mode.py", str(tmp_path)]) == 1
