# Oxide stress check

HIGH = 3.3
SUPPLIES = { 'VSS' => 0.0, 'VDD' => 1.2, 'VDDH' => HIGH }.freeze
THIN = %w[sg13_lv_nmos sg13_lv_pmos].freeze
METALS = %w[Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2].freeze
VIAS = %w[Via1 Via2 Via3 Via4 TopVia1 TopVia2].freeze

# Read the inputs
gds = $input.to_s.strip
raise 'no GDS given (-rd input=PATH)' if gds.empty?
rdb_path = $report.to_s.strip
raise 'no report path given (-rd report=PATH)' if rdb_path.empty?
high_names = $high.to_s.split(',').map(&:strip).reject(&:empty?)
vddh_start = { 'yes' => true, 'no' => false }.fetch(($vddh || 'yes').to_s.strip) do
  raise "vddh must be yes or no, not '#{$vddh}'"
end
high_names.each do |name|
  raise "#{name} is given as a 3.3 V pin but is the #{SUPPLIES[name]} V supply" if SUPPLIES.key?(name) && name != 'VDDH'
end

# Remove an old report so a failed run leaves none behind
File.delete(rdb_path) if File.exist?(rdb_path)

# Look up the kit's layer numbers by name
kit = ENV['PDK_ROOT'].to_s
raise 'PDK_ROOT is not set, so the kit layer properties cannot be found' if kit.empty?
properties = File.join(kit, 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
raise "#{properties}: kit layer properties are missing" unless File.file?(properties)
view = RBA::LayoutView.new
view.load_layer_props(properties)
numbers = {}
node = view.begin_layers
until node.at_end?
  entry = node.current
  numbers[entry.name] ||= [entry.source_layer, entry.source_datatype] if entry.source_layer >= 0
  node.next
end
number = lambda do |name|
  numbers.fetch(name) { raise "#{properties}: no layer named #{name}" }
end

# Read the layout and pick the top cell
raise "#{gds}: GDS file is missing" unless File.file?(gds)
drawing = RBA::Layout.new
begin
  drawing.read(gds)
rescue StandardError => failure
  raise "#{gds}: cannot be read as GDS (#{failure.message.lines.first.strip})"
end
tops = drawing.top_cells.map(&:name)
cell_name = $cell.to_s.strip
if cell_name.empty?
  raise "#{gds}: holds no cell" if tops.empty?
  raise "#{gds}: has #{tops.size} top cells (#{tops.sort.join(', ')}), name one with -rd cell=NAME" if tops.size > 1
  cell_name = tops.first
elsif !drawing.has_cell?(cell_name)
  raise "#{gds}: has no cell #{cell_name} (top cells: #{tops.sort.join(', ')})"
end
puts "oxide: reading #{cell_name} from #{gds}"

# Extract hierarchically
deep
source(drawing, cell_name)
drawn = ->(name) { input(*number.call(name)) }
texts = ->(name) { labels(*number.call(name)) }

# Derive the layers as the kit's LVS deck does
activ = drawn.call('Activ.drawing')
gatpoly = drawn.call('GatPoly.drawing')
thick = drawn.call('ThickGateOx.drawing')
nwell = drawn.call('NWell.drawing')
resistor = drawn.call('PolyRes.drawing').join(drawn.call('RES.drawing'))
pwell = extent('*').not(nwell).not(drawn.call('PWell.block'))
implant = drawn.call('pSD.drawing')
nactiv = activ.not(implant.join(drawn.call('nSD.block')))
pactiv = activ.and(implant)
poly = gatpoly.not(resistor)
gate = gatpoly.and(activ).not(resistor)
ngate = nactiv.and(gate)
pgate = pactiv.and(gate)
nsd = nactiv.not(nwell).interacting(ngate).not(ngate).not_interacting(resistor)
psd = pactiv.and(nwell).interacting(pgate).not(pgate).not_interacting(resistor)
ntap = nactiv.and(nwell).not(gatpoly)
ptap = pactiv.and(pwell).not(gatpoly)

# Join taps butted against source or drain
salicide = drawn.call('SalBlock.drawing')
nsd_ptap = nsd.not(salicide).edges.and(ptap.not(salicide).edges).extended(in: 1.nm, out: 1.nm)
psd_ntap = psd.not(salicide).edges.and(ntap.not(salicide).edges).extended(in: 1.nm, out: 1.nm)

# Extract the four MOS classes
{
  'sg13_lv_nmos' => [nsd, ngate.not(thick), pwell],
  'sg13_hv_nmos' => [nsd, ngate.and(thick), pwell],
  'sg13_lv_pmos' => [psd, pgate.not(thick), nwell],
  'sg13_hv_pmos' => [psd, pgate.and(thick), nwell]
}.each do |model, (diffusion, channel, well)|
  extract_devices(mos4(model), { 'SD' => diffusion, 'G' => channel, 'tS' => diffusion, 'tD' => diffusion,
                                 'tG' => poly, 'W' => well })
end

# Connect wells, diffusions, poly and every metal up to TopMetal2
connect(pwell, ptap)
connect(nwell, ntap)
contact = drawn.call('Cont.drawing')
[ntap, ptap, poly, nsd, psd].each { |layer| connect(layer, contact) }
connect(nsd, nsd_ptap)
connect(nsd_ptap, ptap)
connect(psd, psd_ntap)
connect(psd_ntap, ntap)
metals = METALS.map { |name| drawn.call("#{name}.drawing") }
connect(contact, metals.first)
VIAS.each_with_index do |via, index|
  cut = drawn.call("#{via}.drawing")
  connect(metals[index], cut)
  connect(cut, metals[index + 1])
end
connect(nwell, texts.call('NWell.text'))
METALS.each_with_index do |name, index|
  %w[text pin label].each { |purpose| connect(metals[index], texts.call("#{name}.#{purpose}")) }
end

# Keep the gate of every device abstract relative to its device. Read it before the
# netlist is flattened because KLayout returns no terminal shapes for a flattened device.
extracted = netlist
dbu = l2n_data.internal_layout.dbu
terminal = ->(device, name) { device.device_class.terminal_id(name) }
gates = {}
extracted.each_circuit do |circuit|
  circuit.each_device do |device|
    next if gates.key?(device.device_abstract.cell_index)
    back = device.trans.inverted
    shapes = l2n_data.shapes_of_terminal(device.terminal_ref(terminal.call(device, 'G'))).values
    gates[device.device_abstract.cell_index] = shapes.flat_map do |region|
      region.each.map { |shape| back * shape.to_dtype(dbu) }
    end
  end
end

# Flatten the netlist so a level crosses cell boundaries
extracted.flatten
top = extracted.top_circuit
raise "#{cell_name}: the netlist has no top circuit" unless top
devices = []
top.each_device { |device| devices << device }
raise "#{cell_name}: no MOS device was extracted" if devices.empty?

# Number the nets and find the supplies by their labels
nets = []
names = []
top.each_net do |net|
  net.set_property('oxide', nets.size)
  nets << net
  names << net.name.to_s.split(',').map(&:strip).reject(&:empty?)
end
index = ->(net) { net&.property('oxide') }
level = Array.new(nets.size)
supply = Array.new(nets.size, false)
if !vddh_start && names.any? { |found| found.include?('VDDH') }
  raise "#{cell_name}: a net is labelled VDDH, but the cell is checked without a VDDH supply (vddh=no)"
end
names.each_with_index do |found, net|
  own = found.select { |name| SUPPLIES.key?(name) }.uniq
  raise "#{cell_name}: one net carries the labels #{own.join(' and ')}" if own.size > 1
  next if own.empty?
  supply[net] = true
  level[net] = SUPPLIES[own.first]
end
raise "#{cell_name}: no net is labelled VSS" unless names.any? { |found| found.include?('VSS') }

# Start from VDDH and the declared 3.3 V pins
wanted = high_names.dup
wanted.unshift('VDDH') if vddh_start
starts = []
wanted.uniq.each do |name|
  found = names.each_index.select { |net| names[net].include?(name) }
  raise "#{cell_name}: no net is labelled #{name}" if found.empty?
  starts.concat(found)
end

# Spread 3.3 V through every channel, in either direction, to nets that are not supplies
neighbours = Array.new(nets.size) { [] }
devices.each do |device|
  one = index.call(device.net_for_terminal(terminal.call(device, 'S')))
  other = index.call(device.net_for_terminal(terminal.call(device, 'D')))
  next unless one && other && one != other
  neighbours[one] << other
  neighbours[other] << one
end
queue = starts.uniq
queue.each { |net| level[net] = HIGH }
until queue.empty?
  net = queue.shift
  neighbours[net].each do |other|
    next if supply[other] || level[other] == HIGH
    level[other] = HIGH
    queue << other
  end
end
high = ->(net) { net && level[net] == HIGH }

# Mark thin devices whose gate, source, drain or well sees 3.3 V
rdb = RBA::ReportDatabase.new('oxide')
rdb.description = "Thin-oxide devices on 3.3 V nets in #{cell_name}"
rdb.top_cell_name = cell_name
rdb.original_file = gds
rdb_cell = rdb.create_cell(cell_name)
categories = {
  gate: rdb.create_category('gate'),
  source_drain: rdb.create_category('source_drain')
}
categories[:gate].description = 'thin-oxide gate on a net that can reach 3.3 V'
categories[:source_drain].description = 'thin-oxide source, drain or well on a net that can reach 3.3 V'
terminals = {
  gate: { 'gate' => 'G' },
  source_drain: { 'source' => 'S', 'drain' => 'D', 'well' => 'B' }
}
counts = Hash.new(0)
thin = 0
devices.each do |device|
  next unless THIN.include?(device.device_class.name)
  thin += 1

  terminals.each do |kind, named|
    nets_on = named.transform_values { |name| device.net_for_terminal(terminal.call(device, name)) }
    stressed = nets_on.select { |_, net| high.call(index.call(net)) }
    next if stressed.empty?

    outline = gates.fetch(device.device_abstract.cell_index).map { |shape| device.trans * shape }
    raise "#{cell_name}: no gate shape for #{device.expanded_name}" if outline.empty?
    counts[kind] += 1
    item = rdb.create_item(rdb_cell.rdb_id, categories[kind].rdb_id)
    outline.each { |shape| item.add_value(shape) }
    on = stressed.map { |what, net| "#{what} on #{net.expanded_name}" }
    item.add_value("#{device.device_class.name} #{device.expanded_name}: #{on.join(', ')}")
  end
end
rdb.save(rdb_path)

puts "oxide: #{cell_name}: #{devices.size} devices (#{thin} thin), #{level.count(HIGH)} nets at 3.3 V, " \
     "#{counts[:gate]} gate and #{counts[:source_drain]} source/drain markers"
total = counts.values.sum
if total.positive?
  raise "#{cell_name}: #{total} oxide stress markers (#{counts[:gate]} gate, #{counts[:source_drain]} source/drain), " \
        "see #{rdb_path}"
end
