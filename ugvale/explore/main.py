import json
import sys
import time

from ugvale.explore import report
from ugvale.explore.choose import ChoiceError
from ugvale.explore.inputs import floor_differences, load_inputs
from ugvale.explore.run import ExploreError, check, explore
from ugvale.explore.search import SearchError
from ugvale.explore.sizing import differences, read_committed, render
from ugvale.spice import SpiceError
from ugvale.params import load_canvas, load_sizing, write_atomic


def check_floor(inputs, canvas, params):
    """Stop before any run when the path floor was measured on other cells."""
    if inputs.path_floor_on is None:
        return
    sizing = load_sizing(params / "sizing.toml")
    found = floor_differences(inputs.path_floor_on, canvas, sizing,
                              params / "canvas.toml", params / "sizing.toml")
    if found:
        raise ExploreError(f"the path floor of {inputs.path_floor_v:g} V was measured on "
                           f"{', '.join(found)}; measure the register path again at the floor "
                           "and one grid step below")


def explore_command(params, build, doc, checking):
    start = time.monotonic()
    # The revision is read first, because this run rewrites params/sizing.toml itself
    records = {"revision": report.revision()}
    try:
        inputs = load_inputs(params / "explore.toml")
        canvas = load_canvas(params / "canvas.toml")
        check_floor(inputs, canvas, params)
        if checking:
            committed = read_committed(params / "sizing.toml")
            choice = check(inputs, canvas, committed, records)
        else:
            choice = explore(inputs, canvas, records)
    except (SpiceError, ChoiceError, SearchError, ExploreError) as error:
        print(f"ugvale: explore: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - start
    records.update({"choice": choice, "seconds": round(seconds, 1)})
    name = "check" if checking else "explore"
    write_atomic(build / "explore" / f"{name}.json", json.dumps(report.plain(records), indent=1))
    write_atomic(build / "explore" / f"{name}.runs", f"{records['runs']}\n")
    print(f"explore: {records['runs']} ngspice runs in {seconds:.0f} s on the cores this process may use")

    if checking:
        print(f"explore: floor case, a path floor of {records['floor_case']['path_floor_v']} V "
              f"picks {records['floor_case']['picked']} V")
        found = differences(committed, choice)
        for line in found:
            print(f"explore: params/sizing.toml would differ, {line}", file=sys.stderr)
        if found:
            return 1
        print("explore: params/sizing.toml agrees with the sweep at V_C and its neighbours")
        return 0
    write_atomic(params / "sizing.toml", render(choice))
    report.write(records, doc)
    print(f"explore: V_C {choice['vdd']} V, L {choice['l_um']} um, params/sizing.toml written")
    return 0
