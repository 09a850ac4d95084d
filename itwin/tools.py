"""Environment of the external tools."""

import os
from pathlib import Path


def environment(folder, **settings):
    """The environment of a tool that runs in a run folder, with the folder as its home.

    Yosys keeps its command history under XDG_STATE_HOME, or under HOME when that is unset, so
    both are set inside the folder, as are the cache, configuration and data folders.
    """
    home = Path(folder).resolve()
    return dict(os.environ, HOME=str(home), XDG_STATE_HOME=str(home / ".local" / "state"),
                XDG_CACHE_HOME=str(home / ".cache"), XDG_CONFIG_HOME=str(home / ".config"),
                XDG_DATA_HOME=str(home / ".local" / "share"), **settings)
