# Cell router
import klayout.db as db
import pytest

from hullcheck.layout import route, rules
from hullcheck.row import ROW

WIDTH = 4 * ROW.site_width
COLUMNS = [round(ROW.m2_track(k) * 1000) for k in range(4)]
ROWS = [0, round(ROW.height * 1000)] + [round(ROW.m1_track(j) * 1000) for j in ROW.usable_m1_tracks()]
RAILS = [route.Terminal("VSS", box=(0, -220, 1920, 220), space=route.WIDE_SPACE),
         route.Terminal("VDD", box=(0, 5240, 1920, 5680), space=route.WIDE_SPACE)]


def test_two_places_are_joined():
    terminals = RAILS + [route.Terminal("X", places=[(720, 840)]), route.Terminal("X", places=[(1200, 4620)])]
    routes = route.route("probe", WIDTH, terminals, [], COLUMNS, ROWS)
    print(routes.report, routes.contacts)
    assert {(net, x, y) for net, x, y in routes.contacts} == {("X", 720, 840), ("X", 1200, 4620)}
    region = db.Region()
    for box in routes.nets["X"]:
        region.insert(db.Box(*box))
    assert region.merged().count() == 1


def test_walled_net_is_named():
    wall = route.Terminal("W", box=(0, 2400, 1920, 2600))
    terminals = RAILS + [wall, route.Terminal("X", places=[(720, 840)]), route.Terminal("X", places=[(1200, 4620)])]
    with pytest.raises(route.RoutingError, match="probe: net X cannot reach all of its terminals"):
        route.route("probe", WIDTH, terminals, [], COLUMNS, ROWS)


def test_pin_without_room_is_named():
    block = route.Terminal("W", box=(500, 600, 1620, 4900))
    with pytest.raises(route.RoutingError, match="probe: pin X has no free place for two Via1 landing points"):
        route.route("probe", WIDTH, RAILS + [block, route.Terminal("X", places=[(240, 2100)])], ["X"],
                    COLUMNS, ROWS)


def test_pins_take_tracks_of_their_own():
    # both contacts lie under the same Metal2 track, which only one pin may take
    terminals = RAILS + [route.Terminal("A", places=[(720, 1260)]), route.Terminal("B", places=[(720, 4200)])]
    routes = route.route("probe", WIDTH, terminals, ["A", "B"], COLUMNS, ROWS)
    print(routes.pins)
    xs = {(box[0] + box[2]) // 2 for box in routes.pins.values()}
    assert len(xs) == 2
    for box in routes.pins.values():
        points = rules.landing_points(tuple(value / 1000 for value in box), 4)
        assert len(points) >= 2


def test_cell_metal2_leaves_landing_tracks_free(cells, generated):
    for name, (layout, _) in generated.items():
        metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0)))
        boxes = rules.pin_boxes(layout, layout.top_cell())
        for pin in cells[name].inputs + cells[name].outputs:
            points = sum((rules.landing_points(box, cells[name].sites) for box in boxes[pin]), [])
            tracks = {x for x, _ in points}
            print(f"{name}.{pin}: landing points {points}")
            assert len(points) >= 2
            for x in tracks:
                column = db.Box(round((x - 0.145) * 1000), -1000, round((x + 0.145) * 1000), 7000)
                assert (metal2 & db.Region(column)).is_empty(), f"{name}: Metal2 on the track of pin {pin}"
