import os
import re
import shutil
from pathlib import Path
from urllib.parse import quote

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ROOT / "build" / "pytest"
PLAIN = re.compile(r"[\w=+-][\w.=+-]*")


def jobs(environment=None):
    """Processes that one test may run at once, so that the pytest workers together run at most JOBS."""
    environment = os.environ if environment is None else environment
    text = environment.get("JOBS", "3")
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise ValueError(f"JOBS must be a positive whole number, got {text!r}")
    workers = environment.get("PYTEST_XDIST_WORKER_COUNT", "1")
    if not re.fullmatch(r"[1-9][0-9]*", workers):
        raise ValueError(f"PYTEST_XDIST_WORKER_COUNT must be a positive whole number, got {workers!r}")
    return max(1, int(text) // int(workers))


def folder_name(name):
    """A folder path for a test's name, one level for the function and one for its parameters."""
    function, bracket, parameters = name.partition("[")
    if not bracket:
        return Path(function)
    parameters = parameters.removesuffix("]")
    # Parameters that are not plain words are quoted, so two different ids never share a folder
    if not PLAIN.fullmatch(parameters):
        parameters = quote(parameters, safe="").replace(".", "%2E")
    return Path(function, parameters)


def fresh_folder(request):
    """An emptied folder under build/pytest that only this test, or this module-scoped fixture, writes."""
    name = request.node.name if request.scope == "function" else request.fixturename
    folder = FOLDERS / request.path.stem / folder_name(name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def fixture_groups(tests):
    """The group of each test, so that every test that shares a module-scoped fixture runs on one worker.

    tests maps each test to its module and the names of the module-scoped fixtures that it uses.
    Tests joined through any chain of shared fixtures form one group, named after its least
    fixture. A test that uses none has no group.
    """
    parent = {}

    def top(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for module, names in tests.values():
        keys = [(module, name) for name in sorted(names)]
        for key in keys:
            parent[top(key)] = top(keys[0])

    least = {}
    for key in list(parent):
        least[top(key)] = min(least.get(top(key), key), key)
    return {test: "{}::{}".format(*least[top((module, min(names)))]) if names else None
            for test, (module, names) in tests.items()}
