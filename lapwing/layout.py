"""A thin layer over klayout.db: boxes and labels in database units (1 nm) on the kit's named layers."""

import klayout.db as db


class Drawing:
    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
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

    def bounding_box_um2(self):
        box = self.cell.bbox()
        return box.width() * box.height() * 1e-6

    def write(self, path):
        # without timestamps, so that the same drawing always gives the same file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
