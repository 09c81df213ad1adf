import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# loaded by path, since benches/ also holds a model.py that would shadow the model package
_spec = importlib.util.spec_from_file_location("core_minutes", ROOT / "benches" / "core_minutes.py")
core_minutes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core_minutes)


def run(monkeypatch, tmp_path, budget, pending):
    path = tmp_path / "pending"
    path.write_text(pending)
    monkeypatch.setattr(core_minutes, "PENDING", path)
    monkeypatch.setattr(core_minutes, "BUDGET", budget)
    monkeypatch.setattr(sys, "argv", ["core_minutes.py", "label", sys.executable, "-c",
                                      "sum(range(3000000))"])
    return core_minutes.main()


def test_within_budget(monkeypatch, tmp_path):
    assert run(monkeypatch, tmp_path, 200, "# none\n") == 0


def test_over_budget_and_not_listed_fails(monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, -1, "crossings  not run yet\n") == 1
    assert "not in signoff/pending" in capsys.readouterr().out


def test_over_budget_and_listed(monkeypatch, tmp_path):
    assert run(monkeypatch, tmp_path, -1, "ci_core_minutes  over the budget\n") == 0


def test_failing_command_keeps_its_status(monkeypatch, tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    monkeypatch.setattr(core_minutes, "PENDING", path)
    monkeypatch.setattr(sys, "argv", ["core_minutes.py", "label", sys.executable, "-c",
                                      "raise SystemExit(3)"])
    assert core_minutes.main() == 3
