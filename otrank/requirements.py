import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PINNED = re.compile(r"^[A-Za-z0-9][A-Za-z0-9._-]*==[0-9][0-9A-Za-z.+-]*$")


class RequirementsError(ValueError):
    pass


def pinned(path=ROOT / "pyproject.toml"):
    """Every package of the project and of its tests, each pinned to one version."""
    path = Path(path)
    if not path.is_file():
        raise RequirementsError(f"{path}: not found")
    try:
        project = tomllib.loads(path.read_text())["project"]
        packages = project["dependencies"] + project["optional-dependencies"]["test"]
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RequirementsError(f"{path}: cannot read ({error})") from error
    except (KeyError, TypeError) as error:
        raise RequirementsError(f"{path}: no project dependencies or test extra ({error})") from error
    loose = [package for package in packages if not isinstance(package, str) or not PINNED.match(package)]
    if loose:
        raise RequirementsError(f"{path}: not pinned to one version: {', '.join(map(str, loose))}")
    return packages


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the pinned packages of pyproject.toml")
    parser.add_argument("pyproject", nargs="?", default=str(ROOT / "pyproject.toml"))
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(pinned(arguments.pyproject)))
    except RequirementsError as error:
        print(f"requirements: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
