# ============================================================================
# test_grid.py  Gridded cells, their placement checks and routing
# ============================================================================
import pytest

from odrac.cells.grid import GridCell, RoutingError
from odrac.params import ParameterError


def inverter(sites=5, line=1, pins=True):
    cell = GridCell("grid_inv", sites)
    cell.device("n", line, ["VSS", "A", "Y"], "0.40u", "0.13u")
    cell.device("p", line, ["VDD", "A", "Y"], "0.80u", "0.13u")
    if pins:
        cell.pin("A", line + 1, 3)
        cell.pin("Y", line + 2, 4)
    return cell


def area(builder, x, y):
    return builder.net_at(x, y).area() * builder.layout.dbu ** 2


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def test_inverter_routes_and_labels_its_pins():
    cell = inverter()
    cell.route(["A", "Y"])
    builder = cell.finish()
    texts = {shape.text_string for shape in
             builder.cell.shapes(builder.index["Metal1.text"]).each() if shape.is_text()}
    assert {"A", "Y", "VDD", "VSS"} <= texts


def test_line_use_counts_gates_columns_and_free_lines_per_band():
    cell = inverter(sites=6)
    cell.route(["A", "Y"])
    builder = cell.finish()
    assert builder.line_use == {"n": {"gate": 1, "column": 2}, "p": {"gate": 1, "column": 2},
                                "free": 2}
    assert builder.rounds == 1


def test_line_use_keeps_the_bands_apart():
    cell = GridCell("grid_bands", 8)
    cell.device("n", 1, ["VSS", "A", "x", "B", "Y"], "0.40u", "0.13u")
    cell.device("p", 1, ["VDD", "A", "Y"], "0.80u", "0.13u")
    cell.device("p", 5, ["Y", "B", "VDD"], "0.80u", "0.13u")
    cell.route(["A", "B", "Y"])
    use = cell.finish().line_use
    assert use["n"] == {"gate": 2, "column": 3}
    assert use["p"] == {"gate": 2, "column": 4}
    # line 4 holds only the NMOS gate B, lines 6 and 7 only PMOS
    assert use["free"] == 0


def test_pin_of_a_poly_net_grows_to_least_metal_area():
    cell = inverter()
    cell.route(["A", "Y"])
    builder = cell.finish()
    assert area(builder, cell.x(2), cell.y(3)) >= builder.rules["M1.d"]


def test_gate_with_no_room_for_a_contact_fails():
    # full-width bands leave no row far enough from Activ for a Cont
    cell = GridCell("grid_box", 4)
    cell.device("n", 1, ["VSS", "A", "Y"], "0.80u", "0.13u")
    cell.device("p", 1, ["VDD", "B", "Y"], "1.33u", "0.13u")
    cell.pin("A", 2, 4)
    with pytest.raises(RoutingError, match="no route for net A"):
        cell.route(["A"], rounds=3)


def test_net_without_terminal_fails():
    cell = inverter()
    with pytest.raises(RoutingError, match="no terminal"):
        cell.route(["nothing"])


# ----------------------------------------------------------------------------
# Placement limits
# ----------------------------------------------------------------------------


def test_strips_one_line_apart_pass_and_adjacent_fail():
    cell = GridCell("grid_gap", 9)
    cell.device("n", 1, ["VSS", "A", "Y"], "0.40u", "0.13u")
    cell.device("n", 5, ["VSS", "B", "Z"], "0.40u", "0.13u")
    with pytest.raises(RoutingError, match="Act.b"):
        cell.device("n", 4, ["Z", "C", "W"], "0.40u", "0.13u")


def test_shared_column_needs_same_net_and_width():
    cell = GridCell("grid_share", 9)
    cell.device("n", 1, ["Y", "A", "VSS"], "0.40u", "0.13u")
    cell.device("n", 3, ["VSS", "B", "Z"], "0.40u", "0.13u")
    with pytest.raises(RoutingError, match="share line 5"):
        cell.device("n", 5, ["W", "C", "X"], "0.40u", "0.13u")
    with pytest.raises(RoutingError, match="share line 5"):
        cell.device("n", 5, ["Z", "C", "X"], "0.60u", "0.13u")


def test_stacked_gates_keep_gate_space():
    cell = GridCell("grid_stack", 6)
    cell.device("n", 1, ["VSS", ["A", "B"], "Y"], "0.40u", "0.30u")
    with pytest.raises(RoutingError, match="Gat.b"):
        GridCell("grid_stack", 6).device("n", 1, ["VSS", ["A", "B"], "Y"], "0.40u", "0.305u")


@pytest.mark.parametrize("line", [0, 4])
def test_strip_off_the_cell_fails(line):
    with pytest.raises(RoutingError, match="leaves the cell"):
        inverter(sites=5, line=line, pins=False)


def test_strip_that_ends_on_a_gate_fails():
    with pytest.raises(RoutingError, match="starts and ends with a column"):
        GridCell("grid_end", 5).device("n", 1, ["VSS", "A"], "0.40u", "0.13u")


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("row", [1, 7])
def test_pin_beside_a_rail_fails(row):
    cell = inverter(pins=False)
    with pytest.raises(RoutingError, match="cannot sit"):
        cell.pin("A", 2, row)


def test_pin_on_another_net_fails():
    cell = inverter(pins=False)
    with pytest.raises(RoutingError, match="cannot sit"):
        cell.pin("A", 1, 2)


def test_pins_on_neighbouring_rows_fail():
    cell = inverter(pins=False)
    cell.pin("A", 2, 3)
    with pytest.raises(RoutingError, match="cannot sit"):
        cell.pin("Y", 2, 4)


@pytest.mark.parametrize("width, length", [("0.4x", "0.13u"), ("0.40u", "0.12u"), ("0.405u", "0.13u")])
def test_garbled_or_short_device_size_fails(width, length):
    with pytest.raises(ParameterError):
        GridCell("grid_size", 5).device("n", 1, ["VSS", "A", "Y"], width, length)
