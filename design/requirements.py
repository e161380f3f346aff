import tomllib
from pathlib import Path

project = tomllib.loads((Path(__file__).resolve().parent.parent / "pyproject.toml").read_text())["project"]
print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))
