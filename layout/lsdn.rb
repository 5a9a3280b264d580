# LSDN generator

require_relative 'estuary'

module Estuary
  # Two inverters. The second inverter's hv PMOS stands turned on its side in the left band,
  # its top gate under the VDD rail; the first inverter's PMOS stands the same way in the 3.3 V
  # well, and both NMOS share one chain in the lower row. AN crosses the rail on the band
  # PMOS's gate comb and A on the first inverter's own gate poly.
  # Contact-high Metal1 for a row next to the VDD rail, whose wires run beside it
  def self.near_rail(y)
    (y - guides.vdd_y).abs < 0.6 ? CNT_A : STRAP
  end

  def self.lsdn(cell, devices)
    t = template
    d = Drawing.new(cell)
    rows, band, rails = t['rows'], t['nwell_1v2'], t['rails']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    vdd_top = snap(vdd_y + rails['width'] / 2)
    low = g.low
    pad = CNT_A / 2 + M1_C1
    keep_out = t['rail_keep_out']['half_width']
    oxide = t['thick_oxide']

    # check the sizes against the slots and the shared gate
    mna, mpa, mny, mpy = devices.values_at(*%w[MNA MPA MNY MPY])
    devices.each_value { |device| fit(cell, device, device.slot) }
    [mna, mpa, mny].each { |device| raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1 }
    raise "#{cell}: MNA and MPA share their gate, so their lengths must match" unless mna.l == mpa.l

    # rows next to the rail: below it a contact's Metal1 keeps M1.b, above it M1.e, since the
    # wires there run along the rail for more than a micron
    below_row = snap(vdd_bottom - M1_E - CNT_A / 2)
    above_row = snap(vdd_top + M1_E + CNT_A / 2)

    # band PMOS: up to three fingers in a column, VDD at the top above the rail, the top gate
    # under the rail and the rows below it alternating Y and VDD
    count = [[(mpy.w / FINGER + 1e-6).floor, 3].min, 1].max
    widths = split(mpy.w, count)
    nodes = (['VDD'] + ['AN', 'Y', 'AN', 'VDD'] * 2).first(2 * count + 1).reverse
    top_gate_y1 = snap(above_row - CNT_F - CNT_A / 2)
    top_gate_y0 = snap(top_gate_y1 - mpy.l)
    under_row = snap([below_row, top_gate_y0 - CNT_F - CNT_A / 2].min)
    under_y0 = snap(count > 1 ? under_row - CNT_F - CNT_A / 2 : under_row + CNT_F + CNT_A / 2 - END_DIFF)
    column_y0 = snap(under_y0 - (count - 1) * mpy.l - [count - 2, 0].max * MID_DIFF - (count > 1 ? END_DIFF : 0))
    heights = { count - 1 => top_gate_y0 - under_y0 }
    rows_at = { count - 1 => under_row, count => above_row }
    py_x = snap(oxide['edge_clearance'] + TGO_A)
    second_p = Column.new(d, py_x, column_y0, widths, mpy.l, nodes, heights: heights, rows: rows_at)
    band_left = snap(second_p.x1 + NW_C1)
    # the band reaches down below the column, clear of the substrate ties
    # the band reaches down below the column, inside the cell by NW.d less the kit's closest N+
    bump = d.box('NWell', snap(py_x - NW_C1), snap(second_p.y0 - NW_C1), band_left, band['y0'])
    raise "#{cell}: the band's bump comes within NW.d of a neighbour's N+" if bump.x0 < NW_D - KIT_ACTIV_EDGE - 1e-6
    raise "#{cell}: the band PMOS reaches the substrate ties" if bump.y0 < rails['vss_y'][0] + t['ties']['height'] / 2 + NW_F

    # VDD rows leave left and reach the rail
    vdd_x = snap(py_x + CNT_C - M1_C1 - M1_B - STRAP / 2)
    second_p.diffusions_of('VDD').each do |row|
      bar = second_p.bar('VDD', vdd_x - STRAP / 2, diffusion: row, tall: near_rail(row[:y]))
      d.box('Metal1', vdd_x - STRAP / 2, [bar.y0, vdd_y].min, vdd_x + STRAP / 2, [bar.y1, vdd_y].max)
    end

    # AN gates joined by a comb right of the column, which crosses the rail
    comb_x = snap(second_p.x1 + GAT_D + GAT_A / 2)
    # its contacts sit on pads right of the comb, clear of the column's Activ
    pad_x = snap(second_p.x1 - CNT_C + M1_C1 + M1_B + pad)
    an_gates = second_p.gates_of('AN')
    d.box('GatPoly', comb_x - GAT_A / 2, an_gates.first[:y0], comb_x + GAT_A / 2, above_row + CNT_A / 2 + CNT_D)
    an_gates.each { |gate| d.box('GatPoly', gate[:x1], gate[:y0], comb_x + GAT_A / 2, gate[:y1]) }
    d.box('GatPoly', pad_x - HEAD / 2, above_row - CNT_A / 2 - CNT_D, pad_x + HEAD / 2, above_row + CNT_A / 2 + CNT_D)
    d.box('Cont', pad_x - CNT_A / 2, above_row - CNT_A / 2, pad_x + CNT_A / 2, above_row + CNT_A / 2)

    # Y rows leave right across the comb to a strap that joins them
    y_x = track_x(pad_x + pad + M1_B + STRAP / 2)
    y_rows = second_p.diffusions_of('Y').map do |row|
      second_p.bar('Y', nil, y_x + STRAP / 2, diffusion: row, tall: near_rail(row[:y]))
    end
    y_strap = d.box('Metal1', y_x - STRAP / 2, y_rows.map(&:y0).min, y_x + STRAP / 2, y_rows.map(&:y1).max)

    # the lower AN contact sits on the comb below the top gate, clear of the Y rows
    an_low_y = snap(count > 1 ? second_p.diffusions[count - 2][:y] : under_row - CNT_A - M1_B - STRAP)
    d.box('GatPoly', comb_x - GAT_A / 2, an_low_y - CNT_A / 2 - CNT_D, comb_x + GAT_A / 2, an_gates.first[:y0])
    rail_contact(d, pad_x, an_low_y)
    tall = snap(M1_D / (2 * pad) + 0.005) / 2
    d.box('Metal1', pad_x - pad, an_low_y - tall, pad_x + pad, an_low_y + tall)

    # first inverter's PMOS in the 3.3 V well, turned on its side: AN at the bottom, VDDH on
    # top with a butted N+ tie
    well_x0 = snap(band_left + NW_B1)
    pa_x = snap(well_x0 + NW_C1)
    # the well keeps NW.d1 from a tall lower row
    chain_top = snap(rows['n_y0'] + [mna.w, mny.w].max)
    drain_row = snap([above_row, chain_top + NW_D1 + NW_C1 + END_DIFF - CNT_F - CNT_A / 2].max)
    gate_y0 = snap(drain_row + CNT_A / 2 + CNT_F)
    psd_edge = snap(gate_y0 + mpa.l + PSD_I1)
    tie_row = snap(psd_edge + CNT_G1 + CNT_A / 2)
    tie_top = snap(psd_edge + [PSD_F, CNT_G1 + CNT_A + CNT_C].max)
    first_p = Column.new(d, pa_x, snap(gate_y0 - END_DIFF), mpa.w, mpa.l, %w[AN A VDDH],
                         heights: { 1 => tie_top - gate_y0 - mpa.l }, rows: { 0 => drain_row })
    tie_cuts = contact_row(d, tie_row, pa_x + CNT_C, first_p.x1 - CNT_C)
    d.box('pSD', pa_x - PSD_I1, first_p.y0 - PSD_C, first_p.x1 + PSD_I1, psd_edge)
    well_x1 = snap(first_p.x1 + NW_C1)

    # AN above the rail: the comb's upper contact straight to the PMOS's drain
    an_bar = first_p.bar('AN', pad_x - pad, tall: CNT_A)
    d.box('Metal1', pad_x - pad, above_row - CNT_A / 2, pad_x + pad, an_bar.y1)

    # lower row: AN-A-VSS-AN-Y, the first NMOS's gate under a poly column that rises to the PMOS's gate
    pitch = grid['x_pitch']
    a_x = snap(((pa_x - GAT_D - GAT_A / 2 - 0.05) / pitch + 1e-6).floor * pitch)
    n_x0 = snap(a_x - END_DIFF - mna.l / 2)
    raise "#{cell}: the lower row reaches the band" if n_x0 < band_left + NW_D1 - 1e-6
    chain = Chain.new(d, n_x0, rows['n_y0'], [mna.w, mny.w], [mna.l, mny.l], %w[AN A VSS AN Y])
    chain.strap('VSS', rail_top - 0.01)
    a_gate = chain.gate('A')
    a_gate_line = first_p.gate('A')
    d.box('GatPoly', a_x - GAT_A / 2, a_gate[:y1], a_x + GAT_A / 2, a_gate_line[:y1])
    d.box('GatPoly', a_x - GAT_A / 2, a_gate_line[:y0], pa_x, a_gate_line[:y1])

    # A's pin: the gate contact below the first NMOS and a stub up to the first usable track
    a_track = a_x
    a_pad = gate_contact(d, chain, 'A', -1, level: low - CNT_A / 2, centre_x: a_x)
    pin_stub(d, a_pad, a_track)

    # AN below the rail on Metal2 from the comb to the first NMOS's drain, then over to the
    # second NMOS's gate contact above the chain
    an_level = snap([an_low_y, keep_out + V1_A / 2 + M2_C1].max)
    an_drain = chain.diffusion('AN')
    an_gate = chain.gate('AN')
    gate_level = snap([an_level, an_gate[:y1] + CNT_E + CNT_A / 2].max)
    an_strap = chain.strap('AN', nil, [an_level + V1_A / 2 + V1_C1, gate_level + WIRE / 2].max)
    via(d, pad_x, an_level)
    via(d, an_drain[:x], an_level)
    metal2_path(d, [[pad_x, an_level], [an_drain[:x], an_level]])
    an_pad = gate_contact(d, chain, 'AN', 1, level: snap(gate_level - CNT_A / 2), gate: an_gate)
    wire(d, an_strap.x0, an_pad.x1, gate_level)

    # Y from the band PMOS's strap on Metal2 to the second NMOS's drain, which holds the pin
    y_low, _, y_level = pin_strap(d, chain, chain.diffusion('Y'))
    y_via = snap([y_level, keep_out + V1_A / 2 + M2_C1].max)
    raise "#{cell}: the Y and AN wires meet on Metal2" if (y_via - an_level).abs < V1_A + 2 * M2_C1 + M2_B - 1e-6
    d.box('Metal1', y_x - STRAP / 2, [y_strap.y0, y_via - V1_A / 2 - V1_C1].min, y_x + STRAP / 2, y_strap.y1)
    via(d, y_x, y_via)
    via(d, y_low.cx, y_via)
    d.box('Metal1', y_low.x0, [y_low.y0, y_via - V1_A / 2 - V1_C1].min, y_low.x1, [y_low.y1, y_via + V1_A / 2 + V1_C1].max)
    metal2_path(d, [[y_x, y_via], [y_low.cx, y_via]])

    # VDDH: the source and its tie up to the piece
    source = first_p.bar('VDDH', diffusion: first_p.diffusions.last)
    d.box('Metal1', tie_cuts.first.x0 - M1_C1, source.y0, tie_cuts.last.x1 + M1_C1, tie_row + STRAP / 2)
    vddh_x = snap((pa_x + first_p.x1) / 2.0)
    via(d, vddh_x, source.cy)
    metal2_path(d, [[vddh_x, source.cy], [vddh_x, t['vddh']['y']]])

    # frame: no band on the right, so a neighbour's 1.2 V NWell reaches in by its overhang
    reach = band['overhang']
    rise = [band['y0'] - chain.y1, 0.0].max
    beside = Math.sqrt([NW_D1**2 - rise**2, 0.0].max)
    needed = [well_x1 + NW_B1 + reach, chain.x1 + beside + reach, chain.x1 + TGO_A + oxide['edge_clearance']].max
    sites = (needed / t['site']['width'] - 1e-6).ceil
    width = Frame.new(d, sites, band_left: band_left, band_right: nil).width
    d.box('NWell', well_x0, snap(first_p.y0 - NW_C1), well_x1, snap(tie_top + NW_E1))
    d.box('pSD', py_x - PSD_I1, second_p.y0 - PSD_C, second_p.x1 + PSD_I1, second_p.y1 + PSD_C)
    piece = vddh_piece(d, [vddh_x], width)
    d.box('ThickGateOx', oxide['edge_clearance'], oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'A', a_track, low)
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    rails['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', piece.cx, piece.cy)
    d
  end
end

Estuary.main(:lsdn)
