# hullcheck sensitive spacing deck

load File.join(File.dirname(File.expand_path(__FILE__)), "limits.rb")
limits = hullcheck_limits_file(__FILE__)
spacing = hullcheck_limit(limits, "sensitive", "spacing_um")

$input || raise("no input: give -rd input=LAYOUT")
$report || raise("no report: give -rd report=FILE.lyrdb")
source($input, $topcell)
flat

# Layers
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
via1 = input(19, 0)
metal2 = input(10, 0)

# Source and drain diffusion: Activ beside a gate, taps excluded
channel = gatpoly & activ
diffusion = (activ - gatpoly).interacting(channel.sized(0.005.um))

connect(diffusion, cont)
connect(gatpoly, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
netlist

extraction = l2n_data
dbu = extraction.internal_layout.dbu
metal1_data = metal1.data
diffusion_data = diffusion.data

# Find the net under each sensitive label, keeping the labels of each placed
# cell apart, so that a cell used many times forms its pairs once a placement
text_layer = source.layout.find_layer(63, 0)
groups = {}
places = {}
unless text_layer.nil?
  iterator = source.cell_obj.begin_shapes_rec(text_layer)
  until iterator.at_end?
    shape = iterator.shape
    if shape.is_text? && shape.text.string.start_with?("sensitive:")
      string = shape.text.string
      parts = string.split(":")
      raise "label '#{string}' is not sensitive:GROUP:NET" unless parts.size == 3 && !parts[1].empty? && !parts[2].empty?
      group, name = parts[1], parts[2]
      cell_name = source.layout.cell(iterator.cell_index).name
      origin = (iterator.trans * RBA::Point.new(0, 0)).to_dtype(dbu)
      place = "#{cell_name}@#{format("%.3f", origin.x)},#{format("%.3f", origin.y)}"
      key = [iterator.cell_index, iterator.trans.to_s]
      places[key] = place
      point = (iterator.trans * shape.text.trans.disp.to_p).to_dtype(dbu)
      net = extraction.probe_net(metal1_data, point)
      raise "label '#{string}' at #{point} in #{place} is not over Metal1" unless net
      members = (groups[[key, group]] ||= {})
      raise "label '#{string}' appears twice in #{cell_name}" if members.key?(name)
      members.each do |other, other_net|
        raise "labels '#{other}' and '#{name}' of group #{group} in #{cell_name} are on one net" if other_net.circuit == net.circuit && other_net.cluster_id == net.cluster_id
      end
      members[name] = net
    end
    iterator.next
  end
end

# Check each pair of a group
database = RBA::ReportDatabase.new("hullcheck sensitive")
top = database.create_cell(source.cell_name)
category = database.create_category("SENS.spacing")
category.description = "sensitive pair closer than #{spacing} um"
summary = database.create_category("SENS.pairs")
summary.description = "smallest spacing of each sensitive pair, um"
limit = (spacing / dbu).round
groups.keys.sort_by { |key, group| [places[key], group] }.each do |key, group|
  nets = groups[[key, group]]
  place = places[key]
  raise "group #{group} in #{place} has one labelled net (#{nets.keys.first}); a pair needs two" if nets.size < 2
  regions = {}
  nets.each do |name, net|
    region = extraction.shapes_of_net(net, diffusion_data, true)
    raise "sensitive net #{name} of group #{group} in #{place} has no source or drain diffusion" if region.is_empty?
    regions[name] = region
  end
  names = nets.keys.sort
  names.combination(2).each do |first, second|
    far = (10 * limit + 1000)
    pairs = regions[first].separation_check(regions[second], far)
    smallest = nil
    pairs.each { |pair| smallest = pair.distance if smallest.nil? || pair.distance < smallest }
    smallest_um = smallest.nil? ? nil : smallest * dbu
    item = database.create_item(top.rdb_id, summary.rdb_id)
    item.add_value("#{group} #{first} #{second} #{smallest_um.nil? ? "far" : format("%.3f", smallest_um)} #{place}")
    pairs.each do |pair|
      next unless pair.distance < limit
      hit = database.create_item(top.rdb_id, category.rdb_id)
      hit.add_value(pair.to_dtype(dbu))
      hit.add_value("#{group}: #{first} to #{second} #{format("%.3f", pair.distance * dbu)} um in #{place}")
    end
  end
end
database.save($report)
