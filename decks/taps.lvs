# hullcheck tap deck

load File.join(File.dirname(File.expand_path(__FILE__)), "limits.rb")
limits = hullcheck_limits_file(__FILE__)
tolerance = hullcheck_limit(limits, "tap", "region_tolerance_um2")

$input || raise("no input: give -rd input=LAYOUT")
$report || raise("no report: give -rd report=FILE.lyrdb")
kit_deck = $kit_deck || (ENV["PDK_ROOT"] && File.join(ENV["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "sg13g2.lvs"))
raise "the kit's LVS deck cannot be found: set PDK_ROOT or give -rd kit_deck=PATH" unless kit_deck && File.file?(kit_deck)
work = File.expand_path($work || File.join(File.dirname(File.expand_path($report)), "kit_lvs"))
require "fileutils"
FileUtils.mkdir_p(work)

source($input, $topcell)
flat
top_name = source.cell_name
dbu = source.layout.dbu

# Run the kit's own deck by path, net-only and unsimplified so that each tap
# stays one device. A two-line wrapper includes the deck unchanged and saves its
# extraction database, which holds the shapes of every device terminal.
netlist_path = File.join(work, "#{top_name}_extracted.cir")
database_path = File.join(work, "#{top_name}_extracted.l2n")
wrapper = File.join(work, "kit_wrapper.lvs")
[netlist_path, database_path].each { |path| File.delete(path) if File.exist?(path) }
File.write(wrapper, "# %include #{File.expand_path(kit_deck)}\nl2n_data.write_l2n(#{database_path.inspect})\n")
command = ["klayout", "-b", "-r", wrapper,
           "-rd", "input=#{File.expand_path($input)}", "-rd", "topcell=#{top_name}",
           "-rd", "run_mode=flat", "-rd", "net_only=true", "-rd", "no_simplify=true",
           "-rd", "spice_comments=true", "-rd", "log=#{File.join(work, "#{top_name}.log")}",
           "-rd", "target_netlist=#{netlist_path}"]
output = File.join(work, "#{top_name}.out")
ok = system(*command, out: output, err: [:child, :out])
raise "the kit's LVS deck failed (see #{output})" unless ok && File.file?(netlist_path) && File.file?(database_path)

# Read every device line of the kit's netlist; a line that does not parse stops the deck
nodes = { "R" => 2, "C" => 2, "D" => 2, "M" => 4 }
lines = []
File.readlines(netlist_path).each_with_index do |line, index|
  if line.start_with?("+") && !lines.empty?
    lines[-1][1] = lines[-1][1].chomp + " " + line[1..-1].strip
  else
    lines << [index + 1, line.chomp]
  end
end
listed = {}
lines.each do |number, line|
  next if line.strip.empty? || line.start_with?("*") || line =~ /^\.(SUBCKT|ENDS)\b/i
  words = line.split
  where = "#{netlist_path}:#{number}"
  params = words.drop_while { |word| !word.include?("=") }
  positional = words[1, words.size - 1 - params.size] || []
  kind = words[0][0].upcase
  readable = params.all? { |word| word =~ /\A\w+=\S+\z/ }
  readable &&= case kind
               when "R", "C", "D", "M" then positional.size == nodes[kind] + 1
               when "Q" then [4, 5].include?(positional.size)
               when "X" then positional.size >= 2
               else false
               end
  raise "#{where}: cannot read line '#{line}'" unless readable
  next unless kind == "R" && ["ptap1", "ntap1"].include?(positional[2])
  area = params.find { |word| word.start_with?("A=") }
  raise "#{where}: #{positional[2]} without A" unless area
  value = area.sub("A=", "")
  scale = { "p" => 1.0, "n" => 1e3, "u" => 1e6, "f" => 1e-3 }[value[-1]]
  raise "#{where}: cannot read #{area}" unless scale && value[0..-2] =~ /\A[0-9.]+([eE][+-]?[0-9]+)?\z/
  listed[words[0].sub(/\AR/i, "")] = { kind: positional[2], area: value[0..-2].to_f * scale }
end

# Read the extraction database: taps with the shapes of their tie, MOS with their bodies
extraction = RBA::LayoutToNetlist.new
extraction.read(database_path)
raise "#{database_path}: database unit #{extraction.internal_layout.dbu} is not the layout's #{dbu}" if (extraction.internal_layout.dbu - dbu).abs > 1e-12
circuits = extraction.netlist.each_circuit_top_down.to_a
raise "#{database_path}: no circuit for #{top_name}" unless circuits.size >= 1 && circuits[0].name == top_name
circuit = circuits[0]

def hullcheck_terminal_shapes(extraction, device, name)
  id = device.device_class.terminal_id(name)
  net = device.net_for_terminal(id)
  raise "device #{device.expanded_name} has no #{name} net" unless net
  shapes = RBA::Region.new
  net.each_terminal do |reference|
    next unless reference.device.id == device.id && reference.terminal_id == id
    extraction.shapes_of_terminal(reference).each_value { |region| shapes += region }
  end
  [net, shapes.merged]
end

taps = []
bodies = []
circuit.each_device do |device|
  model = device.device_class.name
  if model == "ptap1" || model == "ntap1"
    tie, shapes = hullcheck_terminal_shapes(extraction, device, "TIE")
    well, _ = hullcheck_terminal_shapes(extraction, device, "WELL")
    raise "#{database_path}: #{model} #{device.expanded_name} has no tie shapes" if shapes.is_empty?
    taps << { kind: model, name: device.expanded_name, area: device.parameter("A"), tie: tie,
              well: well.cluster_id, shapes: shapes }
  elsif model =~ /nmos|pmos/
    body, _ = hullcheck_terminal_shapes(extraction, device, "B")
    _, gate = hullcheck_terminal_shapes(extraction, device, "G")
    raise "#{database_path}: #{model} #{device.expanded_name} has no gate shapes" if gate.is_empty?
    bodies << { kind: model =~ /nmos/ ? "ptap1" : "ntap1", body: body, name: device.expanded_name,
                at: gate.bbox.center.to_dtype(dbu) }
  end
end

# The netlist and the database must list the same taps
extracted = taps.map { |tap| [tap[:name], tap] }.to_h
unless listed.keys.sort == extracted.keys.sort &&
       listed.all? { |name, tap| tap[:kind] == extracted[name][:kind] && (tap[:area] - extracted[name][:area]).abs < 1e-6 }
  raise "the kit's netlist and its extraction database list different taps (#{listed.keys.sort.join(" ")} against #{extracted.keys.sort.join(" ")})"
end

# Drawn tap Activ: p+ outside NWell and n+ inside it, away from any gate
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)
drawn = {
  "ptap1" => activ.and(psd).not(nwell).not_interacting(gatpoly).data.merged,
  "ntap1" => activ.not(psd).and(nwell).not_interacting(gatpoly).data.merged,
}
limit = (tolerance / dbu / dbu).round

# Credit each tap to the drawn region that its tie shapes overlap most
owner = {}
taps.each_with_index do |tap, index|
  best, best_area = nil, 0
  drawn[tap[:kind]].each do |polygon|
    overlap = (tap[:shapes] & RBA::Region.new(polygon)).area
    best, best_area = polygon, overlap if overlap > best_area
  end
  owner[index] = best
end

database = RBA::ReportDatabase.new("hullcheck taps")
top = database.create_cell(top_name)
seen = database.create_category("TAP.seen")
seen.description = "drawn tap Activ that the kit's LVS does not extract as a tap device, over #{tolerance} um2"
on_net = database.create_category("TAP.net")
on_net.description = "ptap1 not tied to VSS, or ntap1 not tied to VDD"
well_tap = database.create_category("TAP.well")
well_tap.description = "MOS body with no tap device of its kind on its well"
regions = database.create_category("TAP.regions")
regions.description = "drawn, extracted and unseen tap area of each connected tap region, um2"

# TAP.seen: each connected tap region against the shapes of the taps extracted from it
["ptap1", "ntap1"].each do |kind|
  covered = RBA::Region.new
  taps.each { |tap| covered += tap[:shapes] if tap[:kind] == kind }
  drawn[kind].each do |polygon|
    region = RBA::Region.new(polygon)
    unseen = (region - covered).area
    credited = 0.0
    taps.each_with_index { |tap, index| credited += tap[:area] if owner[index] == polygon }
    note = database.create_item(top.rdb_id, regions.rdb_id)
    note.add_value(polygon.to_dtype(dbu))
    note.add_value("#{kind} at #{polygon.bbox.to_dtype(dbu)} drawn #{format("%.4f", region.area * dbu * dbu)} " \
                   "extracted #{format("%.4f", credited)} unseen #{format("%.4f", unseen * dbu * dbu)}")
    next if unseen <= limit
    item = database.create_item(top.rdb_id, seen.rdb_id)
    item.add_value(polygon.to_dtype(dbu))
    item.add_value("#{kind} region of #{format("%.3f", region.area * dbu * dbu)} um2 has " \
                   "#{format("%.3f", unseen * dbu * dbu)} um2 that the kit's LVS does not extract")
  end
end
taps.each do |tap|
  outside = (tap[:shapes] - drawn[tap[:kind]]).area
  next if outside <= limit
  item = database.create_item(top.rdb_id, seen.rdb_id)
  item.add_value(tap[:shapes].bbox.to_dtype(dbu))
  item.add_value("#{tap[:kind]} #{tap[:name]} has #{format("%.3f", outside * dbu * dbu)} um2 outside every drawn tap region")
end

# TAP.net: ties on their own supply
taps.each do |tap|
  supply = tap[:kind] == "ptap1" ? "VSS" : "VDD"
  name = tap[:tie].name.to_s.empty? ? tap[:tie].expanded_name : tap[:tie].name
  # a label repeated in a layout names nets VSS, VSS$1 and so on
  next if name =~ /\A#{supply}(\$\d+)?\z/
  item = database.create_item(top.rdb_id, on_net.rdb_id)
  item.add_value(tap[:shapes].bbox.to_dtype(dbu))
  item.add_value("#{tap[:kind]} tied to #{name}, not #{supply}")
end

# TAP.well: the tap region nearest a device holds a tap of its kind on the device's body net
def hullcheck_distance(polygon, point, dbu)
  best = nil
  polygon.each_edge do |edge|
    a, b = edge.p1.to_dtype(dbu), edge.p2.to_dtype(dbu)
    dx, dy = b.x - a.x, b.y - a.y
    length = dx * dx + dy * dy
    t = length > 0 ? [[((point.x - a.x) * dx + (point.y - a.y) * dy) / length, 0.0].max, 1.0].min : 0.0
    distance = Math.hypot(point.x - (a.x + t * dx), point.y - (a.y + t * dy))
    best = distance if best.nil? || distance < best
  end
  best
end

bodies.each do |body|
  nearest, nearest_distance = nil, nil
  drawn[body[:kind]].each do |polygon|
    distance = hullcheck_distance(polygon, body[:at], dbu)
    nearest, nearest_distance = polygon, distance if nearest.nil? || distance < nearest_distance
  end
  served = nearest && taps.each_with_index.any? do |tap, index|
    owner[index] == nearest && tap[:well] == body[:body].cluster_id
  end
  next if served
  item = database.create_item(top.rdb_id, well_tap.rdb_id)
  item.add_value(RBA::DBox.new(body[:at], body[:at]).enlarged(0.1, 0.1))
  place = body[:kind] == "ptap1" ? "p+ tap region" : "n+ tap region"
  item.add_value("#{body[:name]}: the nearest #{place} has no #{body[:kind]} on the body net #{body[:body].expanded_name}")
end

database.save($report)
