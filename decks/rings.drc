# hullcheck ring deck

load File.join(File.dirname(File.expand_path(__FILE__)), "limits.rb")
limits = hullcheck_limits_file(__FILE__)
ring_width = hullcheck_limit(limits, "ring", "width_um")
ring_distance = hullcheck_limit(limits, "ring", "distance_um")
pocket = hullcheck_limit(limits, "ring", "pocket_um")

$input || raise("no input: give -rd input=LAYOUT")
source($input, $topcell)
report("hullcheck rings", $report)
flat
dbu = source.layout.dbu

# Layers
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)

# Derive channels, device diffusion and rings; a ring is the tap-doped Activ only
channel = gatpoly & activ
nmos_channel = channel.not(psd).not(nwell)
pmos_channel = channel.and(psd).and(nwell)
nmos_activ = activ.not(psd).not(nwell).interacting(nmos_channel)
pmos_activ = activ.and(psd).and(nwell).interacting(pmos_channel)
p_ring = activ.and(psd).not(nwell).not_interacting(gatpoly)
n_ring = activ.not(psd).and(nwell).not_interacting(gatpoly)

# Disc of the ring distance: the hull of the grid points within it, so that a
# point exactly at the limit is inside and one grid step past it is not
def hullcheck_disc(radius)
  points = []
  (-radius..radius).each do |x|
    y = Integer.sqrt(radius * radius - x * x)
    points << [x, y] << [x, -y]
  end
  points = points.uniq.sort
  cross = lambda { |o, a, b| (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0]) }
  lower, upper = [], []
  points.each do |point|
    lower.pop while lower.size >= 2 && cross.call(lower[-2], lower[-1], point) <= 0
    lower << point
  end
  points.reverse.each do |point|
    upper.pop while upper.size >= 2 && cross.call(upper[-2], upper[-1], point) <= 0
    upper << point
  end
  RBA::Polygon.new((lower[0...-1] + upper[0...-1]).map { |x, y| RBA::Point.new(x, y) })
end

# Find Activ of devices farther than the distance from every ring Activ
def hullcheck_beyond(engine, devices, ring, disc, radius)
  near = ring.data & devices.data.sized(radius + 1)
  reach = RBA::Region.new
  # sweep the disc along each edge: the same sum as the whole polygon's, and far faster
  near.each do |polygon|
    reach.insert(polygon)
    polygon.each_edge { |edge| reach.insert(disc.minkowski_sum(edge, false)) }
  end
  DRC::DRCLayer::new(engine, devices.data - reach)
end

# Find pockets of an opened ring: space with tap Activ on two opposite sides,
# inside the outline of a ring region but in no hole of it
def hullcheck_pockets(engine, ring, least)
  found = RBA::Region.new
  ring.data.merged.each do |polygon|
    outline = RBA::Region.new(RBA::Polygon.new(polygon.each_point_hull.to_a))
    box = polygon.bbox
    space = RBA::Region.new(box) - outline
    next if space.is_empty?
    right, left, above, below = RBA::Region.new, RBA::Region.new, RBA::Region.new, RBA::Region.new
    outline.decompose_trapezoids_to_region.each do |piece|
      part = piece.bbox
      right.insert(RBA::Box.new(part.left, part.bottom, box.right, part.top))
      left.insert(RBA::Box.new(box.left, part.bottom, part.right, part.top))
      above.insert(RBA::Box.new(part.left, part.bottom, part.right, box.top))
      below.insert(RBA::Box.new(part.left, box.bottom, part.right, part.top))
    end
    enclosed = (space & right & left) + (space & above & below)
    found += enclosed.merged.sized(-least / 2).sized(least / 2) & enclosed
  end
  DRC::DRCLayer::new(engine, found)
end

# Each rule's outputs are named RULE:PART, so that a finding keeps its own message

# RING.closed: every channel lies in a hole of its own ring
nmos_channel.not_inside(p_ring.holes).output("RING.closed:nmos",
  "NMOS channel not inside a hole of a p+ ring")
pmos_channel.not_inside(n_ring.holes).output("RING.closed:pmos",
  "PMOS channel not inside a hole of an n+ ring in NWell")

# RING.closed: a ring region that bends around a space without closing, device or not
least = (pocket / dbu).round
hullcheck_pockets(self, p_ring, least).output("RING.closed:p_open",
  "p+ ring opened: tap Activ on two sides of a space wider than #{pocket} um, with no hole")
hullcheck_pockets(self, n_ring, least).output("RING.closed:n_open",
  "n+ ring opened: tap Activ on two sides of a space wider than #{pocket} um, with no hole")

# RING.width: ring Activ at least the ring width, corner to corner too
p_ring.width(ring_width.um, euclidian).output("RING.width:p",
  "p+ ring narrower than #{ring_width} um")
n_ring.width(ring_width.um, euclidian).output("RING.width:n",
  "n+ ring narrower than #{ring_width} um")

# RING.distance: every point of a device's Activ within the distance of its ring
radius = (ring_distance / dbu).round
disc = hullcheck_disc(radius)
hullcheck_beyond(self, nmos_activ, p_ring, disc, radius).output("RING.distance:nmos",
  "NMOS Activ farther than #{ring_distance} um from a p+ ring")
hullcheck_beyond(self, pmos_activ, n_ring, disc, radius).output("RING.distance:pmos",
  "PMOS Activ farther than #{ring_distance} um from an n+ ring")
