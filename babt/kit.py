import os
from pathlib import Path

KIT_NAME = "sky130A"


class KitError(RuntimeError):
    """The SKY130A kit is not where PDK_ROOT says."""


def kit_root(environ=None):
    """The SKY130A folder under $PDK_ROOT."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT_NAME}")
    folder = Path(root) / KIT_NAME
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT_NAME} folder")
    return folder


def kit_file(*parts, environ=None):
    """A file of the kit, e.g. kit_file("libs.tech", "combined", "sky130.lib.spice")."""
    path = kit_root(environ).joinpath(*parts)
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    return path


def model_library(environ=None):
    return kit_file("libs.tech", "combined", "sky130.lib.spice", environ=environ)


def cell_netlist(environ=None):
    return kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice", environ=environ)
