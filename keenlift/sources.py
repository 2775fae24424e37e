import importlib.util
from pathlib import Path


def cell_list(path):
    """The CELLS list of a cells/NAME/*.py source, or None if it has none."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(f"{path.stem}_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cells = getattr(module, "CELLS", None)
    return cells if isinstance(cells, list) and cells else None
