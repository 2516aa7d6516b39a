# hullcheck ring deck

load File.join(File.dirname(File.expand_path(__FILE__)), "limits.rb")
limits = hullcheck_limits_file(__FILE__)
ring_width = hullcheck_limit(limits, "ring", "width_um")
ring_distance = hullcheck_limit(limits, "ring", "distance_um")

$input || raise("no input: give -rd input=LAYOUT")
source($input, $topcell)
report("hullcheck rings", $report)
flat

# Layers
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)

# Derive channels and rings
channel = gatpoly & activ
nmos_channel = channel.not(psd).not(nwell)
pmos_channel = channel.and(psd).and(nwell)
p_ring = activ.and(psd).not(nwell).not_interacting(gatpoly)
n_ring = activ.not(psd).and(nwell).not_interacting(gatpoly)

# RING.closed: every channel lies in a hole of its own ring
nmos_channel.not_inside(p_ring.holes).output("RING.closed",
  "NMOS channel not inside a hole of a p+ ring")
pmos_channel.not_inside(n_ring.holes).output("RING.closed",
  "PMOS channel not inside a hole of an n+ ring in NWell")

# RING.width: ring Activ at least the ring width
p_ring.width(ring_width.um, projection).output("RING.width",
  "p+ ring narrower than #{ring_width} um")
n_ring.width(ring_width.um, projection).output("RING.width",
  "n+ ring narrower than #{ring_width} um")

# RING.distance: every part of a channel within the distance of its ring
nmos_channel.not(p_ring.sized(ring_distance.um)).output("RING.distance",
  "NMOS channel farther than #{ring_distance} um from a p+ ring")
pmos_channel.not(n_ring.sized(ring_distance.um)).output("RING.distance",
  "PMOS channel farther than #{ring_distance} um from an n+ ring")
