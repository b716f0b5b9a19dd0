import math

from ugvale.params import ParamsError, write_atomic
from ugvale.cells.table import GRID, CellError, device_fingers, finger_of

PR_BOUNDARY = (189, 4)
NWELL_PIN = (31, 2)
SUBSTRATE = (40, 0)
SUBSTRATE_TEXT = (40, 25)


def _flexcell():
    # flexcell and PDKMaster load slowly, so they are imported only when a cell is drawn
    from c4m.flexcell import factory
    from c4m.flexcell import activecolumnscell
    from c4m.pdk.ihpsg13g2 import pdkmaster
    return factory, activecolumnscell, pdkmaster


# flexcell class of each cell table entry, and its arguments for a drive
FLEXCELL_CLASSES = {
    "inv": ("_Inv", lambda drive: {"drive": drive}),
    "buf": ("_Buf", lambda drive: {"drive_first": 1, "drive_second": drive}),
    "dffnr": ("_DFFnR", lambda drive: {"drive": drive}),
    "mux2": ("_Mux2", lambda drive: {}),
    "xor2": ("_Xor2", lambda drive: {"inverted": False, "drive": 0}),
}


def _explicit_classes(cell, width_of, room, drawn_fingers, fingers):
    """flexcell's class for the cell, with every device drawn at width_of(name, kind, offered)."""
    factory, columns, _ = _flexcell()

    def chosen(name, kind, offered):
        offered = math.floor(offered / GRID + 1e-6) * GRID
        room.setdefault(kind, offered)
        return width_of(name, kind, offered)

    # flexcell offers each "max" device the room left in its cell, and the
    # width chooser replaces that offer
    class ExplicitNMOS(columns._NMOS):
        def _set_w(self, *, w):
            super()._set_w(w=chosen(self.name, "nmos", w))

    class ExplicitPMOS(columns._PMOS):
        def _set_w(self, *, w):
            super()._set_w(w=chosen(self.name, "pmos", w))

    def table_device(name):
        device, index = finger_of(name)
        if device not in fingers:
            raise CellError(f"{cell.name}: flexcell device '{name}' is not in the cell table")
        drawn_fingers.setdefault(device, set()).add(index)

    # SOURCE AND DRAIN STEPS
    # flexcell draws the inner devices of its flip-flop, MUX2 and XOR2 at one width and
    # fails the kit's DRC where neighbouring widths differ. Three changes keep a step clean:
    # a region beside a device of another width gets the spacing that flexcell gives a step
    # from a "max" to a "min" device, an uncontacted region there is drawn at the contacted
    # width so that this spacing clears the gate, and every contact stops at the height that
    # the cell's narrowest device gives, where flexcell's Metal1 rows and pads expect it.
    m1_short_of_active = 0.02   # Cont.c active enclosure less the Metal1 end cap

    def narrowest(kind):
        return min(fingers[device.name][1] or math.inf for device in cell.devices if device.kind == kind)

    def mixed(kind):
        return len({fingers[device.name][1] for device in cell.devices if device.kind == kind}) > 1

    def column_of(region):
        return getattr(region, "_ugvale_column", None)

    def steps(column, kind):
        region = column._nsd if kind == "nmos" else column._psd
        if region is None or region._active_bottom is None or region._active_top is None:
            return False
        height = region._active_top - region._active_bottom
        sides = [getattr(side, f"_{kind}") for side in (column._prev, column._next) if side is not None]
        return any(device is not None and device._w is not None and abs(device._w - height) > 1e-6
                   for device in sides)

    def narrow_rect(region, kind):
        """flexcell's uncontacted region, at the contacted width where it steps."""
        column = column_of(region)
        if region.with_contact or region._has_contact or region._active_bottom is None \
                or region._active_top is None or column is None or not steps(column, kind):
            return False
        from pdkmaster.technology import geometry
        layouter = region.cell.fab.layoutfab.new_circuitlayouter(circuit=region.cell.circuit, boundary=None)
        width = region.cell.ac_canvas._actcont_width
        shape = geometry.Rect(left=-0.5 * width, bottom=region._active_bottom,
                              right=0.5 * width, top=region._active_top)
        layouter.add_wire(net=region.net, wire=region.cell.canvas._active, well_net=region._well_net,
                          implant=region._implant, well=region._well,
                          implant_enclosure=region._bottom_implant_enclosure, shape=shape)
        region._unplaced = layouter.layout
        return True

    def clamp(limit):
        return math.floor(limit / GRID + 1e-6) * GRID

    class SteppedNSD(columns._SignalNSD):
        def _set_m1_top(self, *, v):
            if mixed("nmos"):
                limit = clamp(self._active_bottom + narrowest("nmos") - m1_short_of_active)
                v = limit if v == "max" else min(v, limit)
            super()._set_m1_top(v=v)

        def _try_unplaced(self):
            if not narrow_rect(self, "nmos"):
                super()._try_unplaced()

    class SteppedPSD(columns._SignalPSD):
        def _set_m1_bottom(self, *, v):
            if mixed("pmos"):
                limit = -clamp(-(self._active_top - narrowest("pmos") + m1_short_of_active))
                v = limit if v == "max" else max(v, limit)
            super()._set_m1_bottom(v=v)

        def _try_unplaced(self):
            if not narrow_rect(self, "pmos"):
                super()._try_unplaced()

    class SteppedColumn(columns._ActiveColumn):
        def __init__(self, **arguments):
            super().__init__(**arguments)
            for region in (self._nsd, self._psd):
                if region is not None:
                    region._ugvale_column = self

        def _get_jog(self, side):
            stepped = steps(self, "nmos") or steps(self, "pmos")
            return self.__dict__.get(side, False) or stepped

        _leftjog = property(lambda self: self._get_jog("left"),
                            lambda self, value: self.__dict__.__setitem__("left", value))
        _rightjog = property(lambda self: self._get_jog("right"),
                             lambda self, value: self.__dict__.__setitem__("right", value))

    class Explicit:
        def activecolumn(self, *, name, connect, elements, left=()):
            return SteppedColumn(cell=self, name=name, connect=connect, elements=elements, left=left)

        def signal_nsd(self, *, name, net, with_contact):
            return SteppedNSD(cell=self, name=name, net=net, with_contact=with_contact)

        def signal_psd(self, *, name, net, with_contact):
            return SteppedPSD(cell=self, name=name, net=net, with_contact=with_contact)

        def nmos(self, *, name, net, w_size):
            table_device(name)
            return ExplicitNMOS(cell=self, name=name, net=net, w_size="max")

        def pmos(self, *, name, net, w_size):
            table_device(name)
            return ExplicitPMOS(cell=self, name=name, net=net, w_size="max")

    # flexcell sets the fingers of all these devices with one drive argument
    drives = {fingers[device.name][0] for device in cell.devices if device.fingers} or {1}
    if len(drives) > 1:
        raise CellError(f"{cell.name}: devices that share flexcell's drive ask for "
                        f"{' and '.join(map(str, sorted(drives)))} fingers")
    if cell.flexcell not in FLEXCELL_CLASSES:
        raise CellError(f"{cell.name}: no flexcell class '{cell.flexcell}'")
    base, arguments = FLEXCELL_CLASSES[cell.flexcell]
    drawn = type(f"Ugvale_{cell.flexcell}", (Explicit, _tapless_frame(), getattr(factory, base)), {})
    return drawn, arguments(drives.pop())


