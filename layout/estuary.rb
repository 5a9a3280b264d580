# Estuary layout helpers

require 'fileutils'
require 'json'

module Estuary
  ROOT = File.expand_path('..', __dir__)

  # Rules of the SG13G2 Layout Rules, in um
  ACT_B = 0.21   # Activ space
  CNT_A = 0.16   # contact size
  CNT_B = 0.18   # contact space
  CNT_C = 0.07   # Activ enclosure of a contact
  CNT_D = 0.07   # GatPoly enclosure of a contact
  CNT_E = 0.14   # gate contact to Activ
  CNT_F = 0.11   # diffusion contact to gate
  CNT_G1 = 0.09  # pSD to a contact on N+ Activ
  GAT_A = 0.13   # GatPoly width
  GAT_B = 0.18   # GatPoly space
  GAT_B1 = 0.25  # GatPoly space between unrelated 3.3 V gates
  GAT_C = 0.18   # gate end cap
  GAT_D = 0.07   # field poly to Activ
  M1_B = 0.18    # Metal1 space
  M1_C1 = 0.05   # Metal1 end enclosure of a contact
  M1_E = 0.22    # Metal1 space beside a wide line over a long run
  M1_D = 0.09    # Metal1 area
  M2_A = 0.20    # Metal2 width
  M2_B = 0.21    # Metal2 space
  M2_C1 = 0.05   # Metal2 end enclosure of a via
  M3_B = 0.21    # Metal3 space
  V1_A = 0.19    # Via1 size
  V1_C = 0.01    # Metal1 enclosure of Via1
  V1_C1 = 0.05   # Metal1 end enclosure of Via1
  V2_A = 0.19    # Via2 size
  V2_B = 0.22    # Via2 space
  NW_B1 = 1.80   # 3.3 V NWell to another NWell
  NW_C = 0.31    # NWell over P+ Activ
  NW_C1 = 0.62   # NWell over thick-oxide P+ Activ
  NW_D = 0.31    # NWell to N+ Activ
  NW_D1 = 0.62   # NWell to thick-oxide N+ Activ
  NW_E1 = 0.62   # NWell over a thick-oxide N+ tie
  NW_F = 0.24    # NWell to a substrate tie outside the thick oxide
  PSD_C = 0.18   # pSD over P+ Activ
  PSD_D1 = 0.03  # pSD to an N+ tie in the same well
  PSD_F = 0.30   # Activ past pSD where an N+ tie butts a P+ source
  PSD_I = 0.30   # pSD over a gate
  PSD_I1 = 0.40  # pSD over a thick-oxide gate
  TGO_A = 0.27   # ThickGateOx over Activ
  TGO_B = 0.27   # ThickGateOx to Activ

  FINGER = 0.30  # narrowest finger the library draws
  KIT_ACTIV_EDGE = 0.11  # closest a kit cell's device Activ comes to its own edge

  # Widths that follow from the rules
  STRAP = CNT_A + 2 * 0.025                   # Metal1 over a contact column, wide enough for Via1
  END_DIFF = CNT_C + CNT_A + CNT_F            # contacted end of a chain
  MID_DIFF = 2 * CNT_F + CNT_A                # contacted diffusion between two gates
  HEAD = CNT_A + 2 * CNT_D                    # poly pad under a gate contact
  LINK = 0.20                                 # poly between two stacked gates
  WIRE = CNT_A + 2 * M1_C1                    # Metal1 wire through a contact

  # The kit's names of the layers drawn
  LAYER_NAMES = {
    'Activ' => 'Activ.drawing', 'GatPoly' => 'GatPoly.drawing', 'Cont' => 'Cont.drawing',
    'pSD' => 'pSD.drawing', 'NWell' => 'NWell.drawing', 'ThickGateOx' => 'ThickGateOx.drawing',
    'Metal1' => 'Metal1.drawing', 'Via1' => 'Via1.drawing', 'Metal2' => 'Metal2.drawing',
    'Via2' => 'Via2.drawing', 'Metal3' => 'Metal3.drawing', 'prBoundary' => 'prBoundary.boundary',
    'Metal1.text' => 'Metal1.text', 'Metal2.text' => 'Metal2.text'
  }.freeze

  # GDS numbers of the kit's layers, from its own layer properties file
  def self.layers
    @layers ||= begin
      kit = ENV['PDK_ROOT'] or raise 'PDK_ROOT is not set'
      path = File.join(kit, 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
      raise "#{path}: layer properties are missing" unless File.exist?(path)
      view = RBA::LayoutView.new
      view.load_layer_props(path)
      numbers = {}
      node = view.begin_layers
      until node.at_end?
        numbers[node.current.name] = [$1.to_i, $2.to_i] if node.current.source =~ %r{\A(\d+)/(\d+)}
        node.next
      end
      LAYER_NAMES.to_h do |short, name|
        [short, numbers.fetch(name) { raise "#{path}: no layer #{name}" }]
      end
    end
  end

  def self.template
    @template ||= JSON.parse(File.read($template || File.join(ROOT, 'template', 'double_row.json')))
  end

  # Keep-out bands around the rails' centre lines, in dbu, and the layers they bar
  def self.keep_out
    @keep_out ||= begin
      t = template
      half = t['rail_keep_out']['half_width']
      bands = (t['rails']['vss_y'] + [t['rails']['vdd_y']]).map { |y| [y, dbu(y - half), dbu(y + half)] }
      [bands, t['rail_keep_out']['layers']]
    end
  end

  # Sized device: total width, length and finger count
  Device = Struct.new(:name, :w, :l, :nf, :slot) do
    def finger = Estuary.snap(w / nf)
  end

  def self.devices(table)
    table.to_h { |name, size| [name, Device.new(name, *size.values_at('w', 'l', 'nf', 'slot'))] }
  end

  # Greatest finger width of each slot of the generators
  def self.slot_limits
    t = template
    rows, band = t['rows'], t['nwell_1v2']
    p_row = rows['p_y1'] - rows['p_y0']
    {
      'inv_n' => band['y0'] - NW_D - rows['n_y0'],
      'inv_p' => t['input_inverter']['p_y1'] - band['y0'] - NW_C,
      'n_row' => rows['n_y1'] - rows['n_y0'],
      'p_row' => p_row,
      'p_load' => p_row - t['well_tie']['height'] - PSD_I1 - PSD_D1,
      'band_p' => t['levels']['p_low'] - CNT_A / 2 - CNT_E - band['y0'] - NW_C1
    }.transform_values { |value| snap(value) }
  end

  # Refuse a device whose finger is wider than its slot
  def self.fit(cell, device, slot)
    limit = slot_limits.fetch(slot)
    return if device.finger <= limit + 1e-6
    raise "#{cell}: #{device.name} finger of #{device.finger.round(3)} um is wider than slot #{slot} (#{limit})"
  end

  # Draw $cell with a generator from the sized devices in $devices and write its GDS
  def self.main(generator)
    return unless $cell
    out = $out || File.join(ROOT, 'build', 'gds', "#{$cell}.gds")
    drawing = send(generator, $cell, devices(JSON.parse($devices)))
    FileUtils.mkdir_p(File.dirname(out))
    drawing.write(out)
    puts "wrote #{out}"
  end

  # Heights shared by every generator: rail edges, gate wire levels and the contact
  # limits next to those wires
  Guides = Struct.new(:vdd_y, :rail_top, :vdd_bottom, :low, :n_top, :p_low, :above_low, :below_n_top)

  def self.guides
    t = template
    rail = t['rails']['width']
    vdd_y = t['rails']['vdd_y']
    low, n_top, p_low = t['levels'].values_at('low', 'n_top', 'p_low')
    Guides.new(vdd_y, t['rails']['vss_y'][0] + rail / 2, vdd_y - rail / 2, low, n_top, p_low,
               low + WIRE / 2 + M1_B + M1_C1, n_top - WIRE / 2 - M1_B - M1_C1)
  end

  # Snap to the 5 nm grid, in dbu
  def self.dbu(value)
    (value * 1000.0 / 5.0).round * 5
  end

  def self.snap(value)
    dbu(value) / 1000.0
  end

  # A rectangle in um
  Rect = Struct.new(:x0, :y0, :x1, :y1) do
    def cx = (x0 + x1) / 2.0
    def cy = (y0 + y1) / 2.0
    def width = x1 - x0
    def height = y1 - y0
  end

  # A cell being drawn
  class Drawing
    attr_reader :layout, :cell, :name

    def initialize(name)
      @name = name
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @cell = @layout.create_cell(name)
      @regions = Hash.new { |hash, key| hash[key] = RBA::Region.new }
    end

    def box(layer, x0, y0, x1, y1)
      x0, x1 = [x0, x1].minmax
      y0, y1 = [y0, y1].minmax
      raise "#{@name}: empty #{layer} box at (#{x0}, #{y0})" if Estuary.dbu(x1) <= Estuary.dbu(x0) || Estuary.dbu(y1) <= Estuary.dbu(y0)
      bands, barred = Estuary.keep_out
      if barred.include?(layer)
        bands.each do |rail, low, high|
          next unless Estuary.dbu(y0) < high && Estuary.dbu(y1) > low
          raise "#{@name}: #{layer} box (#{x0.round(3)}, #{y0.round(3)}) to (#{x1.round(3)}, #{y1.round(3)}) enters the keep-out band of the rail at y = #{rail}"
        end
      end
      @regions[layer].insert(RBA::Box.new(Estuary.dbu(x0), Estuary.dbu(y0), Estuary.dbu(x1), Estuary.dbu(y1)))
      Rect.new(x0, y0, x1, y1)
    end

    def label(layer, text, x, y)
      @cell.shapes(@layout.layer(*Estuary.layers.fetch(layer))).insert(RBA::Text.new(text, RBA::Trans.new(Estuary.dbu(x), Estuary.dbu(y))))
    end

    # Width and height of the boundary in um
    def size
      box = @regions['prBoundary'].bbox
      raise "#{@name}: no boundary drawn" if box.empty?
      [box.width / 1000.0, box.height / 1000.0]
    end

    def write(path)
      @regions.each do |layer, region|
        @cell.shapes(@layout.layer(*Estuary.layers.fetch(layer))).insert(region.merged)
      end
      @layout.write(path)
    end
  end

  # Contacts down a diffusion or poly column, centred on x, filling y0..y1. The column
  # is laid out in whole database units from one start, so every gap stays at the rule.
  def self.contact_column(drawing, x, y0, y1)
    size, space = dbu(CNT_A), dbu(CNT_B)
    low = (y0 * 1000.0 / 5.0 - 1e-6).ceil * 5
    high = (y1 * 1000.0 / 5.0 + 1e-6).floor * 5
    count = (high - low + space) / (size + space)
    raise "#{drawing.name}: no room for a contact at x = #{x} between #{y0} and #{y1}" if count < 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) / 10 * 5
    count.times.map do |index|
      bottom = (start + index * (size + space)) / 1000.0
      drawing.box('Cont', x - CNT_A / 2, bottom, x + CNT_A / 2, bottom + CNT_A)
    end
  end

  # Contacts along a diffusion or poly row, centred on y, filling x0..x1
  def self.contact_row(drawing, y, x0, x1)
    size, space = dbu(CNT_A), dbu(CNT_B)
    low = (x0 * 1000.0 / 5.0 - 1e-6).ceil * 5
    high = (x1 * 1000.0 / 5.0 + 1e-6).floor * 5
    count = (high - low + space) / (size + space)
    raise "#{drawing.name}: no room for a contact at y = #{y} between #{x0} and #{x1}" if count < 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) / 10 * 5
    count.times.map do |index|
      left = (start + index * (size + space)) / 1000.0
      drawing.box('Cont', left, y - CNT_A / 2, left + CNT_A, y + CNT_A / 2)
    end
  end

  # Split a width into fingers on the grid, the wider first
  def self.split(width, fingers)
    least = (width / fingers * 1000.0 / 5.0 + 1e-6).floor * 5 / 1000.0
    rest = snap(width - least * (fingers - 1))
    [rest] + [least] * (fingers - 1)
  end

  # Diffusion and gate nets of a device folded into fingers, outer diffusion first:
  # fold('VDDH', 'X', 'Y', 2) gives VDDH X Y X VDDH
  def self.fold(outer, gate, inner, fingers)
    nodes = [outer]
    fingers.times { |index| nodes += [gate, index.even? ? inner : outer] }
    nodes
  end

  # A row of transistors that share their diffusions, with vertical gates.
  # Nodes alternate diffusion net names and gate net names: ['X', 'A', 'VSS', 'AN', 'XB'].
  # Lengths is one gate length for every gate, or a list with one for each.
  class Chain
    attr_reader :x0, :x1, :y0, :y1, :diffusions, :gates

    # A diffusion listed in bare has no contacts, and spans widens a diffusion (by index).
    # Width is one for every gate, or a list with one for each; gates of unequal width
    # share the chain's bottom, or its top with align: :top.
    def initialize(drawing, x0, y0, width, lengths, nodes, contacts: {}, bare: [], spans: {}, align: :bottom)
      @drawing = drawing
      count = nodes.size / 2
      widths = width.is_a?(Array) ? width : Array.new(count, width)
      lengths = Array.new(count, lengths) unless lengths.is_a?(Array)
      raise "#{drawing.name}: #{lengths.size} gate lengths for #{count} gates" unless lengths.size == count
      raise "#{drawing.name}: #{widths.size} gate widths for #{count} gates" unless widths.size == count
      @x0, @y0, @y1 = x0, y0, y0 + widths.max
      @diffusions, @gates = [], []
      x = x0
      nodes.each_with_index do |net, index|
        if index.even?
          size = index.zero? || index == nodes.size - 1 ? END_DIFF : MID_DIFF
          size = [size, spans[index / 2]].max if spans[index / 2]
          centre = index.zero? ? x + CNT_C + CNT_A / 2 : x + CNT_F + CNT_A / 2
          @diffusions << { net: net, x: Estuary.snap(centre), x0: Estuary.snap(x) }
          x += size
          @diffusions.last[:x1] = Estuary.snap(x)
        else
          length = lengths[index / 2]
          own = widths[index / 2]
          low = align == :top ? @y1 - own : @y0
          @gates << { net: net, x0: Estuary.snap(x), x1: Estuary.snap(x + length), y0: Estuary.snap(low), y1: Estuary.snap(low + own) }
          x += length
        end
      end
      @x1 = Estuary.snap(x)
      # a wider device's diffusion stops short of a narrower neighbour's gate poly
      @gates.each_with_index do |gate, index|
        before, after = index.positive? ? @gates[index - 1] : nil, @gates[index + 1]
        left = before && widths[index - 1] < widths[index] ? before[:x1] + GAT_D : @diffusions[index][:x0]
        right = after && widths[index + 1] < widths[index] ? after[:x0] - GAT_D : @diffusions[index + 1][:x1]
        drawing.box('Activ', left, gate[:y0], right, gate[:y1])
        drawing.box('GatPoly', gate[:x0], gate[:y0] - GAT_C, gate[:x1], gate[:y1] + GAT_C)
      end
      @diffusions.each_with_index do |diffusion, index|
        next if bare.include?(index)

        # contacts stay where both neighbouring devices have diffusion
        sides = [index.positive? ? @gates[index - 1] : nil, @gates[index]].compact
        low, high = contacts.fetch(diffusion[:net], contacts.fetch(index, [nil, nil]))
        low = [low || -Float::INFINITY, sides.map { |gate| gate[:y0] }.max + CNT_C].max
        high = [high || Float::INFINITY, sides.map { |gate| gate[:y1] }.min - CNT_C].min
        cuts = Estuary.contact_column(drawing, diffusion[:x], low, high)
        diffusion[:cont_y0] = cuts.first.y0
        diffusion[:cont_y1] = cuts.last.y1
      end
    end

    def diffusion(net) = only(diffusions_of(net), 'diffusions', net)
    def gate(net) = only(gates_of(net), 'gates', net)
    def diffusions_of(net) = named(@diffusions, 'diffusion', net)
    def gates_of(net) = named(@gates, 'gate', net)

    # Metal1 strap over a diffusion's contacts, stretched to y0..y1 and grown to the
    # least Metal1 area upward, or downward where the wire above is close
    def strap(net, y0 = nil, y1 = nil, grow: :up, diffusion: nil)
      diffusion ||= diffusion(net)
      low = [diffusion[:cont_y0] - M1_C1, y0 || Float::INFINITY].min
      high = [diffusion[:cont_y1] + M1_C1, y1 || -Float::INFINITY].max
      least = Estuary.snap(M1_D / STRAP + 0.005)
      grow == :up ? high = [high, low + least].max : low = [low, high - least].min
      @drawing.box('Metal1', diffusion[:x] - STRAP / 2, low, diffusion[:x] + STRAP / 2, high)
    end

    def straps(net, y0 = nil, y1 = nil, grow: :up)
      diffusions_of(net).map { |one| strap(net, y0, y1, grow: grow, diffusion: one) }
    end

    private

    def named(items, kind, net)
      found = items.select { |one| one[:net] == net }
      raise "#{@drawing.name}: no #{kind} #{net}" if found.empty?
      found
    end

    def only(found, kind, net)
      raise "#{@drawing.name}: #{found.size} #{kind} #{net}" unless found.size == 1
      found.first
    end
  end

  # A row of transistors turned on its side: Activ runs up from y0, gates run across it.
  # Nodes alternate diffusion and gate nets from the bottom. Widths is one for every gate or
  # one for each, the narrower sharing the left edge. Each diffusion holds one row of
  # contacts next to the gate below it (the bottom one next to the gate above), or at the
  # height given in rows.
  class Column
    attr_reader :x0, :x1, :y0, :y1, :diffusions, :gates

    def initialize(drawing, x0, y0, width, lengths, nodes, heights: {}, rows: {})
      @drawing = drawing
      count = nodes.size / 2
      widths = width.is_a?(Array) ? width : Array.new(count, width)
      lengths = Array.new(count, lengths) unless lengths.is_a?(Array)
      @x0, @x1, @y0 = x0, Estuary.snap(x0 + widths.max), y0
      @diffusions, @gates = [], []
      y = y0
      nodes.each_with_index do |net, index|
        if index.even?
          size = index.zero? || index == nodes.size - 1 ? END_DIFF : MID_DIFF
          size = [size, heights[index / 2]].max if heights[index / 2]
          @diffusions << { net: net, y0: Estuary.snap(y), y1: Estuary.snap(y + size) }
          y += size
        else
          own = widths[index / 2]
          @gates << { net: net, y0: Estuary.snap(y), y1: Estuary.snap(y + lengths[index / 2]), x0: x0, x1: Estuary.snap(x0 + own) }
          y += lengths[index / 2]
        end
      end
      @y1 = Estuary.snap(y)

      # a wider device's diffusion stops short of a narrower neighbour's gate poly
      @gates.each_with_index do |gate, index|
        below, above = index.positive? ? @gates[index - 1] : nil, @gates[index + 1]
        low = below && widths[index - 1] < widths[index] ? below[:y1] + GAT_D : @diffusions[index][:y0]
        high = above && widths[index + 1] < widths[index] ? above[:y0] - GAT_D : @diffusions[index + 1][:y1]
        drawing.box('Activ', x0, low, gate[:x1], high)
        drawing.box('GatPoly', x0 - GAT_C, gate[:y0], gate[:x1] + GAT_C, gate[:y1])
      end
      @diffusions.each_with_index do |diffusion, index|
        sides = [index.positive? ? @gates[index - 1] : nil, @gates[index]].compact
        centre = rows[index] || (index.zero? ? diffusion[:y1] - CNT_F - CNT_A / 2 : diffusion[:y0] + CNT_F + CNT_A / 2)
        cuts = Estuary.contact_row(drawing, centre, x0 + CNT_C, sides.map { |gate| gate[:x1] }.min - CNT_C)
        diffusion[:y] = Estuary.snap(centre)
        diffusion[:cont_x0] = cuts.first.x0
        diffusion[:cont_x1] = cuts.last.x1
      end
    end

    def diffusion(net) = only(diffusions_of(net), 'diffusions', net)
    def gate(net) = only(gates_of(net), 'gates', net)
    def diffusions_of(net) = named(@diffusions, 'diffusion', net)
    def gates_of(net) = named(@gates, 'gate', net)

    # Metal1 bar over a diffusion's contacts, stretched to x0..x1; next to a rail it is only
    # as tall as the contacts
    def bar(net, x0 = nil, x1 = nil, diffusion: nil, tall: STRAP)
      diffusion ||= diffusion(net)
      low = [diffusion[:cont_x0] - M1_C1, x0 || Float::INFINITY].min
      high = [diffusion[:cont_x1] + M1_C1, x1 || -Float::INFINITY].max
      @drawing.box('Metal1', low, diffusion[:y] - tall / 2, high, diffusion[:y] + tall / 2)
    end

    private

    def named(items, kind, net)
      found = items.select { |one| one[:net] == net }
      raise "#{@drawing.name}: no #{kind} #{net}" if found.empty?
      found
    end

    def only(found, kind, net)
      raise "#{@drawing.name}: #{found.size} #{kind} #{net}" unless found.size == 1
      found.first
    end
  end

  # Poly pad, contact and Metal1 on a gate, above (side = 1) or below (side = -1) the chain.
  # The contact sits at centre_x; the pad joins it to the gate. Returns the Metal1 pad.
  def self.gate_contact(drawing, chain, net, side, level: nil, centre_x: nil, gate: nil)
    gate ||= chain.gate(net)
    centre_x = snap(centre_x || (gate[:x0] + gate[:x1]) / 2.0)
    if side > 0
      bottom = level || gate[:y1] + CNT_E
      raise "#{drawing.name}: gate contact #{net} too close to its diffusion" if bottom < gate[:y1] + CNT_E - 1e-6
    else
      bottom = (level || gate[:y0] - CNT_E - CNT_A)
      raise "#{drawing.name}: gate contact #{net} too close to its diffusion" if bottom + CNT_A > gate[:y0] - CNT_E + 1e-6
    end
    pad_x0 = [gate[:x0], centre_x - HEAD / 2].min
    pad_x1 = [gate[:x1], centre_x + HEAD / 2].max
    drawing.box('GatPoly', pad_x0, bottom - CNT_D, pad_x1, bottom + CNT_A + CNT_D)
    stem = side > 0 ? [gate[:y1], bottom] : [bottom + CNT_A, gate[:y0]]
    drawing.box('GatPoly', gate[:x0], stem[0], gate[:x1], stem[1])
    drawing.box('Cont', centre_x - CNT_A / 2, bottom, centre_x + CNT_A / 2, bottom + CNT_A)
    drawing.box('Metal1', centre_x - CNT_A / 2 - M1_C1, bottom - M1_C1, centre_x + CNT_A / 2 + M1_C1, bottom + CNT_A + M1_C1)
  end

  # Contacts on every gate of net, joined by a Metal1 wire at level. Returns the wire.
  def self.gate_contacts(drawing, chain, net, side, level, from: nil)
    pads = chain.gates_of(net).map { |gate| gate_contact(drawing, chain, net, side, level: level, gate: gate) }
    x0 = [from, pads.first.x0].compact.min
    wire(drawing, x0, pads.last.x1, level + CNT_A / 2)
  end

  # Lowest y0 from start up to floor at which a device of width w still ends by top.
  # Raising a short device lets its contacts clear a wire that runs under it.
  def self.lifted(start, floor, top, width)
    snap([start, [floor, top - width].min].max)
  end

  # Narrow poly joining each gate of a lower chain to the same gate of an upper chain.
  # It stays narrow over the field to keep the input capacitance down.
  def self.poly_link(drawing, lower, upper, net)
    lower.gates_of(net).zip(upper.gates_of(net)).each do |gate, above|
      raise "#{drawing.name}: gates #{net} of the two rows do not line up" unless above && above[:x0] == gate[:x0] && above[:x1] == gate[:x1]
      centre = (gate[:x0] + gate[:x1]) / 2.0
      width = [LINK, gate[:x1] - gate[:x0]].min
      drawing.box('GatPoly', centre - width / 2, gate[:y1], centre + width / 2, above[:y0])
    end
  end

  # Poly pad, contact and Metal1 pad centred at x, y
  def self.rail_contact(drawing, x, y)
    drawing.box('GatPoly', x - HEAD / 2, y - CNT_A / 2 - CNT_D, x + HEAD / 2, y + CNT_A / 2 + CNT_D)
    drawing.box('Cont', x - CNT_A / 2, y - CNT_A / 2, x + CNT_A / 2, y + CNT_A / 2)
    drawing.box('Metal1', x - CNT_A / 2 - M1_C1, y - CNT_A / 2 - M1_C1, x + CNT_A / 2 + M1_C1, y + CNT_A / 2 + M1_C1)
  end

  # Poly column at x from a contact at y0 below the VDD rail to one at y1 above it. Metal
  # may not cross the rail inside the keep-out band, so poly carries the net.
  def self.rail_crossing(drawing, x, y0, y1)
    drawing.box('GatPoly', x - CNT_A / 2 - CNT_D, y0, x + CNT_A / 2 + CNT_D, y1)
    [y0, y1].each { |y| rail_contact(drawing, x, y) }
  end

  # Via1 centred at x, y with Metal1 and Metal2 pads
  def self.via(drawing, x, y, metal1: true)
    half = V1_A / 2
    drawing.box('Via1', x - half, y - half, x + half, y + half)
    drawing.box('Metal1', x - half - V1_C, y - half - V1_C1, x + half + V1_C, y + half + V1_C1) if metal1
    drawing.box('Metal2', x - M2_A / 2, y - half - M2_C1, x + M2_A / 2, y + half + M2_C1)
  end

  # Metal2 path through points, 0.2 um wide, Manhattan
  def self.metal2_path(drawing, points)
    half = M2_A / 2
    points.each_cons(2) do |(xa, ya), (xb, yb)|
      raise "#{drawing.name}: Metal2 path is not Manhattan" unless xa == xb || ya == yb
      drawing.box('Metal2', [xa, xb].min - half, [ya, yb].min - half, [xa, xb].max + half, [ya, yb].max + half)
    end
  end

  # Horizontal Metal1 wire of a contact's height, centred on y
  def self.wire(drawing, x0, x1, y)
    drawing.box('Metal1', [x0, x1].min, y - WIRE / 2, [x0, x1].max, y + WIRE / 2)
  end

  # Routing tracks: Metal2 every x_pitch in x, Metal1 and Metal3 every y_pitch in y, from
  # the cell origin. A pin holds a via cut (the landing) centred on a crossing.
  def self.grid
    template['routing_grid']
  end

  # First Metal2 track at or right of x
  def self.track_x(x)
    pitch = grid['x_pitch']
    snap((x / pitch - 1e-6).ceil * pitch)
  end

  # First Metal1 track at or above y, skipping the rails and the tracks next to them
  def self.track_y(y)
    pitch = grid['y_pitch']
    t = template
    rails = t['rails']['vss_y'] + [t['rails']['vdd_y']]
    index = (y / pitch - 1e-6).ceil
    index += 1 while rails.any? { |rail| (index * pitch - rail).abs < pitch + 1e-6 }
    snap(index * pitch)
  end

  # Metal1 strap over a diffusion that holds a landing on the first usable track above its
  # contacts. Where the diffusion is off the Metal2 tracks, a bar carries the landing to the
  # nearest track that keeps clear of the neighbouring diffusions. Returns the strap and the
  # landing's centre.
  def self.pin_strap(drawing, chain, diffusion)
    pad = V1_A / 2 + V1_C1
    y = track_y(diffusion[:cont_y0] - M1_C1 + pad)
    strap = chain.strap(diffusion[:net], nil, y + pad, diffusion: diffusion)
    x = diffusion[:x]
    index = chain.diffusions.index(diffusion)
    reach = STRAP + M1_B
    left = index.positive? ? chain.diffusions[index - 1][:x] + reach : -Float::INFINITY
    right = index < chain.diffusions.size - 1 ? chain.diffusions[index + 1][:x] - reach : Float::INFINITY
    pitch = grid['x_pitch']
    tracks = [(x / pitch).floor, (x / pitch).ceil].map { |step| snap(step * pitch) }.select { |one| one >= left - 1e-6 && one <= right + 1e-6 }
    raise "#{drawing.name}: no Metal2 track near diffusion #{diffusion[:net]} at x = #{x}" if tracks.empty?
    track = tracks.min_by { |one| (one - x).abs }
    # the bar is as tall as the via pad, so it leaves no notch beside the strap
    unless (track - x).abs < 1e-6
      drawing.box('Metal1', [track, x].min - STRAP / 2, y - pad, [track, x].max + STRAP / 2, y + pad)
    end
    [strap, track, y]
  end

  # Metal1 stub from a wire up to a landing on the first usable track, at the first Metal2
  # track right of x. Returns the stub.
  def self.pin_stub(drawing, wire, x)
    half = grid['landing'] / 2
    centre = track_x(x)
    raise "#{drawing.name}: pin stub at x = #{centre} leaves its wire" if centre < wire.x0 + STRAP / 2 - 1e-6 || centre > wire.x1 - STRAP / 2 + 1e-6
    top = track_y(wire.y1 - half) + half + V1_C
    drawing.box('Metal1', centre - STRAP / 2, wire.y0, centre + STRAP / 2, top)
  end

  # VDDH: a Metal2 piece at the template's height over the tops of the cell's VDDH
  # verticals, with two Via2 and a Metal3 landing that the block's stripe overlaps.
  # Returns the piece.
  def self.vddh_piece(drawing, xs, width)
    vddh = template['vddh']
    y, half = vddh['y'], vddh['width'] / 2
    pitch = V2_A + V2_B
    centre = snap((xs.min + xs.max) / 2.0)
    landing = vddh['landing_width'] / 2
    centre = snap([[centre, landing + M3_B / 2].max, width - landing - M3_B / 2].min)
    vias = [centre - pitch / 2, centre + pitch / 2].map { |x| snap(x) }
    x0 = [xs.min - M2_A / 2, vias.first - V2_A / 2 - M2_C1].min
    x1 = [xs.max + M2_A / 2, vias.last + V2_A / 2 + M2_C1].max
    piece = drawing.box('Metal2', x0, y - half, x1, y + half)
    vias.each { |x| drawing.box('Via2', x - V2_A / 2, y - V2_A / 2, x + V2_A / 2, y + V2_A / 2) }
    drawing.box('Metal3', centre - landing, y - vddh['landing_height'] / 2, centre + landing, y + vddh['landing_height'] / 2)
    piece
  end

  # Rails, ties, 1.2 V band and boundary common to every cell
  class Frame
    attr_reader :width, :band_left, :band_right

    def initialize(drawing, sites, band_left:, band_right:)
      t = Estuary.template
      @drawing = drawing
      @width = Estuary.snap(sites * t['site']['width'])
      height = t['site']['height']
      rail = t['rails']['width']
      band = t['nwell_1v2']
      ties = t['ties']
      overhang = band['overhang']
      @band_left, @band_right = band_left, band_right

      drawing.box('prBoundary', 0, 0, @width, height)

      # rails
      t['rails']['vss_y'].each { |y| drawing.box('Metal1', 0, y - rail / 2, @width, y + rail / 2) }
      vdd_y = t['rails']['vdd_y']
      drawing.box('Metal1', 0, vdd_y - rail / 2, @width, vdd_y + rail / 2)

      # substrate ties under both VSS rails
      psd = t['psd']
      t['rails']['vss_y'].each do |y|
        drawing.box('Activ', 0, y - ties['height'] / 2, @width, y + ties['height'] / 2)
        drawing.box('pSD', -psd['overhang'], y + psd['tie_y0'], @width + psd['overhang'], y + psd['tie_y1'])
        tie_contacts(y, 0, @width)
      end

      # 1.2 V band at the left edge and, unless band_right is nil, the right, tied to VDD
      # under the rail
      tie = band['tie_width']
      drawing.box('NWell', -overhang, band['y0'], band_left, band['y1'])
      drawing.box('Activ', 0, vdd_y - ties['height'] / 2, tie, vdd_y + ties['height'] / 2)
      tie_contacts(vdd_y, 0, tie)
      return unless band_right

      drawing.box('NWell', @width - band_right, band['y0'], @width + overhang, band['y1'])
      drawing.box('Activ', @width - tie, vdd_y - ties['height'] / 2, @width, vdd_y + ties['height'] / 2)
      tie_contacts(vdd_y, @width - tie, @width)
    end

    # Contacts on the kit's 0.48 um pitch, kept inside x0..x1
    def tie_contacts(y, x0, x1)
      ties = Estuary.template['ties']
      pitch, offset = ties['contact_pitch'], ties['contact_offset']
      placed = 0
      x = offset
      while x + CNT_A <= @width + 1e-6
        if x >= x0 + CNT_C - 1e-6 && x + CNT_A <= x1 - CNT_C + 1e-6
          @drawing.box('Cont', x, y - CNT_A / 2, x + CNT_A, y + CNT_A / 2)
          placed += 1
        end
        x += pitch
      end
      raise "#{@drawing.name}: no tie contact fits between #{x0} and #{x1}" if placed.zero?
    end
  end
end
