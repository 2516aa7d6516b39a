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


def test_walled_net_crosses_in_metal2():
    wall = route.Terminal("W", box=(0, 2400, 1920, 2600))
    terminals = RAILS + [wall, route.Terminal("X", places=[(720, 840)]), route.Terminal("X", places=[(1200, 4620)])]
    routes = route.route("probe", WIDTH, terminals, [], COLUMNS, ROWS)
    print(routes.report, routes.vias, routes.metal2)
    assert routes.report["metal2_tracks"] == 1
    assert len(routes.vias) == 2
    piece = routes.metal2["X"][0]
    assert piece[1] < 2400 and piece[3] > 2600
    assert (piece[2] - piece[0]) * (piece[3] - piece[1]) >= route.M2_AREA


def test_enclosed_net_is_named():
    # a contact place off the Metal1 tracks, so that no Via1 can lift it, closed in by another net
    ring = [route.Terminal("W", box=box) for box in ((160, 640, 1280, 760), (160, 1500, 1280, 1720),
                                                       (160, 640, 330, 1720), (1110, 640, 1280, 1720))]
    terminals = RAILS + ring + [route.Terminal("X", places=[(720, 1180)]), route.Terminal("X", places=[(1200, 4620)])]
    with pytest.raises(route.RoutingError, match="probe: net X cannot reach all of its terminals"):
        route.route("probe", WIDTH, terminals, [], COLUMNS, ROWS + [700, 1180, 1600])


def test_short_metal2_grows_to_the_least_area():
    routes = route.Routes(metal2={"X": [(1100, 1535, 1300, 1825)], "Y": [(1580, 0, 1780, 5000)]})
    route._grow_metal2("probe", routes)
    box = routes.metal2["X"][0]
    print(box)
    assert (box[2] - box[0]) * (box[3] - box[1]) >= route.M2_AREA
    assert box[1] < 1535 and box[3] > 1825


def test_short_metal2_without_room_fails():
    routes = route.Routes(metal2={"X": [(1100, 1535, 1300, 1825)], "Y": [(1100, 1900, 1300, 3000)]})
    with pytest.raises(route.RoutingError, match="Metal2 of net X .* has no room to grow"):
        route._grow_metal2("probe", routes)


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
