# ---------------------------------------------------------------------------
# test_runner.py    batch-ngspice runner checks
# ---------------------------------------------------------------------------
import pytest

from namsa import runner

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
echo RUN-END
.endc
.end
"""


def test_good_run_leaves_log_and_one_thread(tmp_path):
    log = runner.run_deck(tmp_path / "good", "d.sp", DIVIDER, end_mark="RUN-END")
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "good" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "good" / "ngspice.log").read_text() == log


def test_error_line_fails(tmp_path):
    text = DIVIDER.replace("print v(b)", "print v(nothere)")
    with pytest.raises(runner.RunError, match="ngspice reported"):
        runner.run_deck(tmp_path / "bad", "d.sp", text, end_mark="RUN-END")


def test_missing_end_mark_fails(tmp_path):
    text = DIVIDER.replace("echo RUN-END\n", "")
    with pytest.raises(runner.RunError, match="end mark"):
        runner.run_deck(tmp_path / "cut", "d.sp", text, end_mark="RUN-END")


def test_missing_output_fails_even_with_a_stale_copy(tmp_path):
    folder = tmp_path / "stale"
    folder.mkdir()
    (folder / "out.dat").write_text("old\n")
    with pytest.raises(runner.RunError, match="wrote no out.dat"):
        runner.run_deck(folder, "d.sp", DIVIDER, outputs=("out.dat",))


def test_kit_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runner.RunError, match="PDK_ROOT"):
        runner.kit_library()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(runner.RunError, match="no kit library"):
        runner.kit_library()


def test_workers_bounded_by_cores(monkeypatch):
    monkeypatch.delenv("NAMSA_JOBS", raising=False)
    cores = runner.workers()
    assert cores >= 1
    monkeypatch.setenv("NAMSA_JOBS", str(cores + 5))
    assert runner.workers() == cores
    monkeypatch.setenv("NAMSA_JOBS", "1")
    assert runner.workers() == 1
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("NAMSA_JOBS", bad)
        with pytest.raises(runner.RunError, match="NAMSA_JOBS"):
            runner.workers()


def test_parallel_keeps_order():
    assert runner.run_parallel(lambda x: x * x, [3, 1, 2], jobs=2) == [9, 1, 4]


# ---------------------------------------------------------------------------
# Value blocks
# ---------------------------------------------------------------------------

class BlockError(ValueError):
    pass


def test_value_block_reads_its_own_marks_only():
    text = "A-BEGIN\nv(x) = 1.5\nA-END\nB-BEGIN\nv(x) = 2.5\nB-END\n"
    assert runner.value_block(text, ["v(x)"], "A") == {"v(x)": 1.5}
    assert runner.value_block(text, ["v(x)"], "B") == {"v(x)": 2.5}


@pytest.mark.parametrize("text, message", [
    ("A-BEGIN\nv(x) = 1.5\n", "missing or unterminated"),
    ("A-BEGIN\nA-END\n", "missing vector 'v\\(x\\)'"),
    ("A-BEGIN\nv(x) = 1.5\nv(x) = 1.5\nA-END\n", "printed twice"),
    ("A-BEGIN\nv(y) = 1.5\nA-END\n", "unexpected vector"),
    ("A-BEGIN\nv(x) = one\nA-END\n", "cannot parse"),
    ("Error: no such vector\nA-BEGIN\nv(x) = 1.5\nA-END\n", "ngspice reported"),
])
def test_value_block_faults_raise_the_callers_error(text, message):
    with pytest.raises(BlockError, match=message):
        runner.value_block(text, ["v(x)"], "A", BlockError)
