import sys

import pytest

from orgel_sizer import tools
from orgel_sizer.tools import ToolError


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


def test_run_lines_reads_the_peak_memory_of_the_tool_alone(tmp_path):
    """A child that holds 200 MiB: the peak must be near 200 MiB, not the parent's pages or twice the size"""
    ballast = bytearray(400 * 1024 * 1024)      # makes this process far larger than the child
    # The child keeps running for a fixed count of loops after its line, so that it is still there when read
    script = ("b = bytearray(200 * 1024 * 1024)\nfor i in range(0, len(b), 4096): b[i] = 1\n"
              "print('held', flush=True)\nfor i in range(20_000_000): pass\n")
    seen = []
    output, peak = tools.run_lines([sys.executable, "-c", script], tmp_path, "child.log", seen.append)
    assert seen == ["held\n"] and output == "held\n"
    assert 200 * 1024 < peak < 260 * 1024
    del ballast


def test_run_lines_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(ToolError, match="exited with 3"):
        tools.run_lines([sys.executable, "-c", "print('partial'); raise SystemExit(3)"], tmp_path, "child.log")
    assert (tmp_path / "child.log").read_text() == "partial\n"


@pytest.mark.parametrize("text, message", [(None, "cannot be read, no such file \\(run the step first\\)"),
                                           ('{"a": 1', "is not valid JSON"), (b"\xff\xfe{}", "is not valid JSON")])
def test_read_json_fails_on_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "figures.json"
    if isinstance(text, str):
        path.write_text(text)
    elif text is not None:
        path.write_bytes(text)
    with pytest.raises(ToolError, match=message):
        tools.read_json(path, "the step")


def test_read_json_reads_a_whole_file(tmp_path):
    (tmp_path / "figures.json").write_text('{"a": [1, 2.5]}\n')
    assert tools.read_json(tmp_path / "figures.json", "the step") == {"a": [1, 2.5]}


# PARALLEL CALLS
def test_parallel_keeps_the_order_of_the_calls():
    import time
    calls = [lambda: (time.sleep(0.05), "slow")[1], lambda: "fast"]
    assert tools.parallel(calls, 2) == ["slow", "fast"]
    assert tools.parallel(list(reversed(calls)), 2) == ["fast", "slow"]


def test_parallel_raises_the_first_failure():
    def broken():
        raise tools.ToolError("ngspice exited with 1")
    with pytest.raises(tools.ToolError, match="exited with 1"):
        tools.parallel([lambda: 1, broken, lambda: 3], 1)
