import shutil

import pytest

from conftest import CASES, run_post

# post script: its case folder, the supply of that case and the files that the deck writes
POSTS = {
    "hold_post.py": (CASES / "hold_pwl", "0.6",
                     ["hold_q_forced.txt", "hold_qb_forced.txt", "hold_state0.txt", "hold_state1.txt"]),
    "readwrite_post.py": (CASES / "readwrite_pwl", "1.8",
                          ["readwrite_q_forced.txt", "readwrite_qb_forced.txt", "readwrite_write_q.txt",
                           "readwrite_write_qb.txt"]),
}
FILES = [(script, name) for script, (_, _, names) in POSTS.items() for name in names]


def copied(tmp_path, script):
    folder = tmp_path / "run"
    shutil.copytree(POSTS[script][0], folder)
    return folder


@pytest.mark.parametrize("script, name", FILES)
def test_missing_file_fails(tmp_path, script, name):
    folder = copied(tmp_path, script)
    (folder / name).unlink()
    result = run_post(script, folder, POSTS[script][1])
    assert result.returncode != 0
    assert f"{name}: missing" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script, name", FILES)
def test_garbled_file_fails(tmp_path, script, name):
    folder = copied(tmp_path, script)
    path = folder / name
    lines = path.read_text().splitlines(keepends=True)
    lines[-1] = lines[-1][:30] + "\n"
    path.write_text("".join(lines))
    result = run_post(script, folder, POSTS[script][1])
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script", POSTS)
@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "0.6V"}, "SIGNOFF_VDD '0.6V' is not a number"),
])
def test_environment_must_be_set(script, changes, message):
    case, vdd, _ = POSTS[script]
    result = run_post(script, case, vdd, **changes)
    assert result.returncode != 0
    assert message in result.stderr
