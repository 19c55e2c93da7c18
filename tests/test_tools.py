import pytest

from orgel_sizer import tools


def test_time_out_keeps_partial_output(tmp_path):
    command = ["sh", "-c", "echo partial line; echo on stderr >&2; exec sleep 30"]
    with pytest.raises(tools.ToolError, match="did not finish within 1 s") as raised:
        tools.run(command, tmp_path, "stopped.log", timeout=1)
    log = tmp_path / "stopped.log"
    assert str(log) in str(raised.value)
    text = log.read_text()
    assert "partial line" in text and "on stderr" in text and "stopped after 1 s" in text


def test_failing_tool_writes_its_log(tmp_path):
    with pytest.raises(tools.ToolError, match="exited with 3"):
        tools.run(["sh", "-c", "echo before failing; exit 3"], tmp_path, "failed.log")
    assert "before failing" in (tmp_path / "failed.log").read_text()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tools.ToolError, match="sky130A kit is not under PDK_ROOT"):
        tools.pdk_root()
