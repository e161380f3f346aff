import tomllib
from pathlib import Path

project = tomllib.loads((Path(__file__).resolve().parent.parent / "pyproject.toml").read_text())["project"]
print(" ".join(project["dependencies"] + [name for extra in project["optional-dependencies"].values() for name in extra]))