def _tapless_frame():
    """flexcell's frame with the rails, NWell and device implants, and no tap under either rail."""
    from c4m.flexcell.cell import StdCellT
    from pdkmaster.technology import geometry

    class Tapless:
        def set_width(self, **arguments):
            canvas = self.canvas
            if canvas._nimplant is not None:
                raise CellError(f"{self.name}: the tapless frame draws no NMOS implant, "
                                "and this technology has one")
            width = StdCellT.set_width(self, **arguments)

            # PMOS implant, as flexcell draws it but never short of the row's top edge. A row's pSD
            # then joins that of the flipped row over it in one band, which ug_tap continues, where a
            # band broken at a tap left necks under pSD.a against the taps of the next row.
            pimplant = canvas._pimplant
            if pimplant is not None and self.draw_implants:
                side, top = _pmos_psd(canvas, self.ac_canvas)
                shape = geometry.Rect(left=-side, bottom=canvas._well_edge_height, right=width + side, top=top)
                self.layouter.add_portless(prim=pimplant, shape=shape)
            return width

    return Tapless


def _table_widths(cell, fingers, canvas):
    room = _stated_room(cell, canvas)

    def width_of(name, kind, offered):
        width = fingers[finger_of(name)[0]][1]
        if width > room[kind] + GRID / 2:
            raise CellError(
                f"{cell.name}: {kind} '{name}' is {width:.3f} um wide, "
                f"more than the cell's room of {room[kind]:.3f} um")
        if width < canvas.min_width - GRID / 2:
            raise CellError(
                f"{cell.name}: {kind} '{name}' is {width:.3f} um wide, "
                f"below the drawable minimum of {canvas.min_width:.3f} um")
        return width
    return width_of


