"""The kit's KLayout run scripts: a crashed KLayout run is repeated, never read as a verdict."""
import pytest

from clusterring.verify import kit


def _script(tmp_path, crashes, message="ERROR: Signal number: 11"):
    """A stand-in run script that crashes as KLayout does the first `crashes` times, then ends."""
    count = tmp_path / "count"
    count.write_text("0")
    sh = tmp_path / "fake_run.sh"
    sh.write_text(f"""#!/bin/sh
n=$(cat {count}); echo $((n + 1)) > {count}
if [ "$n" -lt {crashes} ]; then echo "{message}"; exit 1; fi
echo verdict > "$1/verdict"; exit 0
""")
    sh.chmod(0o755)
    return sh, count


# KLayout's own handler, and Ruby's when the fault hits while the deck runs (a SIGSEGV sent to a
# DRC table's KLayout ends so)
@pytest.mark.parametrize("message", ["ERROR: Signal number: 11", "-e:1: [BUG] Segmentation fault at 0x00000000000058c4"])
def test_a_crashed_klayout_run_is_repeated(tmp_path, message):
    sh, count = _script(tmp_path, crashes=2, message=message)
    run_dir = tmp_path / "run"
    assert kit.run_klayout_script([sh, run_dir], run_dir, "log") == 0
    assert count.read_text().strip() == "3"
    assert (run_dir / "verdict").exists()
    assert (tmp_path / "run_crash1.log").exists() and (tmp_path / "run_crash2.log").exists()


def test_a_klayout_that_always_crashes_gives_no_verdict(tmp_path):
    sh, _ = _script(tmp_path, crashes=kit.ATTEMPTS)
    with pytest.raises(RuntimeError, match="crashed"):
        kit.run_klayout_script([sh, tmp_path / "run"], tmp_path / "run", "log")


def test_a_failing_run_that_did_not_crash_is_not_repeated(tmp_path):
    sh = tmp_path / "fail.sh"
    sh.write_text("#!/bin/sh\necho x >> \"$1.count\"; echo 'Violated rules'; exit 1\n")
    sh.chmod(0o755)
    assert kit.run_klayout_script([sh, tmp_path / "run"], tmp_path / "run", "log") == 1
    assert (tmp_path / "run.count").read_text().count("x") == 1
