# ------------------------------------------------------------------------------
# __init__.py  katrace package, its error and its checkout
# ------------------------------------------------------------------------------
import os
from pathlib import Path


class KatraceError(Exception):
    """A fault in an input or a run that stops the job."""


def project(folder):
    """A folder of the checkout that katrace runs in, such as cells or decks."""
    root = Path(os.environ.get("KATRACE_ROOT") or Path.cwd())
    path = root / folder
    if not path.is_dir():
        raise KatraceError(f"no {folder}/ in {root}; run katrace from the checkout or set KATRACE_ROOT")
    return path