def _check_fingers(cell, fingers, drawn_fingers):
    for name, (count, _) in fingers.items():
        expected = {None} if count == 1 else set(range(count))
        if drawn_fingers.get(name) != expected:
            found = sorted(drawn_fingers.get(name, set()), key=str)
            raise CellError(f"{cell.name}: device '{name}' should be drawn as {count} finger(s), "
                            f"flexcell drew {found or 'none'}")


def _canvas(canvas, length):
    factory, _, pdkmaster = _flexcell()
    primitives = pdkmaster.tech.primitives
    return factory.StdCellCanvas(
        tech=pdkmaster.tech,
        nmos=primitives["sg13g2_lv_nmos"], nmos_min_w=canvas.min_width,
        pmos=primitives["sg13g2_lv_pmos"], pmos_min_w=canvas.min_width,
        l=length,
        cell_height=canvas.row_height,
        cell_horplacement_grid=canvas.site,
        m1_vssrail_width=canvas.rail_width, m1_vddrail_width=canvas.rail_width,
        well_edge_height=canvas.well_edge,
    )


def _factory(canvas, length):
    factory, _, pdkmaster = _flexcell()
    from pdkmaster.design import library

    flex_canvas = _canvas(canvas, length)
    lib = library.RoutingGaugeLibrary(name="ugvale", tech=pdkmaster.tech,
                                      routinggauge=flex_canvas.routinggauge)
    fab = factory.StdCellFactory(lib=lib, cktfab=pdkmaster.cktfab,
                                 layoutfab=pdkmaster.layoutfab, canvas=flex_canvas)
    return lib, fab


def _pmos_psd(flex_canvas, columns):
    """How far the tapless frame carries the PMOS pSD past each side of a cell, and its top."""
    side = max(0.0, flex_canvas._min_active_pimplant_enc.first - 0.5 * flex_canvas._min_active_space)
    top = max(columns._pact_top + flex_canvas._min_psd_enc.second, flex_canvas._cell_height)
    return side, top


def device_band(canvas, length):
    """Where the devices of a tapless cell start above the row bottom and end below its top, and
    the top of their pSD and its reach past each side, in um. Below and above the devices lies the
    band under each rail, which a tapless cell leaves empty."""
    from c4m.flexcell.activecolumnscell import _ActiveColumnsCanvas

    _, fab = _factory(canvas, length)
    columns = _ActiveColumnsCanvas(fab=fab)
    side, top = _pmos_psd(fab.canvas, columns)
    return round(columns._nact_bottom, 4), round(columns._pact_top, 4), round(top, 4), round(side, 4)


def _export(lib):
    _, _, pdkmaster = _flexcell()
    from pdkmaster.io.klayout import export2db, merge

    merge(lib)
    return export2db(lib, gds_layers=pdkmaster.gds_layers,
                     textgds_layers=pdkmaster.textgds_layers,
                     merge=False, add_pin_label=True)


