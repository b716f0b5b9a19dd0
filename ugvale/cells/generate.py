import math

from ugvale.params import ParamsError, write_atomic
from ugvale.cells.table import GRID, CellError, device_fingers, finger_of

PR_BOUNDARY = (189, 4)


def _flexcell():
    # flexcell and PDKMaster load slowly, so they are imported only when a cell is drawn
    from c4m.flexcell import factory
    from c4m.flexcell import activecolumnscell
    from c4m.pdk.ihpsg13g2 import pdkmaster
    return factory, activecolumnscell, pdkmaster


def _explicit_classes(cell, fingers, canvas, room, drawn_fingers):
    factory, columns, _ = _flexcell()

    def checked(name, kind, offered):
        offered = math.floor(offered / GRID + 1e-6) * GRID
        room.setdefault(kind, offered)
        width = fingers[finger_of(name)[0]][1]
        if width > offered + GRID / 2:
            raise CellError(
                f"{cell.name}: {kind} '{name}' is {width:.3f} um wide, "
                f"more than the cell's room of {offered:.3f} um")
        if width < canvas.min_width - GRID / 2:
            raise CellError(
                f"{cell.name}: {kind} '{name}' is {width:.3f} um wide, "
                f"below the drawable minimum of {canvas.min_width:.3f} um")
        return width

    # flexcell offers each "max" device the room left in its cell, and the
    # check above replaces that offer with the width from the cell table
    class ExplicitNMOS(columns._NMOS):
        def _set_w(self, *, w):
            super()._set_w(w=checked(self.name, "nmos", w))

    class ExplicitPMOS(columns._PMOS):
        def _set_w(self, *, w):
            super()._set_w(w=checked(self.name, "pmos", w))

    def table_device(name):
        device, index = finger_of(name)
        if device not in fingers:
            raise CellError(f"{cell.name}: flexcell device '{name}' is not in the cell table")
        drawn_fingers.setdefault(device, set()).add(index)

    class Explicit:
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
    drive = drives.pop()
    bases = {"inv": factory._Inv, "buf": factory._Buf}
    arguments = {"inv": {"drive": drive}, "buf": {"drive_first": 1, "drive_second": drive}}
    if cell.flexcell not in bases:
        raise CellError(f"{cell.name}: no flexcell class '{cell.flexcell}'")
    drawn = type(f"Ugvale_{cell.flexcell}", (Explicit, bases[cell.flexcell]), {})
    return drawn, arguments[cell.flexcell]


def _check_fingers(cell, fingers, drawn_fingers):
    for name, (count, _) in fingers.items():
        expected = {None} if count == 1 else set(range(count))
        if drawn_fingers.get(name) != expected:
            found = sorted(drawn_fingers.get(name, set()), key=str)
            raise CellError(f"{cell.name}: device '{name}' should be drawn as {count} finger(s), "
                            f"flexcell drew {found or 'none'}")


def _canvas(canvas, sizing):
    factory, _, pdkmaster = _flexcell()
    primitives = pdkmaster.tech.primitives
    return factory.StdCellCanvas(
        tech=pdkmaster.tech,
        nmos=primitives["sg13g2_lv_nmos"], nmos_min_w=canvas.min_width,
        pmos=primitives["sg13g2_lv_pmos"], pmos_min_w=canvas.min_width,
        l=sizing.l,
        cell_height=canvas.row_height,
        cell_horplacement_grid=canvas.site,
        m1_vssrail_width=canvas.rail_width, m1_vddrail_width=canvas.rail_width,
        well_edge_height=canvas.well_edge,
    )


def draw(cell, canvas, sizing):
    """Draw one cell and return its klayout.db layout, its width and the room it offered."""
    factory, _, pdkmaster = _flexcell()
    from pdkmaster.design import library
    from pdkmaster.io.klayout import export2db, merge

    fingers = device_fingers(cell, sizing)
    flex_canvas = _canvas(canvas, sizing)
    lib = library.RoutingGaugeLibrary(name="ugvale", tech=pdkmaster.tech,
                                      routinggauge=flex_canvas.routinggauge)
    fab = factory.StdCellFactory(lib=lib, cktfab=pdkmaster.cktfab,
                                 layoutfab=pdkmaster.layoutfab, canvas=flex_canvas)
    room = {}
    drawn_fingers = {}
    drawn, arguments = _explicit_classes(cell, fingers, canvas, room, drawn_fingers)
    flex_cell = fab.getcreate_cell(name=cell.name, cell_class=drawn, **arguments)
    _check_fingers(cell, fingers, drawn_fingers)
    boundary = flex_cell.layout.boundary
    merge(lib)
    layout = export2db(lib, gds_layers=pdkmaster.gds_layers,
                       textgds_layers=pdkmaster.textgds_layers,
                       merge=False, add_pin_label=True)
    return layout, (boundary.right - boundary.left, boundary.top - boundary.bottom), room


def _check_room(cell, canvas, room):
    stated = canvas.room.get(cell.name)
    if stated is None:
        raise CellError(f"{cell.name}: params/canvas.toml states no room for this cell "
                        f"(the generator found nmos {room.get('nmos')} um, pmos {room.get('pmos')} um)")
    for kind, value in room.items():
        if abs(stated[kind] - value) > GRID / 2:
            raise CellError(f"{cell.name}: {kind} room is {value:.3f} um as drawn, "
                            f"but params/canvas.toml states {stated[kind]:.3f} um")


def _finish(layout, cell, size):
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


def generate(cell, canvas, sizing, gds_path):
    if canvas.kit != "ihp-sg13g2":
        raise ParamsError(f"kit '{canvas.kit}' has no flexcell technology in ugvale")
    layout, size, room = draw(cell, canvas, sizing)
    if abs(size[1] - canvas.row_height) > GRID / 2:
        raise CellError(f"{cell.name}: drawn {size[1]} um high, the row is {canvas.row_height} um")
    if abs(size[0] / canvas.site - round(size[0] / canvas.site)) > 1e-6:
        raise CellError(f"{cell.name}: width {size[0]} um is not a whole number of sites")
    _check_room(cell, canvas, room)
    _finish(layout, cell, size)
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return size
