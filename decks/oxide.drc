# Oxide stress check

require 'json'

HIGH = 3.3
THIN = %w[sg13_lv_nmos sg13_lv_pmos].freeze
MOS = %w[sg13_lv_nmos sg13_hv_nmos sg13_lv_pmos sg13_hv_pmos].freeze
RESISTORS = %w[rppd rsil rhigh].freeze
METALS = %w[Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2].freeze
VIAS = %w[Via1 Via2 Via3 Via4 TopVia1 TopVia2].freeze
VARIABLES = %w[input report cell high vddh ground core high_supply].freeze

# Check one layout, its variables given by name
check = lambda do |given|
  # Read the inputs
  gds = given['input'].to_s.strip
  raise 'no GDS given (-rd input=PATH)' if gds.empty?
  rdb_path = given['report'].to_s.strip
  raise 'no report path given (-rd report=PATH)' if rdb_path.empty?
  high_names = given['high'].to_s.split(',').map(&:strip).reject(&:empty?)
  vddh_start = { 'yes' => true, 'no' => false }.fetch((given['vddh'] || 'yes').to_s.strip) do
    raise "vddh must be yes or no, not '#{given['vddh']}'"
  end

  # Name the supplies
  supply_name = lambda do |option, value, default, volts|
    return default if value.nil?
    name = value.to_s.strip
    raise "#{option} is empty, it must name the #{volts} supply net" if name.empty?
    raise "#{option} must name one net, not '#{value}'" unless name.match?(/\A[^\s,]+\z/)
    name
  end
  ground = supply_name.call('ground', given['ground'], 'VSS', '0 V')
  core = supply_name.call('core', given['core'], 'VDD', '1.2 V')
  high_supply = supply_name.call('high_supply', given['high_supply'], 'VDDH', '3.3 V')
  supplies = { ground => 0.0, core => 1.2, high_supply => HIGH }
  if supplies.size < 3
    raise "ground, core and high_supply must name three nets, not #{ground}, #{core} and #{high_supply}"
  end
  high_names.each do |name|
    next unless supplies.key?(name) && name != high_supply
    raise "#{name} is given as a 3.3 V pin but is the #{supplies[name]} V supply"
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
  cell_name = given['cell'].to_s.strip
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
  polyres = drawn.call('PolyRes.drawing')
  res_layer = drawn.call('RES.drawing')
  resistor_marks = polyres.join(res_layer)
  pwell = extent('*').not(nwell).not(drawn.call('PWell.block'))
  implant = drawn.call('pSD.drawing')
  n_implant = drawn.call('nSD.drawing')
  n_block = drawn.call('nSD.block')
  salicide = drawn.call('SalBlock.drawing')
  nactiv = activ.not(implant.join(n_block))
  pactiv = activ.and(implant)
  poly = gatpoly.not(resistor_marks)
  gate = gatpoly.and(activ).not(resistor_marks)
  ngate = nactiv.and(gate)
  pgate = pactiv.and(gate)
  nsd = nactiv.not(nwell).interacting(ngate).not(ngate).not_interacting(resistor_marks)
  psd = pactiv.and(nwell).interacting(pgate).not(pgate).not_interacting(resistor_marks)
  ntap = nactiv.and(nwell).not(gatpoly)
  ptap = pactiv.and(pwell).not(gatpoly)

  # Find the poly resistor bodies and the strips of poly at their two ends
  excluded = %w[Activ.drawing PWell.block nSD.block nBuLay.drawing ThickGateOx.drawing TRANS.drawing EmWind.drawing
                EmWiHV.drawing Activ.mask Recog.diode Recog.esd IND.drawing IND.pin Substrate.drawing]
  exclusion = excluded.map { |name| drawn.call(name) }.reduce { |all, layer| all.join(layer) }
  marked = polyres.and(drawn.call('EXTBlock.drawing')).interacting(gatpoly).not(exclusion)
  bodies = {
    'rppd' => marked.and(implant).and(salicide).not(n_block).not(n_implant),
    'rsil' => marked.and(res_layer).not(implant.join(salicide).join(n_implant).join(n_block)),
    'rhigh' => marked.and(implant).and(n_implant).and(salicide)
  }
  ends = bodies.transform_values do |body|
    gatpoly.interacting(body).not(body).edges.and(body.edges).extended(0, 0, 5.nm, 5.nm).not(body)
  end

  # Join taps butted against source or drain
  nsd_ptap = nsd.not(salicide).edges.and(ptap.not(salicide).edges).extended(in: 1.nm, out: 1.nm)
  psd_ntap = psd.not(salicide).edges.and(ntap.not(salicide).edges).extended(in: 1.nm, out: 1.nm)

  # Extract the four MOS classes and the three resistors
  {
    'sg13_lv_nmos' => [nsd, ngate.not(thick), pwell],
    'sg13_hv_nmos' => [nsd, ngate.and(thick), pwell],
    'sg13_lv_pmos' => [psd, pgate.not(thick), nwell],
    'sg13_hv_pmos' => [psd, pgate.and(thick), nwell]
  }.each do |model, (diffusion, channel, well)|
    extract_devices(mos4(model), { 'SD' => diffusion, 'G' => channel, 'tS' => diffusion, 'tD' => diffusion,
                                   'tG' => poly, 'W' => well })
  end

  # The sheet resistance is a placeholder because only the two ends of a body are used
  RESISTORS.each do |model|
    extract_devices(resistor(model, 1.0), { 'R' => bodies[model], 'C' => ends[model] })
  end

  # Connect wells, diffusions, poly and every metal up to TopMetal2
  connect(pwell, ptap)
  connect(nwell, ntap)
  contact = drawn.call('Cont.drawing')
  [ntap, ptap, poly, nsd, psd].each { |layer| connect(layer, contact) }
  RESISTORS.each { |model| connect(ends[model], poly) }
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

  # Keep the gate of every MOS device and the ends of every resistor abstract relative to
  # the device. Read them before the netlist is flattened because KLayout returns no
  # terminal shapes for a flattened device.
  extracted = netlist
  dbu = l2n_data.internal_layout.dbu
  terminal = ->(device, name) { device.device_class.terminal_id(name) }
  kept_terminals = ->(device) { MOS.include?(device.device_class.name) ? %w[G] : %w[A B] }
  shapes = {}
  extracted.each_circuit do |circuit|
    circuit.each_device do |device|
      next if shapes.key?(device.device_abstract.cell_index)
      back = device.trans.inverted
      shapes[device.device_abstract.cell_index] = kept_terminals.call(device).flat_map do |name|
        l2n_data.shapes_of_terminal(device.terminal_ref(terminal.call(device, name))).values.flat_map do |region|
          region.each.map { |shape| back * shape.to_dtype(dbu) }
        end
      end
    end
  end
  placed = ->(device) { shapes.fetch(device.device_abstract.cell_index).map { |shape| device.trans * shape } }

  # Flatten the netlist so a level crosses cell boundaries
  extracted.flatten
  top = extracted.top_circuit
  raise "#{cell_name}: the netlist has no top circuit" unless top
  devices = []
  resistors = []
  top.each_device do |device|
    if MOS.include?(device.device_class.name)
      devices << device
    else
      resistors << device
    end
  end

  # Fail on any gate or resistor body that was not extracted as a device
  flattened = lambda do |layer|
    region = RBA::Region.new
    layer.data.each { |polygon| region.insert(polygon) }
    region.merged
  end
  found = lambda do |list|
    region = RBA::Region.new
    list.each { |device| placed.call(device).each { |shape| region.insert(shape.to_itype(dbu)) } }
    region
  end
  first = lambda do |region|
    polygon = region.each.min_by { |shape| [shape.bbox.left, shape.bbox.bottom] }
    format('(%.3f, %.3f) um', polygon.bbox.center.x * dbu, polygon.bbox.center.y * dbu)
  end
  channels = flattened.call(gatpoly.and(activ))
  unchecked = channels.overlapping(channels - found.call(devices))
  unless unchecked.is_empty?
    raise "#{cell_name}: #{unchecked.count} of #{channels.count} gates (GatPoly over Activ) not extracted as MOS " \
          "devices, the first at #{first.call(unchecked)}"
  end
  under = flattened.call(gatpoly.and(resistor_marks))
  recognised = flattened.call(bodies.values.reduce { |all, body| all.join(body) }).interacting(found.call(resistors))
  unrecognised = under.overlapping(under - recognised)
  unless unrecognised.is_empty?
    raise "#{cell_name}: #{unrecognised.count} of #{under.count} GatPoly pieces under PolyRes or RES not extracted " \
          "as resistors (#{RESISTORS.join(', ')}), the first at #{first.call(unrecognised)}"
  end
  raise "#{cell_name}: no MOS device was extracted" if devices.empty?
  puts "oxide: #{cell_name}: #{channels.count} of #{channels.count} gates extracted as MOS devices, " \
       "#{resistors.size} resistors"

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
  if !vddh_start && names.any? { |labelled| labelled.include?(high_supply) }
    raise "#{cell_name}: a net is labelled #{high_supply}, but the cell is checked without a #{high_supply} supply " \
          '(vddh=no)'
  end
  names.each_with_index do |labelled, net|
    own = labelled.select { |name| supplies.key?(name) }.uniq
    raise "#{cell_name}: one net carries the labels #{own.join(' and ')}" if own.size > 1
    next if own.empty?
    supply[net] = true
    level[net] = supplies[own.first]
  end
  raise "#{cell_name}: no net is labelled #{ground}" unless names.any? { |labelled| labelled.include?(ground) }

  # Start from the 3.3 V supply and the declared 3.3 V pins
  wanted = high_names.dup
  wanted.unshift(high_supply) if vddh_start
  starts = []
  wanted.uniq.each do |name|
    labelled = names.each_index.select { |net| names[net].include?(name) }
    raise "#{cell_name}: no net is labelled #{name}" if labelled.empty?
    starts.concat(labelled)
  end

  # Spread 3.3 V through every channel and resistor body, in either direction, to nets that are not supplies
  neighbours = Array.new(nets.size) { [] }
  joined = devices.map { |device| [device, %w[S D]] } + resistors.map { |device| [device, %w[A B]] }
  joined.each do |device, (one_name, other_name)|
    one = index.call(device.net_for_terminal(terminal.call(device, one_name)))
    other = index.call(device.net_for_terminal(terminal.call(device, other_name)))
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

      outline = placed.call(device)
      raise "#{cell_name}: no gate shape for #{device.expanded_name}" if outline.empty?
      counts[kind] += 1
      item = rdb.create_item(rdb_cell.rdb_id, categories[kind].rdb_id)
      outline.each { |shape| item.add_value(shape) }
      on = stressed.map { |what, net| "#{what} on #{net.expanded_name}" }
      item.add_value("#{device.device_class.name} #{device.expanded_name}: #{on.join(', ')}")
    end
  end
  rdb.save(rdb_path)

  summary = "oxide: #{cell_name}: #{devices.size} devices (#{thin} thin), #{level.count(HIGH)} nets at 3.3 V, " \
            "#{counts[:gate]} gate and #{counts[:source_drain]} source/drain markers"
  puts summary
  total = counts.values.sum
  if total.positive?
    raise "#{cell_name}: #{total} oxide stress markers (#{counts[:gate]} gate, " \
          "#{counts[:source_drain]} source/drain), see #{rdb_path}"
  end
  summary