def draw(cell, canvas, sizing):
    """Draw one cell and return its klayout.db layout, its width and the room it offered."""
    fingers = device_fingers(cell, sizing)
    lib, fab = _factory(canvas, sizing.l)
    room = {}
    drawn_fingers = {}
    drawn, arguments = _explicit_classes(cell, _table_widths(cell, fingers, canvas), room,
                                         drawn_fingers, fingers)
    flex_cell = fab.getcreate_cell(name=cell.name, cell_class=drawn, **arguments)
    _check_fingers(cell, fingers, drawn_fingers)
    boundary = flex_cell.layout.boundary
    layout = _export(lib)
    return layout, (boundary.right - boundary.left, boundary.top - boundary.bottom), room


def survey_room(cell, canvas, length):
    """Room that the cell offers its devices on a canvas, drawn at flexcell's own widths."""
    fingers = {device.name: (1, None) for device in cell.devices}
    room = {}
    drawn, arguments = _explicit_classes(cell, lambda name, kind, offered: offered, room, {}, fingers)
    _, fab = _factory(canvas, length)
    flex_cell = fab.getcreate_cell(name=cell.name, cell_class=drawn, **arguments)
    boundary = flex_cell.layout.boundary
    return room, boundary.right - boundary.left


def _stated_room(cell, canvas):
    stated = canvas.room.get(cell.name)
    if stated is None:
        raise CellError(f"{cell.name}: params/canvas.toml states no room for this cell")
    return stated


def _check_room(cell, canvas, room):
    """The stated room is the widest device that passed the kit's DRC, never more than flexcell offers."""
    stated = _stated_room(cell, canvas)
    for kind, value in room.items():
        if stated[kind] > value + GRID / 2:
            raise CellError(f"{cell.name}: params/canvas.toml states a {kind} room of {stated[kind]:.3f} um, "
                            f"but flexcell offers only {value:.3f} um")


def _finish(layout, cell, size, canvas):
    import klayout.db as db

    top = layout.cell(cell.name)
    for other in list(layout.top_cells()):
        if other.cell_index() != top.cell_index():
            other.delete()
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                net = shape.text_string
                if net not in cell.pin_map:
                    raise CellError(f"{cell.name}: label '{net}' has no entry in the pin map")
                shape.text_string = cell.pin_map[net]
                labels.append(cell.pin_map[net])
    missing = set(cell.ports) - set(labels)
    if missing:
        raise CellError(f"{cell.name}: no label for {', '.join(sorted(missing))}")
    boundary = layout.layer(*PR_BOUNDARY)
    width, height = size
    top.shapes(boundary).insert(db.DBox(0, 0, width, height))
    _body_labels(layout, top, width, canvas)


def _body_labels(layout, top, width, canvas):
    """NWell and substrate of a tapless cell, labelled as the rails' nets for LVS."""
    import klayout.db as db

    nwell = db.DBox(0, canvas.well_edge, width, canvas.row_height)
    top.shapes(layout.layer(*NWELL_PIN)).insert(nwell)
    top.shapes(layout.layer(*NWELL_PIN)).insert(db.DText("VDD", db.DTrans(nwell.center() - db.DPoint())))
    substrate = db.DBox(0, 0, width, canvas.well_edge)
    top.shapes(layout.layer(*SUBSTRATE)).insert(substrate)
    top.shapes(layout.layer(*SUBSTRATE_TEXT)).insert(
        db.DText("VSS", db.DTrans(substrate.center() - db.DPoint())))


def generate(cell, canvas, sizing, gds_path):
    if canvas.kit != "ihp-sg13g2":
        raise ParamsError(f"kit '{canvas.kit}' has no flexcell technology in ugvale")
    layout, size, room = draw(cell, canvas, sizing)
    if abs(size[1] - canvas.row_height) > GRID / 2:
        raise CellError(f"{cell.name}: drawn {size[1]} um high, the row is {canvas.row_height} um")
    if abs(size[0] / canvas.site - round(size[0] / canvas.site)) > 1e-6:
        raise CellError(f"{cell.name}: width {size[0]} um is not a whole number of sites")
    _check_room(cell, canvas, room)
    _finish(layout, cell, size, canvas)
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return size
