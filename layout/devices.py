import os
import sys

import pya


def parse(spec):
    devices = []
    for entry in spec.split(";"):
        words = entry.split()
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"device entry '{entry}' needs a name and a PCell")
        params = {}
        for word in words[2:]:
            key, _, value = word.partition("=")
            if not value:
                raise ValueError(f"parameter '{word}' of {words[0]} has no value")
            params[key] = int(value) if value.isdigit() else value
        devices.append((words[0], words[1], params))
    return devices


def build(name, pcell, params, folder):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        raise RuntimeError("library SG13_dev is not registered")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise RuntimeError(f"{pcell} has no parameter {', '.join(unknown)}")

    top = layout.create_cell(name)
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(-1, True)

    # The kit's DRC deck finds an npn13G2 by its name text and its emitter by the text E on
    # Metal2 pin, so the device name and the terminal texts stay. Magic reads layer 63/0 as
    # free text that names no net. Other texts, such as the emitter area note, go, and so do
    # all of a MOS, whose name text also lands on HeatTrans (51/0).
    kept = () if pcell in ("nmos", "pmos") else (pcell, "C", "B", "E")
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string not in kept]
        for shape in texts:
            top.shapes(index).erase(shape)

    if top.bbox().empty():
        raise RuntimeError(f"{pcell} {params} drew nothing")
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    path = os.path.join(folder, name + ".gds")
    layout.write(path, options)
    box = top.dbbox()
    print(f"{name}: {pcell} {params} bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


folder = globals().get("out")
spec = globals().get("devices")
if not folder or not spec:
    print("devices.py needs -rd out=FOLDER -rd devices=SPEC", file=sys.stderr)
    sys.exit(2)
os.makedirs(folder, exist_ok=True)
try:
    for name, pcell, params in parse(spec):
        build(name, pcell, params, folder)
except Exception as problem:
    print(f"devices.py: {problem}", file=sys.stderr)
    sys.exit(1)
