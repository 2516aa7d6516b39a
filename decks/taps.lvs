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

# Run the kit's own deck by path, net-only and unsimplified so that each tap
# stays one device. Nothing of that deck is copied here.
netlist_path = File.join(work, "#{top_name}_extracted.cir")
File.delete(netlist_path) if File.exist?(netlist_path)
command = ["klayout", "-b", "-r", kit_deck,
           "-rd", "input=#{File.expand_path($input)}", "-rd", "topcell=#{top_name}",
           "-rd", "run_mode=flat", "-rd", "net_only=true", "-rd", "no_simplify=true",
           "-rd", "spice_comments=true", "-rd", "log=#{File.join(work, "#{top_name}.log")}",
           "-rd", "target_netlist=#{netlist_path}"]
output = File.join(work, "#{top_name}.out")
ok = system(*command, out: output, err: [:child, :out])
raise "the kit's LVS deck failed (see #{output})" unless ok && File.file?(netlist_path)

# Drawn tap Activ: p+ outside NWell and n+ inside it, away from any gate
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)
drawn = {
  "ptap1" => activ.and(psd).not(nwell).not_interacting(gatpoly).data.merged,
  "ntap1" => activ.not(psd).and(nwell).not_interacting(gatpoly).data.merged,
}
dbu = source.layout.dbu

# Read the devices of the extracted netlist; each has its place in the comment before it
lines = []
File.readlines(netlist_path).each do |line|
  if line.start_with?("+") && !lines.empty?
    lines[-1] = lines[-1].chomp + " " + line[1..-1].strip
  else
    lines << line.chomp
  end
end
taps = []
bodies = []
place = nil
lines.each_with_index do |line, index|
  if line =~ /^\* device instance \S+ \S+ \S+ (-?[0-9.e+-]+),(-?[0-9.e+-]+) (\S+)$/
    place = [$1.to_f, $2.to_f, $3]
    next
  end
  next if line.strip.empty? || line.start_with?("*") || line =~ /^\.(SUBCKT|ENDS)/i
  words = line.split
  kind = words[0][0].upcase
  raise "#{netlist_path}:#{index + 1}: device without its place comment" if "RMCDQX".include?(kind) && place.nil?
  case kind
  when "R"
    model = words[3]
    if model == "ptap1" || model == "ntap1"
      raise "#{netlist_path}:#{index + 1}: #{model} at #{place[2]}'s place" unless place[2] == model
      area = words.find { |word| word.start_with?("A=") }
      raise "#{netlist_path}:#{index + 1}: #{model} without A" unless area
      value = area.sub("A=", "")
      scale = { "p" => 1.0, "n" => 1e3, "u" => 1e6, "f" => 1e-3 }[value[-1]]
      raise "#{netlist_path}:#{index + 1}: cannot read #{area}" unless scale && value[0..-2] =~ /^[0-9.eE+-]+$/
      taps << { kind: model, area: value[0..-2].to_f * scale, tie: words[1], well: words[2],
                at: RBA::DPoint.new(place[0], place[1]) }
    end
  when "M"
    model = words[5]
    if model =~ /nmos|pmos/
      bodies << { kind: model =~ /nmos/ ? "ptap1" : "ntap1", body: words[4], name: words[0],
                  at: RBA::DPoint.new(place[0], place[1]) }
    end
  when "C", "D", "Q", "X"
  else
    raise "#{netlist_path}:#{index + 1}: cannot read line '#{line}'"
  end
  place = nil
end

# Credit each tap to the smallest drawn region of its kind whose box holds its
# place and whose area can hold it; the place is the centre of the device's box,
# which for a ring lies in its hole, perhaps over another region
owner = {}
taps.each_with_index do |tap, index|
  best = nil
  drawn[tap[:kind]].each do |polygon|
    box = polygon.bbox.to_dtype(dbu)
    next unless box.contains?(tap[:at])
    next if polygon.area * dbu * dbu < tap[:area] - tolerance
    best = polygon if best.nil? || box.area < best.bbox.to_dtype(dbu).area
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
regions.description = "drawn and extracted tap area of each connected tap region, um2"

# TAP.seen: each connected tap region against the devices credited to it
["ptap1", "ntap1"].each do |kind|
  drawn[kind].each do |polygon|
    area = polygon.area * dbu * dbu
    extracted = 0.0
    taps.each_with_index { |tap, index| extracted += tap[:area] if owner[index] == polygon }
    note = database.create_item(top.rdb_id, regions.rdb_id)
    note.add_value(polygon.to_dtype(dbu))
    note.add_value("#{kind} at #{polygon.bbox.to_dtype(dbu)} drawn #{format("%.4f", area)} extracted #{format("%.4f", extracted)}")
    next if (area - extracted).abs <= tolerance
    item = database.create_item(top.rdb_id, seen.rdb_id)
    item.add_value(polygon.to_dtype(dbu))
    item.add_value("#{kind} region of #{format("%.3f", area)} um2 has #{format("%.3f", extracted)} um2 of extracted tap")
  end
end
taps.each_with_index do |tap, index|
  next if owner[index]
  item = database.create_item(top.rdb_id, seen.rdb_id)
  item.add_value(RBA::DBox.new(tap[:at], tap[:at]).enlarged(0.1, 0.1))
  item.add_value("#{tap[:kind]} of #{format("%.3f", tap[:area])} um2 lies in no drawn tap region")
end

# TAP.net: ties on their own supply
taps.each do |tap|
  supply = tap[:kind] == "ptap1" ? "VSS" : "VDD"
  name = tap[:tie]
  # a label repeated in a layout names nets VSS, VSS$1 and so on
  next if name =~ /\A#{supply}(\$\d+)?\z/
  item = database.create_item(top.rdb_id, on_net.rdb_id)
  item.add_value(RBA::DBox.new(tap[:at], tap[:at]).enlarged(0.1, 0.1))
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
    owner[index] == nearest && tap[:well] == body[:body]
  end
  next if served
  item = database.create_item(top.rdb_id, well_tap.rdb_id)
  item.add_value(RBA::DBox.new(body[:at], body[:at]).enlarged(0.1, 0.1))
  place = body[:kind] == "ptap1" ? "p+ tap region" : "n+ tap region"
  item.add_value("#{body[:name]}: the nearest #{place} has no #{body[:kind]} on the body net #{body[:body]}")
end

database.save($report)
