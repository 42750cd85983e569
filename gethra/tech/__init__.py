"""Technology data of Gethra: the rule table, the layer map, the slice template and the values.

Each fact lives in one committed TOML file beside this module; this module only reads them.
"""
import tomllib
from functools import cache
from pathlib import Path

HERE = Path(__file__).resolve().parent


def _load(name: str) -> dict:
    with open(HERE / name, "rb") as f:
        return tomllib.load(f)


@cache
def rules() -> dict:
    return _load("rules.toml")["rules"]


@cache
def layers() -> dict:
    return _load("layers.toml")


@cache
def template() -> dict:
    return _load("template.toml")


@cache
def values() -> dict:
    """The project's copy of the specification's values.toml (a test keeps the two equal)."""
    return _load("values.toml")


def rule(name: str) -> float:
    """The value of a rule of the table, in micrometres (or um^2 for an area rule)."""
    try:
        return rules()[name]["value"]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the rule table") from None


def grid() -> float:
    """The manufacturing grid in micrometres: values.toml [process] grid_um (one place only)."""
    return values()["process"]["grid_um"]
