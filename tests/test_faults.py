# ==============================================================================
# test_faults.py: every planted fault still applies to the sources
# ==============================================================================
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                 if not path.name.endswith(".limits.toml"))


def planted():
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            yield config.name, fault["patch"]


@pytest.mark.parametrize("config, patch", list(planted()))
def test_patch_applies(config, patch):
    path = ROOT / patch
    assert path.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_faults_are_listed():
    assert len(list(planted())) >= 4
