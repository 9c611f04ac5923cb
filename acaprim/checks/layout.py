"""A built cell and its check list, read back for the own checks"""

import json
import pathlib

import klayout.db as db

from . import rules
from .report import CheckError

LIST_KEYS = {"guarded": ("devices", "ring"), "shielded": ("net", "layer", "ground", "cover")}


class Cell:
    """The single top cell of a GDS file, with flat merged regions of its layers."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise CheckError(f"{self.path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise CheckError(f"{self.path}: not a readable layout ({str(error).split(' in Layout.read')[0]})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{self.path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self._regions = {}
        self._netlist = None

    def layer_index(self, name):
        number, datatype = rules.LAYERS[name]
        return self.layout.find_layer(number, datatype)

    def region(self, name, skip=()):
        """Merged shapes of a layer through the whole hierarchy, leaving out the cells in skip."""
        key = (name, tuple(sorted(skip)))
        if key not in self._regions:
            index = self.layer_index(name)
            if index is None:
                found = db.Region()
            else:
                shapes = db.RecursiveShapeIterator(self.layout, self.top, index)
                if skip:
                    shapes.unselect_cells(list(skip))
                found = db.Region(shapes)
            self._regions[key] = found.merged()
        return self._regions[key]

    def extent(self):
        return self.top.bbox()

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def um(self, value):
        return value * self.dbu

    def centre(self, box):
        """Centre of a box in database units, as (x, y) in um."""
        return (box.left + box.right) / 2 * self.dbu, (box.bottom + box.top) / 2 * self.dbu

    def netlist(self):
        """Nets traced through Metal1 to TopMetal2 and their vias, named by the labels on each metal."""
        if self._netlist is None:
            extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
            layers = {}
            previous = None
            for metal in rules.METALS:
                layer = extraction.make_layer(self._index_or_new(metal), metal)
                extraction.connect(layer)
                if previous is not None:
                    name = rules.VIA_BELOW[metal]
                    via = layers[name] = extraction.make_layer(self._index_or_new(name), name)
                    extraction.connect(previous, via)
                    extraction.connect(via, layer)
                text = self.layer_index(metal + ".text")
                if text is not None:
                    labels = extraction.make_text_layer(text, metal + ".text")
                    extraction.connect(layer, labels)
                layers[metal] = layer
                previous = layer
            extraction.extract_netlist()
            self._netlist = (extraction, layers)
        return self._netlist

    def nets(self, label):
        """Every net of the top cell that carries the label."""
        extraction, _ = self.netlist()
        circuit = extraction.netlist().circuit_by_name(self.name)
        if circuit is None:
            return []
        return [net for net in circuit.each_net() if label in net.name.split(",")]

    def net_region(self, nets, name):
        """Merged shapes of the nets on one traced metal or via layer."""
        extraction, layers = self.netlist()
        found = db.Region()
        for net in nets:
            found += extraction.shapes_of_net(net, layers[name], True)
        return found.merged()

    def _index_or_new(self, name):
        index = self.layer_index(name)
        return self.layout.layer(*rules.LAYERS[name]) if index is None else index


def read_lists(path):
    """The cell's guarded devices and shielded nets, checked for shape before any check runs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        lists = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not JSON ({error})") from None
    if not isinstance(lists, dict):
        raise CheckError(f"{path}: expected an object with the keys guarded and shielded")
    unknown = set(lists) - set(LIST_KEYS)
    if unknown:
        raise CheckError(f"{path}: unknown keys {sorted(unknown)}")

    # check every entry's keys and values
    for key, fields in LIST_KEYS.items():
        entries = lists.setdefault(key, [])
        if not isinstance(entries, list):
            raise CheckError(f"{path}: {key} must be a list")
        for entry in entries:
            if not isinstance(entry, dict) or set(entry) != set(fields):
                raise CheckError(f"{path}: {key} entry {entry!r} must have exactly the keys {', '.join(fields)}")
            if not all(isinstance(entry[field], str) and entry[field] for field in fields):
                raise CheckError(f"{path}: {key} entry {entry!r} must give a name for every key")
        if key == "guarded":
            for entry in entries:
                if entry["ring"] not in rules.RING_KINDS:
                    raise CheckError(f"{path}: ring {entry['ring']!r} is not one of {', '.join(rules.RING_KINDS)}")
        else:
            for entry in entries:
                for field in ("layer", "cover"):
                    if entry[field] not in rules.METALS:
                        raise CheckError(f"{path}: {field} {entry[field]!r} is not one of {', '.join(rules.METALS)}")
                if rules.METALS.index(entry["cover"]) <= rules.METALS.index(entry["layer"]):
                    raise CheckError(f"{path}: cover {entry['cover']} does not lie above {entry['layer']}")
    return lists
