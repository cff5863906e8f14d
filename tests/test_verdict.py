import subprocess
import sys
from pathlib import Path

import pytest

from metrolinear import verdict
from metrolinear.verdict import VerdictError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = (CASES / "main_sim.log").read_text()
TABLE = (CASES / "main_table.md").read_text()
PENDING = "mixer:spec:quad_current  not measured on the drawn multiplier\nlayout_bias  not drawn yet\n"


def missed_iip3(log, table):
    log = log.replace("row iip3, met on the schematic", "row iip3, missed on the schematic")
    table = table.replace("| 6.6575 | dBm | tt | 6.6575 | 6.6575 | met on the schematic |",
                          "| 6.6575 | dBm | tt | 6.6575 | 6.6575 | missed on the schematic |", 1)
    return log, table


# VERDICT

def test_pending_only_failure_passes():
    code, reason = verdict.verdict(1, LOG, TABLE, PENDING, "mixer")
    assert code == 0
    assert "quad_current" in reason


@pytest.mark.parametrize("pending", ["mixer:spec:quad_*  open", "mix*:spec  open"])
def test_pending_patterns(pending):
    assert verdict.verdict(1, LOG, TABLE, pending, "mixer")[0] == 0


@pytest.mark.parametrize("pending", ["", "layout_bias  not drawn yet", "other:spec:quad_current  open",
                                     "mixer:faults:quad_current  open"])
def test_failure_not_pending_fails(pending):
    code, reason = verdict.verdict(1, LOG, TABLE, pending, "mixer")
    assert code == 1
    assert "quad_current" in reason


def test_missed_row_beside_a_pending_one_fails():
    log, table = missed_iip3(LOG, TABLE)
    code, reason = verdict.verdict(1, log, table, PENDING, "mixer")
    assert code == 1
    assert reason == "failed: iip3"


def test_missed_stretch_row_is_no_failure():
    log = LOG.replace("row quad_current, not measured", "row quad_current, met on the schematic")
    table = TABLE.replace("|  |  |  |  |  | not measured |", "| 0.3 |  | tt | 0.3 | 0.3 | met on the schematic |")
    assert verdict.verdict(1, log, table, "", "mixer") == (1, "signoff sim exited 1 with no failed row")
    assert verdict.verdict(0, log, table, "", "mixer")[0] == 0


def test_other_exit_status_fails():
    assert verdict.verdict(2, LOG, TABLE, PENDING, "mixer")[0] == 2


# GARBLED INPUT

@pytest.mark.parametrize("table", [
    "",
    TABLE.replace("| Status |", "| State |"),
    TABLE.rsplit("\n", 2)[0] + "\n",
    TABLE.replace("| met on the schematic |\n", "|\n", 1),
    TABLE.replace("not measured", "met on the schematic"),
])
def test_garbled_table_fails(table):
    with pytest.raises(VerdictError):
        verdict.verdict(1, LOG, table, PENDING, "mixer")


def test_log_without_rows_fails():
    with pytest.raises(VerdictError, match="no 'row"):
        verdict.verdict(1, "Traceback (most recent call last):\n", TABLE, PENDING, "mixer")


# COMMAND

def run(tmp_path, status, log=LOG, table=TABLE):
    (tmp_path / "sim.log").write_text(log)
    (tmp_path / "pending").write_text(PENDING)
    if table is not None:
        (tmp_path / "table.md").write_text(table)
    arguments = ["--status", str(status), "--log", tmp_path / "sim.log", "--table", tmp_path / "table.md",
                 "--pending", tmp_path / "pending"]
    return subprocess.run([sys.executable, "-m", "metrolinear.verdict", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_passes_pending_only(tmp_path):
    result = run(tmp_path, 1)
    assert result.returncode == 0, result.stderr
    assert f"table in {tmp_path / 'table.md'}" in result.stdout


def test_command_fails_on_a_real_failure(tmp_path):
    result = run(tmp_path, 1, *missed_iip3(LOG, TABLE))
    assert result.returncode == 1
    assert "failed: iip3" in result.stdout


def test_command_fails_without_a_table(tmp_path):
    result = run(tmp_path, 1, table=None)
    assert result.returncode == 1
    assert "table.md" in result.stderr
