import importlib.util
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"


def test_trimdac_netlist_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("cc_trimdac_generator", SPICE / "cc_trimdac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (SPICE / "cc_trimdac.spice").read_text() == generator.netlist()
