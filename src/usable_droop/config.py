"""The project's configuration (src/usable_droop/project.toml): limits, corners, sweep settings."""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

CONFIG_PATH = Path(__file__).with_name("project.toml")


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    p = Path(path) if path else CONFIG_PATH
    with open(p, "rb") as fh:
        return tomllib.load(fh)


def limits() -> dict:
    return load()["limits"]


def sweep() -> dict:
    return load()["sweep"]
