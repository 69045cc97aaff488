import klayout.db as db

from lertile.tech import LABEL_LAYER, LAYERS


def read(path, name):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.cell(name)


def labels(layout, top):
    """{text: (metal, point)} of the top cell's labels."""
    found = {}
    for metal, label in LABEL_LAYER.items():
        for shape in top.shapes(layout.layer(*LAYERS[label])).each():
            found[shape.text.string] = (metal, shape.text.trans.disp.to_p())
    return found
