"""Shared set-up of the SG13G2 leaf generators.

A generator runs as `klayout -zz -r cells/sg13g2/CELL.py -rd params=PARAMS.py -rd out=OUT.gds`.
It reads the kit's sizes from the parameter module that `bigflip params --kit sg13g2` writes,
draws into a layout whose technology is sg13g2, places the kit's SG13_dev PCells, and writes
one GDS file with its own top cell and the PCell variants under it.
"""

import importlib.util
import os
import sys

import pya

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")


class GeneratorError(Exception):
    pass


def argument(name):
    # klayout -rd sets these as globals of the main script, which imports this module.
    main = sys.modules.get("__main__")
    value = getattr(main, name, None) if main is not None else None
    if value is None:
        value = globals().get(name)
    if not value:
        raise GeneratorError(f"no -rd {name}=... on the command line")
    return value


def parameters():
    path = argument("params")
    if not os.path.isfile(path):
        raise GeneratorError(f"no parameter file at {path}")
    spec = importlib.util.spec_from_file_location("kit_parameters", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def library():
    # The kit's PCell library registers itself as SG13_dev once both folders are importable.
    for folder in (KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise GeneratorError(f"no SG13G2 KLayout python folder at {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401

    found = pya.Library.library_by_name("SG13_dev")
    if found is None:
        raise GeneratorError("the SG13_dev PCell library did not register")
    return found


def new_layout(top_name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def micrometres(value):
    """A PCell length parameter: the PCells take strings such as '5u'."""
    return f"{value:g}u"


def pcell(layout, name, values):
    lib = library()
    declaration = lib.layout().pcell_declaration(name)
    if declaration is None:
        raise GeneratorError(f"SG13_dev has no PCell {name}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(values) - known)
    if unknown:
        raise GeneratorError(f"PCell {name} has no parameter {', '.join(unknown)}")
    variant = layout.create_cell(name, "SG13_dev", values)
    if variant is None:
        raise GeneratorError(f"PCell {name} could not be made with {values}")
    return variant


def layer(layout, spec):
    number, datatype = (int(part) for part in spec.split("/"))
    return layout.layer(number, datatype)


def write(layout, top):
    """Writes the top cell and everything under it, PCell variants as static cells."""
    path = argument("out")
    keep = set(top.called_cells()) | {top.cell_index()}
    for index in [cell.cell_index() for cell in layout.each_cell()]:
        if index not in keep:
            layout.delete_cell(index)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(path, options)


def run(draw):
    """Runs a generator's draw(params) and reports a failure as one line with a non-zero exit."""
    try:
        layout, top = draw(parameters())
        write(layout, top)
    except GeneratorError as error:
        print(f"{os.path.basename(draw.__code__.co_filename)}: {error}")
        sys.exit(1)
