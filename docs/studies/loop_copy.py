"""Put another copy of model/loop.py in place of model.loop, for the plant studies
(plant_records_hash.py, plant_rows_check.py): use_loop(PATH) before anything imports the model's
other modules, which then take the copy."""
import importlib.util
import sys


def use_loop(path):
    import model
    spec = importlib.util.spec_from_file_location("model.loop", path)
    loop = importlib.util.module_from_spec(spec)
    sys.modules["model.loop"] = loop
    spec.loader.exec_module(loop)
    model.loop = loop
    return loop
