# -----------------------------------------------------------------------------
# workers.py      run folder and counter of each search worker
# -----------------------------------------------------------------------------

from pathlib import Path

# Set in each worker process by start
state = {}


def start(slots, settings):
    state.update(settings)
    state["folder"] = Path(settings["output"]) / f"worker{slots.get()}"
    state["folder"].mkdir(parents=True, exist_ok=True)
    state["count"] = 0
