import sys
from pathlib import Path

import pytest

# the package is imported from the checkout, so that plain pytest finds it too
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ibawave import post  # noqa: E402


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Run a bench's post in a folder and return its exit code, stdout and stderr."""
    def run(bench, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = post.main([bench])
        output = capsys.readouterr()
        return code, output.out, output.err
    return run


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
