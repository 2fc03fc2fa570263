from pathlib import Path

import pytest

from achora import sarlog

CASES = Path(__file__).resolve().parent / "cases"


def test_correct_log_has_no_contradiction():
    decisions = sarlog.read(CASES / "sar_log_good.txt")
    assert len(decisions) == 12
    assert sarlog.contradictions(decisions) == []
    assert [decision.bit for decision in decisions[:6]] == [5, 4, 3, 2, 1, 0]


def test_inverted_decision_is_flagged():
    wrong = sarlog.contradictions(sarlog.read(CASES / "sar_log_inverted.txt"))
    assert [(decision.line, decision.bit, decision.trial) for decision in wrong] == [(3, 4, 48)]


def test_command_fails_on_inverted_decision(capsys):
    assert sarlog.main([str(CASES / "sar_log_good.txt")]) == 0
    assert sarlog.main([str(CASES / "sar_log_inverted.txt")]) == 1
    assert "log_contradictions = 1" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "search target bit trial comp kept\n",
    "bit trial comp kept\n1 5 32 0 1\n",
    "search target bit trial comp kept\n1 41.00 5 32 2 1\n",
    "search target bit trial comp kept\n1 41.00 5 48 0 1\n",
    "search target bit trial comp kept\n1 41.00 4 16 0 1\n",
    "search target bit trial comp kept\n1 41.00 5 32 0 1\n1 41.00 3 40 0 1\n",
])
def test_malformed_log_fails(tmp_path, text):
    path = tmp_path / "sar.log"
    path.write_text(text)
    with pytest.raises(sarlog.SarLogError):
        sarlog.read(path)


def test_garbled_and_missing_logs_fail(tmp_path):
    with pytest.raises(sarlog.SarLogError):
        sarlog.read(CASES / "sar_log_garbled.txt")
    with pytest.raises(sarlog.SarLogError):
        sarlog.read(tmp_path / "absent.log")
    assert sarlog.main([str(tmp_path / "absent.log")]) == 2
