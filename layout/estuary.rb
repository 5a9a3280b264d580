# Estuary layout helpers

require 'fileutils'
require 'json'

module Estuary
  ROOT = File.expand_path('..', __dir__)

  # GDS numbers of the kit's layers
  LAYERS = {
    'Activ' => [1, 0], 'GatPoly' => [5, 0], 'Cont' => [6, 0], 'pSD' => [14, 0],
    'Metal1' => [8, 0], 'Metal1.pin' => [8, 2], 'Metal1.text' => [8, 25],
    'Via1' => [19, 0], 'Metal2' => [10, 0], 'Metal2.pin' => [10, 2], 'Metal2.text' => [10, 25],
    'NWell' => [31, 0], 'ThickGateOx' => [44, 0], 'prBoundary' => [189, 4]
  }.freeze

  # Rules of the SG13G2 Layout Rules that the drawing relies on, in um
  CONT = 0.16            # Cnt.a
  CONT_SPACE = 0.18      # Cnt.b
  CONT_IN_ACTIV = 0.07   # Cnt.c
  CONT_IN_POLY = 0.07    # Cnt.d
  POLYCONT_TO_ACTIV = 0.14 # Cnt.e
  CONT_TO_GATE = 0.11    # Cnt.f
  ENDCAP = 0.18          # Gat.c
  POLY_TO_ACTIV = 0.07   # Gat.d
  M1_END = 0.05          # M1.c1
  M1_SPACE = 0.18        # M1.b
  M1_WIDE_SPACE = 0.22   # M1.e, next to a rail
  M1_AREA = 0.09         # M1.d
  VIA = 0.19             # V1.a
  VIA_IN_M1 = 0.01       # V1.c
  VIA_END = 0.05         # V1.c1, M2.c1
  M2_WIDTH = 0.20        # M2.a
  M2_SPACE = 0.21        # M2.b
  ACTIV_SPACE = 0.21     # Act.b
  PSD_OVER_PACTIV = 0.18 # pSD.c
  PSD_OVER_GATE = 0.30   # pSD.i
  PSD_OVER_HV_GATE = 0.40 # pSD.i1
  PSD_TO_NACTIV = 0.18   # pSD.d
  NW_OVER_PACTIV = 0.31  # NW.c
  NW_TO_NACTIV = 0.31    # NW.d
  NW_OVER_HV_PACTIV = 0.62 # NW.c1
  NW_TO_HV_NACTIV = 0.62 # NW.d1
  TGO_OVER_ACTIV = 0.27  # TGO.a
  TGO_TO_ACTIV = 0.27    # TGO.b
  TGO_OVER_GATE = 0.34   # TGO.c

  # Widths that follow from the rules
  STRAP = CONT + 2 * 0.025                        # Metal1 over a contact column, wide enough for Via1
  END_DIFF = CONT_IN_ACTIV + CONT + CONT_TO_GATE  # contacted end of a chain
  MID_DIFF = 2 * CONT_TO_GATE + CONT              # contacted diffusion between two gates
  HEAD = CONT + 2 * CONT_IN_POLY                  # poly pad under a gate contact
  LINK = 0.20                                     # poly between two stacked gates
  WIRE = CONT + 2 * M1_END                        # Metal1 wire through a contact

  def self.template
    @template ||= JSON.parse(File.read(File.join(ROOT, 'template', 'double_row.json')))
  end

  def self.sizes(cell, path = nil)
    path ||= File.join(ROOT, 'cells', 'sizes', "#{cell}.json")
    raise "#{path}: no size vector" unless File.exist?(path)
    JSON.parse(File.read(path))['sizes']
  end

  # Draw $cell with a generator and write its GDS; $sizes and $out may name other files
  def self.main(generator)
    return unless $cell
    out = $out || File.join(ROOT, 'build', 'gds', "#{$cell}.gds")
    drawing = send(generator, $cell, sizes($cell, $sizes))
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
               low + WIRE / 2 + M1_SPACE + M1_END, n_top - WIRE / 2 - M1_SPACE - M1_END)
  end

  # Snap to the 5 nm grid, in dbu
  def self.dbu(value)
    (value * 1000.0 / 5.0).round * 5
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
      @regions[layer].insert(RBA::Box.new(Estuary.dbu(x0), Estuary.dbu(y0), Estuary.dbu(x1), Estuary.dbu(y1)))
      Rect.new(x0, y0, x1, y1)
    end

    def label(layer, text, x, y)
      number, datatype = LAYERS[layer]
      @cell.shapes(@layout.layer(number, datatype)).insert(RBA::Text.new(text, RBA::Trans.new(Estuary.dbu(x), Estuary.dbu(y))))
    end

    def region(layer)
      @regions[layer]
    end

    def write(path)
      @regions.each do |layer, region|
        number, datatype = LAYERS.fetch(layer)
        @cell.shapes(@layout.layer(number, datatype)).insert(region.merged)
      end
      @layout.write(path)
    end
  end

  # Contacts down a diffusion or poly column, centred on x, filling y0..y1
  def self.contact_column(drawing, x, y0, y1)
    count = ((y1 - y0 + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-6).floor
    raise "#{drawing.name}: no room for a contact at x = #{x} between #{y0} and #{y1}" if count < 1
    span = count * CONT + (count - 1) * CONT_SPACE
    start = y0 + (y1 - y0 - span) / 2.0
    count.times.map do |index|
      bottom = snap(start + index * (CONT + CONT_SPACE))
      drawing.box('Cont', x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)
    end
  end

  def self.snap(value)
    Estuary.dbu(value) / 1000.0
  end

  # A row of transistors that share their diffusions, with vertical gates.
  # Nodes alternate diffusion net names and gate net names: ['X', 'A', 'VSS', 'AN', 'XB'].
  class Chain
    attr_reader :x0, :x1, :y0, :y1, :diffusions, :gates, :length

    def initialize(drawing, x0, y0, width, length, nodes, contacts: {})
      @drawing = drawing
      @x0, @y0, @y1, @length = x0, y0, y0 + width, length
      @diffusions, @gates = [], []
      x = x0
      nodes.each_with_index do |net, index|
        if index.even?
          size = index.zero? || index == nodes.size - 1 ? END_DIFF : MID_DIFF
          centre = index.zero? ? x + CONT_IN_ACTIV + CONT / 2 : x + CONT_TO_GATE + CONT / 2
          @diffusions << { net: net, x: Estuary.snap(centre) }
          x += size
        else
          @gates << { net: net, x0: Estuary.snap(x), x1: Estuary.snap(x + length) }
          x += length
        end
      end
      @x1 = Estuary.snap(x)
      drawing.box('Activ', @x0, @y0, @x1, @y1)
      @gates.each { |gate| drawing.box('GatPoly', gate[:x0], @y0 - ENDCAP, gate[:x1], @y1 + ENDCAP) }
      @diffusions.each_with_index do |diffusion, index|
        low, high = contacts.fetch(index, [nil, nil])
        low = [low || -Float::INFINITY, @y0 + CONT_IN_ACTIV].max
        high = [high || Float::INFINITY, @y1 - CONT_IN_ACTIV].min
        cuts = Estuary.contact_column(drawing, diffusion[:x], low, high)
        diffusion[:cont_y0] = cuts.first.y0
        diffusion[:cont_y1] = cuts.last.y1
      end
    end

    def diffusion(net)
      @diffusions.find { |one| one[:net] == net } or raise "#{@drawing.name}: no diffusion #{net}"
    end

    def gate(net)
      @gates.find { |one| one[:net] == net } or raise "#{@drawing.name}: no gate #{net}"
    end

    # Metal1 strap over a diffusion's contacts, stretched to y0..y1 and grown to the
    # least Metal1 area upward, or downward where the wire above is close
    def strap(net, y0 = nil, y1 = nil, grow: :up)
      diffusion = diffusion(net)
      low = [diffusion[:cont_y0] - M1_END, y0 || Float::INFINITY].min
      high = [diffusion[:cont_y1] + M1_END, y1 || -Float::INFINITY].max
      least = Estuary.snap(M1_AREA / STRAP + 0.005)
      grow == :up ? high = [high, low + least].max : low = [low, high - least].min
      @drawing.box('Metal1', diffusion[:x] - STRAP / 2, low, diffusion[:x] + STRAP / 2, high)
    end
  end

  # Poly pad, contact and Metal1 on a gate, above (side = 1) or below (side = -1) the chain.
  # The contact sits at centre_x; the pad joins it to the gate. Returns the Metal1 pad.
  def self.gate_contact(drawing, chain, net, side, level: nil, centre_x: nil)
    gate = chain.gate(net)
    centre_x ||= (gate[:x0] + gate[:x1]) / 2.0
    if side > 0
      bottom = level || chain.y1 + POLYCONT_TO_ACTIV
      raise "#{drawing.name}: gate contact #{net} too close to its diffusion" if bottom < chain.y1 + POLYCONT_TO_ACTIV - 1e-6
    else
      bottom = (level || chain.y0 - POLYCONT_TO_ACTIV - CONT)
      raise "#{drawing.name}: gate contact #{net} too close to its diffusion" if bottom + CONT > chain.y0 - POLYCONT_TO_ACTIV + 1e-6
    end
    pad_x0 = [gate[:x0], centre_x - HEAD / 2].min
    pad_x1 = [gate[:x1], centre_x + HEAD / 2].max
    drawing.box('GatPoly', pad_x0, bottom - CONT_IN_POLY, pad_x1, bottom + CONT + CONT_IN_POLY)
    stem = side > 0 ? [chain.y1, bottom] : [bottom + CONT, chain.y0]
    drawing.box('GatPoly', gate[:x0], stem[0], gate[:x1], stem[1])
    drawing.box('Cont', centre_x - CONT / 2, bottom, centre_x + CONT / 2, bottom + CONT)
    drawing.box('Metal1', centre_x - CONT / 2 - M1_END, bottom - M1_END, centre_x + CONT / 2 + M1_END, bottom + CONT + M1_END)
  end

  # Lowest y0 from start up to floor at which a device of width w still ends by top.
  # Raising a short device lets its contacts clear a wire that runs under it.
  def self.lifted(start, floor, top, width)
    snap([start, [floor, top - width].min].max)
  end

  # Narrow poly joining one gate of a lower chain to the same gate of an upper chain.
  # It stays narrow over the field to keep the input capacitance down.
  def self.poly_link(drawing, lower, upper, net)
    gate = lower.gate(net)
    centre = (gate[:x0] + gate[:x1]) / 2.0
    width = [LINK, gate[:x1] - gate[:x0]].min
    drawing.box('GatPoly', centre - width / 2, lower.y1, centre + width / 2, upper.y0)
  end

  # Via1 centred at x, y with Metal1 and Metal2 pads
  def self.via(drawing, x, y, metal1: true)
    half = VIA / 2
    drawing.box('Via1', x - half, y - half, x + half, y + half)
    drawing.box('Metal1', x - half - VIA_IN_M1, y - half - VIA_END, x + half + VIA_IN_M1, y + half + VIA_END) if metal1
    drawing.box('Metal2', x - M2_WIDTH / 2, y - half - VIA_END, x + M2_WIDTH / 2, y + half + VIA_END)
  end

  # Metal2 path through points, 0.2 um wide, Manhattan
  def self.metal2_path(drawing, points)
    half = M2_WIDTH / 2
    points.each_cons(2) do |(xa, ya), (xb, yb)|
      raise "#{drawing.name}: Metal2 path is not Manhattan" unless xa == xb || ya == yb
      drawing.box('Metal2', [xa, xb].min - half, [ya, yb].min - half, [xa, xb].max + half, [ya, yb].max + half)
    end
  end

  # Horizontal Metal1 wire of a contact's height, centred on y
  def self.wire(drawing, x0, x1, y)
    drawing.box('Metal1', [x0, x1].min, y - WIRE / 2, [x0, x1].max, y + WIRE / 2)
  end

  # Rails, ties, 1.2 V band, boundary and labels common to every cell.
  # Returns the cell width in um.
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

      # 1.2 V band at both edges, tied to VDD under the rail
      tie = band['tie_width']
      drawing.box('NWell', -overhang, band['y0'], band_left, band['y1'])
      drawing.box('NWell', @width - band_right, band['y0'], @width + overhang, band['y1'])
      drawing.box('Activ', 0, vdd_y - ties['height'] / 2, tie, vdd_y + ties['height'] / 2)
      drawing.box('Activ', @width - tie, vdd_y - ties['height'] / 2, @width, vdd_y + ties['height'] / 2)
      tie_contacts(vdd_y, 0, tie)
      tie_contacts(vdd_y, @width - tie, @width)
    end

    # Contacts on the kit's 0.48 um pitch, kept inside x0..x1
    def tie_contacts(y, x0, x1)
      ties = Estuary.template['ties']
      pitch, offset = ties['contact_pitch'], ties['contact_offset']
      placed = 0
      x = offset
      while x + CONT <= @width + 1e-6
        if x >= x0 + CONT_IN_ACTIV - 1e-6 && x + CONT <= x1 - CONT_IN_ACTIV + 1e-6
          @drawing.box('Cont', x, y - CONT / 2, x + CONT, y + CONT / 2)
          placed += 1
        end
        x += pitch
      end
      raise "#{@drawing.name}: no tie contact fits between #{x0} and #{x1}" if placed.zero?
    end

    def labels(ports)
      t = Estuary.template
      ports.each do |name, (layer, x, y)|
        @drawing.label("#{layer}.text", name, x, y)
      end
    end
  end
end