end

# Check one layout from the -rd variables, or each run of a batch file. Each run gets a DRC
# engine of its own because an engine extracts nets from one layout source only.
batch = $batch.to_s.strip
if batch.empty?
  check.call({ 'input' => $input, 'report' => $report, 'cell' => $cell, 'high' => $high, 'vddh' => $vddh,
               'ground' => $ground, 'core' => $core, 'high_supply' => $high_supply })
else
  results_path = $results.to_s.strip
  raise 'no results path given (-rd results=PATH)' if results_path.empty?
  File.delete(results_path) if File.exist?(results_path)
  runs = begin
    JSON.parse(File.read(batch))
  rescue StandardError => failure
    raise "#{batch}: cannot be read as a batch of runs (#{failure.message.lines.first.strip})"
  end
  raise "#{batch}: holds no list of runs" unless runs.is_a?(Array) && runs.all? { |run| run.is_a?(Hash) }

  results = runs.each_with_index.map do |run, number|
    start = Time.now
    begin
      unknown = run.keys - VARIABLES
      raise "#{batch}: run #{number + 1} sets #{unknown.join(', ')}, which the deck does not take" unless unknown.empty?
      result = { 'passed' => true, 'message' => DRC::DRCEngine.new.instance_exec(run, &check) }
    rescue StandardError => failure
      result = { 'passed' => false, 'message' => failure.message }
    end
    seconds = Time.now - start
    puts format('oxide: run %d of %d %s, %.1f s', number + 1, runs.size, result['passed'] ? 'passed' : 'did not pass',
                seconds)
    result.merge('seconds' => seconds)
  end
  File.write(results_path, JSON.generate(results))
end
