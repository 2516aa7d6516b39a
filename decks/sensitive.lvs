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

# Find the net under each sensitive label, with the chain of placements above it
text_layer = source.layout.find_layer(63, 0)
placements = { "" => { cell: source.cell_name, origin: RBA::DPoint.new(0, 0), parent: nil, depth: 0 } }
placement_name = lambda do |key|
  place = placements[key]
  "#{place[:cell]}@#{format("%.3f", place[:origin].x)},#{format("%.3f", place[:origin].y)}"
end
labels = []
unless text_layer.nil?
  iterator = source.cell_obj.begin_shapes_rec(text_layer)
  until iterator.at_end?
    shape = iterator.shape
    if shape.is_text? && shape.text.string.start_with?("sensitive:")
      string = shape.text.string
      parts = string.split(":")
      raise "label '#{string}' is not sensitive:GROUP:NET" unless parts.size == 3 && !parts[1].empty? && !parts[2].empty?

      # key each placement by its chain of instances, so that a cell placed many times stays apart
      key, trans = "", iterator.global_trans.dup
      iterator.path.each do |element|
        parent = key
        trans = trans * element.specific_cplx_trans
        key = "#{key}/#{element.cell_inst.cell_index}:#{element.specific_cplx_trans}"
        placements[key] ||= { cell: source.layout.cell(element.cell_inst.cell_index).name,
                              origin: (trans * RBA::Point.new(0, 0)).to_dtype(dbu), parent: parent,
                              depth: placements[parent][:depth] + 1 }
      end
      point = (iterator.trans * shape.text.trans.disp.to_p).to_dtype(dbu)
      net = extraction.probe_net(metal1_data, point)
      raise "label '#{string}' at #{point} in #{placement_name.call(key)} is not over Metal1" unless net
      labels << { string: string, group: parts[1], name: parts[2], net: net, placement: key }
    end
    iterator.next
  end
end

# Form each pair of a group in the lowest placement that holds labels of both nets; a label
# whose partner is not below its placement passes up to the placement above
pairs = []
labels.group_by { |label| label[:group] }.each do |group, members|
  members.group_by { |label| label[:placement] }.each do |key, own|
    own.group_by { |label| label[:name] }.each_value do |same|
      raise "label '#{same.first[:string]}' appears twice in #{placements[key][:cell]}" if same.size > 1
    end
  end
  names = members.map { |label| label[:name] }.uniq.sort
  if names.size < 2
    raise "group #{group} in #{placement_name.call(members.first[:placement])} has one labelled net " \
          "(#{names.first}); a pair needs two"
  end
  names.combination(2).each do |first, second|
    waiting = {}
    members.each do |label|
      (waiting[label[:placement]] ||= []) << label if [first, second].include?(label[:name])
    end
    placements.keys.sort_by { |key| [-placements[key][:depth], key] }.each do |key|
      held = waiting.delete(key)
      next if held.nil?
      by_name = held.group_by { |label| label[:name] }
      if by_name.size < 2
        parent = placements[key][:parent]
        if parent.nil?
          label = held.first
          raise "label '#{label[:string]}' in #{placement_name.call(label[:placement])} has no partner " \
                "#{label[:name] == first ? second : first} in any cell above it"
        end
        (waiting[parent] ||= []).concat(held)
        next
      end
      by_name.each_value do |same|
        raise "label '#{same.first[:string]}' appears twice under #{placement_name.call(key)}" if same.size > 1
      end
      one, other = by_name[first].first[:net], by_name[second].first[:net]
      if one.circuit == other.circuit && one.cluster_id == other.cluster_id
        raise "labels '#{first}' and '#{second}' of group #{group} in #{placement_name.call(key)} are on one net"
      end
      pairs << [placement_name.call(key), group, first, second, one, other]
    end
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
far = 10 * limit + 1000
pairs.sort_by { |pair| pair[0, 4] }.each do |place, group, first, second, one, other|
  regions = {}
  [[first, one], [second, other]].each do |name, net|
    region = extraction.shapes_of_net(net, diffusion_data, true)
    raise "sensitive net #{name} of group #{group} in #{place} has no source or drain diffusion" if region.is_empty?
    regions[name] = region
  end
  separations = regions[first].separation_check(regions[second], far)
  smallest = nil
  separations.each { |pair| smallest = pair.distance if smallest.nil? || pair.distance < smallest }
  smallest_um = smallest.nil? ? nil : smallest * dbu
  item = database.create_item(top.rdb_id, summary.rdb_id)
  item.add_value("#{group} #{first} #{second} #{smallest_um.nil? ? "far" : format("%.3f", smallest_um)} #{place}")
  separations.each do |pair|
    next unless pair.distance < limit
    hit = database.create_item(top.rdb_id, category.rdb_id)
    hit.add_value(pair.to_dtype(dbu))
    hit.add_value("#{group}: #{first} to #{second} #{format("%.3f", pair.distance * dbu)} um in #{place}")
  end
end
database.save($report)
