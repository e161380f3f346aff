import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PYTHONPATH"] = str(ROOT)

from tests.workers import fixture_groups, fresh_folder


@pytest.fixture
def own_folder(request):
    return fresh_folder(request)


# A module-scoped fixture runs once on each worker that gets one of its tests, so with
# --dist loadgroup every test that shares one goes to the same worker.
def pytest_collection_modifyitems(items):
    tests = {}
    for item in items:
        definitions = getattr(item, "_fixtureinfo", None)
        names = {name for name, chain in (definitions.name2fixturedefs.items() if definitions else ())
                 if chain and chain[-1].scope == "module"}
        tests[item] = (item.path.stem, names)
    for item, group in fixture_groups(tests).items():
        if group:
            item.add_marker(pytest.mark.xdist_group(group))
