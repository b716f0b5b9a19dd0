from ugvale.cells.table import SUPPLY, Cell, CellError, Pin

# KIT CELLS
# Pins and functions of the kit cells, written here apart from the kit's Liberty
KIT_CELLS = {cell.name: cell for cell in (
    Cell(
        name="sg13g2_inv_1",
        flexcell="",
        pin_map={},
        pins=(Pin("A", "input", "signal"), Pin("Y", "output", "signal"), *SUPPLY),
        function={"Y": "!A"},
        devices=(),
    ),
    Cell(
        name="sg13g2_buf_1",
        flexcell="",
        pin_map={},
        pins=(Pin("A", "input", "signal"), Pin("X", "output", "signal"), *SUPPLY),
        function={"X": "A"},
        devices=(),
    ),
)}


def kit_cell(name):
    if name not in KIT_CELLS:
        raise CellError(f"no pins or function for kit cell '{name}'; ugvale has {', '.join(KIT_CELLS)}")
    return KIT_CELLS[name]

# Kit cell of the same function and drive as each ugvale cell
COUNTERPARTS = {"ug_inv_1": "sg13g2_inv_1", "ug_bufclk_1": "sg13g2_buf_1", "ug_xor2_1": "sg13g2_xor2_1",
               "ug_mux2_1": "sg13g2_mux2_1", "ug_dfrq_1": "sg13g2_dfrbp_1"}
