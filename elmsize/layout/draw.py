from collections import defaultdict

import gdstk

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"empty {layer} rectangle at {box}")
        self.shapes[layer].append(box)
        return box

    def centred(self, layer, x, y, width, height):
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x0, x1, y, width):
        return self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        return self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer_name, boxes in sorted(self.shapes.items()):
            layer = self.kit.layer(layer_name)
            polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in boxes]
            for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4):
                polygon.layer = layer.number
                polygon.datatype = layer.datatype
                cell.add(polygon)
        for layer_name, text, x, y in self.labels:
            layer = self.kit.layer(layer_name)
            cell.add(gdstk.Label(text, (x, y), layer=layer.text[0], texttype=layer.text[1]))
        return cell


def count_fit(length, size, space, margin):
    usable = length - 2 * margin
    if usable < size - 1e-9:
        return 0
    return int((usable - size) // (size + space) + 1 + 1e-9)


def spread(centre, count, pitch):
    first = centre - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]
