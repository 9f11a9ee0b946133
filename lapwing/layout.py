"""A thin layer over klayout.db: boxes and labels in database units (1 nm) on the kit's named layers, and
parts (devices and contacts) drawn once in cells of their own and placed with a transformation."""

from dataclasses import dataclass, field

import klayout.db as db


@dataclass(frozen=True)
class Part:
    """A drawn cell with the shapes of its terminals, {terminal: {layer: box}}, in its own coordinates."""
    cell: db.Cell
    terminals: dict = field(default_factory=dict)


class Drawing:
    def __init__(self, kit, name, layout=None):
        self.kit = kit
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.kit.layers[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def square(self, layer, x, y, size):
        half = size // 2
        return self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def pin(self, name, layer, box):
        """A port: its shape on the pin purpose and its text on the label purpose."""
        left, bottom, right, top = box
        self.box(f"{layer}_pin", *box)
        grid = round(self.kit.grid * 1000)
        text = db.Text(name, db.Trans((left + right) // 2 // grid * grid, (bottom + top) // 2 // grid * grid))
        self.cell.shapes(self.layer(f"{layer}_label")).insert(text)

    # parts

    def child(self, name):
        """A drawing of a new cell in the same layout, for a part that is placed later."""
        child = Drawing(self.kit, self.layout.unique_cell_name(name), self.layout)
        child._layers = self._layers
        return child

    def place(self, part, x, y, rotation=0, mirror=False):
        """Places a part with its origin at (x, y), turned counter-clockwise by rotation degrees after an
        optional mirror in x (x to -x). Returns its terminals in this drawing's coordinates."""
        transformation = placement(x, y, rotation, mirror)
        self.cell.insert(db.CellInstArray(part.cell.cell_index(), transformation))
        return {name: {layer: moved(box, transformation) for layer, box in shapes.items()}
                for name, shapes in part.terminals.items()}

    def extent(self, part, layer, rotation=0, mirror=False):
        """The bounding box of one layer of a part, turned as it would be placed at the origin."""
        box = part.cell.bbox(self.layer(layer))
        if box.empty():
            raise ValueError(f"part {part.cell.name} has no {layer}")
        return moved((box.left, box.bottom, box.right, box.top), placement(0, 0, rotation, mirror))

    def flatten(self):
        self.cell.flatten(True)
        self.layout.cleanup()

    # figures and output

    def bounding_box_um2(self):
        box = self.cell.bbox()
        return box.width() * box.height() * 1e-6

    def write(self, path):
        # without timestamps, so that the same drawing always gives the same file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.add_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


def placement(x, y, rotation, mirror):
    if rotation % 90:
        raise ValueError(f"rotation {rotation} is not a multiple of 90 degrees")
    turn = db.Trans(rotation // 90 % 4, False, 0, 0)
    flip = db.Trans.M90 if mirror else db.Trans.R0
    return db.Trans(x, y) * turn * flip


def moved(box, transformation):
    result = db.Box(*box).transformed(transformation)
    return (result.left, result.bottom, result.right, result.top)
