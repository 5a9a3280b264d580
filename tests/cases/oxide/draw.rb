# Oxide stress cases

require 'fileutils'

module OxideCases
  # A device is [type, oxide, gate, source, drain] and a PMOS adds its well net. A
  # resistor is [:r, kind, end, end]. A net written NAME.2 carries the label NAME on a
  # wire of its own.
  CASES = {
    'GATE_ON_VDDH' => [
      [:n, :thin, 'VDDH', 'VSS', 'OUT']
    ],
    'DRAIN_ON_HIGH' => [
      [:p, :thick, 'A', 'VDDH', 'X', 'VDDH'],
      [:n, :thin, 'B', 'VSS', 'X']
    ],
    'GATE_THROUGH_CHANNEL' => [
      [:p, :thick, 'A', 'VDDH', 'X', 'VDDH'],
      [:n, :thin, 'X', 'VSS', 'OUT']
    ],
    'SEPARATE_DOMAINS' => [
      [:n, :thin, 'A', 'VSS', 'Y'],
      [:p, :thin, 'A', 'VDD', 'Y', 'VDD'],
      [:n, :thick, 'B', 'VSS.2', 'Z'],
      [:p, :thick, 'B', 'VDDH', 'Z', 'VDDH']
    ],
    'SHARED_GROUND' => [
      [:n, :thick, 'B', 'VSS', 'Z'],
      [:p, :thick, 'B', 'VDDH', 'Z', 'VDDH'],
      [:n, :thin, 'A', 'VSS', 'Y'],
      [:p, :thin, 'A', 'VDD', 'Y', 'VDD']
    ],
    'DECLARED_PIN' => [
      [:n, :thick, 'B', 'VSS', 'Z'],
      [:p, :thick, 'B', 'VDDH', 'Z', 'VDDH'],
      [:n, :thin, 'P', 'VSS', 'Q'],
      [:p, :thin, 'P', 'VDD', 'Q', 'VDD']
    ],
    'WELL_ON_VDDH' => [
      [:n, :thin, 'A', 'VSS', 'Y'],
      [:p, :thin, 'A', 'VDD', 'Y', 'VDDH']
    ],
    'HIGHEST_FIRST' => [
      [:p, :thick, 'A', 'VDDH', 'X', 'VDDH'],
      [:p, :thin, 'B', 'VDD', 'X', 'VDD'],
      [:n, :thick, 'A', 'VSS', 'X']
    ],
    'HIGHEST_LAST' => [
      [:n, :thick, 'A', 'VSS', 'X'],
      [:p, :thin, 'B', 'VDD', 'X', 'VDD'],
      [:p, :thick, 'A', 'VDDH', 'X', 'VDDH']
    ],
    'NO_GROUND' => [
      [:p, :thick, 'A', 'VDDH', 'Y', 'VDDH']
    ],
    'CORE_ONLY' => [
      [:n, :thin, 'A', 'VSS', 'Y'],
      [:p, :thin, 'A', 'VDD', 'Y', 'VDD']
    ],
    'RESISTOR_CHAIN' => [
      [:r, :rppd, 'VDDH', 'A'],
      [:r, :rsil, 'A', 'B'],
      [:r, :rhigh, 'B', 'C'],
      [:n, :thin, 'C', 'VSS', 'OUT']
    ],
    'RESISTOR_TO_SUPPLY' => [
      [:r, :rppd, 'VDDH', 'VDD'],
      [:n, :thin, 'A', 'VSS', 'Y'],
      [:p, :thin, 'A', 'VDD', 'Y', 'VDD']
    ],
    'UNKNOWN_RESISTOR' => [
      [:r, :no_extblock, 'VDDH', 'A'],
      [:n, :thin, 'A', 'VSS', 'OUT']
    ],
    'THICK_CORNER' => [
      [:n, :thick_corner, 'A', 'VSS', 'Y']
    ],
    'THICK_BESIDE' => [
      [:n, :thick_beside, 'A', 'VSS', 'Y']
    ]
  }.freeze

  # A thin inverter placed twice, its VDD wire joined to VDD in one place and to VDDH in
  # the other, which is turned by 180 degrees
  INVERTER = [
    [:n, :thin, 'A', 'VSS', 'Y'],
    [:p, :thin, 'A', 'VDD', 'Y', 'VDD']
  ].freeze
  PLACES = {
    'VDD' => RBA::DTrans.new(RBA::DTrans::R0, 0.0, 0.0),
    'VDDH' => RBA::DTrans.new(RBA::DTrans::R180, 20.0, 4.0)
  }.freeze

  PITCH = 4.0
  WIRE_Y = 2.0
  WIRE_STEP = 0.6
  WIRE_WIDTH = 0.3
  STRAP = 0.26
  CUT = 0.16
  VIA = 0.19
  LENGTH = { thin: 0.13, thick: 0.45, thick_corner: 0.13, thick_beside: 0.13 }.freeze
  CORNER = 0.01

  # Marker layers over a resistor body, as the kit's LVS deck tells the kinds apart
  BODY = {
    rppd: %w[PolyRes EXTBlock pSD SalBlock],
    rsil: %w[PolyRes EXTBlock RES],
    rhigh: %w[PolyRes EXTBlock pSD nSD SalBlock],
    no_extblock: %w[PolyRes pSD SalBlock]
  }.freeze

  NAMES = {
    'Activ' => 'Activ.drawing', 'GatPoly' => 'GatPoly.drawing', 'Cont' => 'Cont.drawing',
    'pSD' => 'pSD.drawing', 'NWell' => 'NWell.drawing', 'ThickGateOx' => 'ThickGateOx.drawing',
    'Metal1' => 'Metal1.drawing', 'Via1' => 'Via1.drawing', 'Metal2' => 'Metal2.drawing',
    'Metal2.text' => 'Metal2.text', 'PolyRes' => 'PolyRes.drawing', 'EXTBlock' => 'EXTBlock.drawing',
    'SalBlock' => 'SalBlock.drawing', 'RES' => 'RES.drawing', 'nSD' => 'nSD.drawing'
  }.freeze

  # Look up the kit's layer numbers by name
  def self.layers
    @layers ||= begin
      path = File.join(ENV.fetch('PDK_ROOT'), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
      view = RBA::LayoutView.new
      view.load_layer_props(path)
      numbers = {}
      node = view.begin_layers
      until node.at_end?
        entry = node.current
        numbers[entry.name] ||= [entry.source_layer, entry.source_datatype] if entry.source_layer >= 0
        node.next
      end
      NAMES.transform_values { |name| numbers.fetch(name) { raise "#{path}: no layer #{name}" } }
    end
  end

  class Sheet
    def initialize(layout, cell)
      @layout = layout
      @cell = cell
    end

    def box(layer, x0, y0, x1, y1)
      @cell.shapes(@layout.layer(*OxideCases.layers.fetch(layer))).insert(RBA::DBox.new(x0, y0, x1, y1))
    end

    def label(text, x, y)
      @cell.shapes(@layout.layer(*OxideCases.layers.fetch('Metal2.text'))).insert(RBA::DText.new(text, x, y))
    end

    def square(layer, x, y, size)
      box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    end

    # Draw the devices in a row, each net on its own Metal2 wire above them
    def devices(list)
      nets = list.flat_map { |device| device[2..] }.uniq
      right = list.size * PITCH
      nets.each_with_index do |net, index|
        y = wire_y(index)
        box('Metal2', -0.6, y - WIRE_WIDTH / 2, right, y + WIRE_WIDTH / 2)
        label(net.split('.').first, -0.4, y)
      end
      list.each_with_index do |device, index|
        if device.first == :r
          resistor(index * PITCH, nets, *device[1..])
        else
          transistor(index * PITCH, nets, *device)
        end
      end
      nets
    end

    def wire_y(index)
      WIRE_Y + index * WIRE_STEP
    end

    def transistor(x, nets, type, oxide, gate, source, drain, well = nil)
      length = LENGTH.fetch(oxide)

      # Draw the channel and the gate with its contact pad
      box('Activ', x, 0.0, x + 2.0, 0.6)
      box('GatPoly', x + 1.0 - length / 2, -0.2, x + 1.0 + length / 2, 1.0)
      box('GatPoly', x + 0.8, 1.0, x + 1.2, 1.4)
      # Thick oxide over a 10 nm corner of a thin gate, or ending on its edge
      left = x + 1.0 - length / 2
      case oxide
      when :thick then box('ThickGateOx', x - 0.3, -0.5, x + 2.3, 1.6)
      when :thick_corner then box('ThickGateOx', x - 0.3, -0.5, left + CORNER, CORNER)
      when :thick_beside then box('ThickGateOx', x - 0.3, -0.5, left, 0.9)
      end

      # Place the well, its implant and a tie for a PMOS
      if type == :p
        box('pSD', x - 0.2, -0.3, x + 2.2, 0.9)
        box('NWell', x - 0.4, -0.5, x + 3.2, 1.0)
        box('Activ', x + 2.5, 0.1, x + 2.9, 0.5)
      end

      # Strap each terminal up to its wire
      strap(x + 0.3, 0.3, nets.index(source))
      strap(x + 1.0, 1.2, nets.index(gate))
      strap(x + 1.7, 0.3, nets.index(drain))
      strap(x + 2.7, 0.3, nets.index(well)) if well
    end

    # Draw a poly line with a contact at each end and the body's markers between them
    def resistor(x, nets, kind, one, other)
      box('GatPoly', x + 0.2, 0.0, x + 2.8, 0.5)
      BODY.fetch(kind).each do |layer|
        if layer == 'EXTBlock'
          box(layer, x + 0.7, -0.5, x + 2.3, 1.0)
        else
          box(layer, x + 0.9, -0.3, x + 2.1, 0.8)
        end
      end
      strap(x + 0.5, 0.25, nets.index(one))
      strap(x + 2.5, 0.25, nets.index(other))
    end

    def strap(x, y, net)
      top = wire_y(net)
      square('Cont', x, y, CUT)
      box('Metal1', x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, top + STRAP / 2)
      square('Via1', x, top, VIA)
    end
  end

  def self.write(layout, path)
    layout.write(path)
    puts "wrote #{path}"
  end

  def self.fresh
    layout = RBA::Layout.new
    layout.dbu = 0.001
    layout
  end

  def self.main(out)
    FileUtils.mkdir_p(out)

    # Write each case as its own GDS
    CASES.each do |name, list|
      layout = fresh
      Sheet.new(layout, layout.create_cell(name)).devices(list)
      write(layout, File.join(out, "#{name}.gds"))
    end

    # Draw Metal2 with supply labels only
    layout = fresh
    sheet = Sheet.new(layout, layout.create_cell('NO_DEVICES'))
    %w[VSS VDD VDDH].each_with_index do |net, index|
      sheet.box('Metal2', 0.0, sheet.wire_y(index) - WIRE_WIDTH / 2, 4.0, sheet.wire_y(index) + WIRE_WIDTH / 2)
      sheet.label(net, 0.2, sheet.wire_y(index))
    end
    write(layout, File.join(out, 'NO_DEVICES.gds'))

    # Short VDDH to VDD by a second label on the VDD wire
    layout = fresh
    sheet = Sheet.new(layout, layout.create_cell('SHORTED_SUPPLIES'))
    nets = sheet.devices(CASES['CORE_ONLY'])
    sheet.label('VDDH', 0.0, sheet.wire_y(nets.index('VDD')))
    write(layout, File.join(out, 'SHORTED_SUPPLIES.gds'))

    # Write two cases into one GDS as top cells
    layout = fresh
    %w[GATE_ON_VDDH SHARED_GROUND].each { |name| Sheet.new(layout, layout.create_cell(name)).devices(CASES[name]) }
    write(layout, File.join(out, 'TWO_TOPS.gds'))

    # Place the inverter twice and join its wires in the parent
    layout = fresh
    inverter = layout.create_cell('INVERTER')
    Sheet.new(layout, inverter).devices(INVERTER)
    top = layout.create_cell('HIERARCHY')
    sheet = Sheet.new(layout, top)
    nets = INVERTER.flat_map { |device| device[2..] }.uniq
    PLACES.each do |supply, place|
      top.insert(RBA::DCellInstArray.new(inverter.cell_index, place))
      { 'VDD' => supply, 'VSS' => 'VSS' }.each do |inside, outside|
        y = sheet.wire_y(nets.index(inside))
        piece = place * RBA::DBox.new(1.0, y - WIRE_WIDTH / 2, 7.0, y + WIRE_WIDTH / 2)
        sheet.box('Metal2', piece.left, piece.bottom, piece.right, piece.top)
        sheet.label(outside, piece.center.x, piece.center.y)
      end
    end
    write(layout, File.join(out, 'HIERARCHY.gds'))
  end
end

OxideCases.main($out || raise('pass the output folder with -rd out=DIR'))
