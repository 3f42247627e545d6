#!/usr/bin/env python3
# Unit cases of the structure check's decisions

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "check"))
import structure  # noqa: E402


class Net:
    def __init__(self, number):
        self.cluster_id = number


body, gate, source, drain = (Net(number) for number in (1, 2, 3, 4))
failed = 0


def case(name, ok):
    global failed
    print(f"{'pass' if ok else 'FAIL'} {name}")
    if not ok:
        failed += 1


def finger(gate_net, first, second):
    return {"gate": gate_net, "sides": [first, second]}


# Off and active fingers
case("gate on body is off", structure.is_off(finger(body, source, drain), [body]))
case("gate on a second body net is off", structure.is_off(finger(body, source, drain), [Net(9), body]))
case("gate, source and drain on one net is off", structure.is_off(finger(source, source, source), [body]))
case("diode with its drain first is active", not structure.is_off(finger(drain, drain, source), [body]))
case("diode with its drain second is active", not structure.is_off(finger(drain, source, drain), [body]))
case("gate on its own net is active", not structure.is_off(finger(gate, source, drain), [body]))
case("gate with no net is active", not structure.is_off(finger(None, None, None), [body]))
case("no body net leaves a tied gate active", not structure.is_off(finger(body, source, drain), []))

# Grid lines at and just past the tolerance
limit = structure.GRID_TOLERANCE
case("centres at the tolerance share a line", structure.grid_lines([0, limit]) == [0])
case("centres just past the tolerance make two lines", structure.grid_lines([limit + 1, 0]) == [0, limit + 1])
case("steps differing by the tolerance are even", structure.even([0, 1000, 2000 + limit], "column") is None)
case("steps differing just past the tolerance are uneven", structure.even([0, 1000, 2001 + limit], "column") is not None)
case("an uneven first step is found too", structure.even([0, 1001 + limit, 2001 + limit], "column") is not None)
try:
    structure.place(500, [0, 1000], "column")
    case("a centre between lines is refused", False)
except structure.Unplaced:
    case("a centre between lines is refused", True)

print(f"structure_rules: {failed} failed")
sys.exit(1 if failed else 0)
