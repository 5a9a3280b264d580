# Cross-coupled shifter stage

require_relative 'estuary'

module Estuary
  # Input pair, loads and output inverter of the cross-coupled shifter, right of an input
  # stage that ends at band_left. The pair's gates are true_net (contact below, at the low
  # level) and AN (contact above, at n_top). Draws the frame, the 3.3 V well, VDDH and the
  # thick oxide from tgo_x0, and returns the pair's two gate pads and the width.
  Shifter = Struct.new(:true_pad, :comp_pad, :width, :pair)

  def self.shifter(d, cell, devices, n_x:, band_left:, tgo_x0:, true_net:)
    t = template
    rows, levels, band = t['rows'], t['levels'], t['nwell_1v2']
    g = guides
    vdd_y, rail_top = g.vdd_y, g.rail_top
    low, n_top, p_low, above_low, below_n_top = g.low, g.n_top, g.p_low, g.above_low, g.below_n_top

    # check the sizes against the shared chains
    mn1, mn2, mp1, mp2, mno, mpo = devices.values_at(*%w[MN1 MN2 MP1 MP2 MNO MPO])
    [mn1, mn2, mp1, mp2].each { |device| raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1 }
    raise "#{cell}: MN1 and MN2 share a chain, so their widths must match" unless mn1.w == mn2.w
    raise "#{cell}: MP1 and MP2 share a chain, so their widths must match" unless mp1.w == mp2.w
    raise "#{cell}: MNO and MPO share their gates, so their lengths and fingers must match" unless mno.l == mpo.l && mno.nf == mpo.nf

    # the well tie sits above the loads
    load_top = rows['p_y0'] + mp1.w
    tie_y0 = snap(load_top + PSD_I1 + PSD_D1)
    tie_y1 = tie_y0 + t['well_tie']['height']
    # the X wire runs above the tallest PMOS and clears the tie's Metal1 and via
    tie_metal_top = tie_y1 - CNT_C + M1_C1
    p_top = snap([[rows['p_y0'] + mpo.finger, load_top].max + CNT_E + CNT_A / 2,
                  tie_metal_top + M1_B + WIRE / 2].max)
    below_p_top = p_top - WIRE / 2 - M1_B - M1_C1

    # input pair, drains outside, shared source
    pair_y0 = lifted(rows['n_y0'], above_low - CNT_C, rows['n_y1'], mn1.w)
    pair = Chain.new(d, snap(n_x), pair_y0, mn1.w, [mn1.l, mn2.l], ['X', true_net, 'VSS', 'AN', 'XB'],
                     contacts: { 0 => [above_low, below_n_top], 1 => [nil, below_n_top], 2 => [nil, below_n_top] })
    true_pad = gate_contact(d, pair, true_net, -1, level: low - CNT_A / 2)
    comp_pad = gate_contact(d, pair, 'AN', 1, level: n_top - CNT_A / 2)
    pair.strap('VSS', rail_top - 0.01)
    x_low = pair.strap('X')
    xb_low = pair.strap('XB')

    # loads, P1 on the left, the well tie above P2's drain
    p_x = snap(band_left + NW_B1 + NW_C1)
    loads = Chain.new(d, p_x, rows['p_y0'], mp1.w, [mp1.l, mp2.l], %w[X XB VDDH X XB])
    p1_pad = gate_contact(d, loads, 'XB', -1, level: p_low - CNT_A / 2)
    xb_strap = loads.strap('XB', p_low - WIRE / 2)
    wire(d, p1_pad.x0, xb_strap.x1, p_low)
    gate_contact(d, loads, 'X', 1, level: p_top - CNT_A / 2)
    x_strap = loads.strap('X', nil, p_top + WIRE / 2)
    tie_x0 = snap(loads.gate('X')[:x1] + GAT_D)
    tie = d.box('Activ', tie_x0, tie_y0, tie_x0 + t['well_tie']['width'], tie_y1)
    contact_column(d, tie.cx, tie.y0 + CNT_C, tie.y1 - CNT_C)
    d.box('Metal1', tie.cx - CNT_A / 2 - M1_C1, tie.y0 + CNT_C - M1_C1, tie.cx + CNT_A / 2 + M1_C1,
          tie.y1 - CNT_C + M1_C1)
    vddh_left = loads.diffusion('VDDH')[:x]
    loads.strap('VDDH', nil, tie.cy + WIRE / 2)
    wire(d, vddh_left - STRAP / 2, tie.cx + CNT_A / 2 + M1_C1, tie.cy)

    # output stage, one poly line through both devices of each finger
    po_x = snap([loads.x1, tie.x1].max + ACT_B)
    out_p = Chain.new(d, po_x, rows['p_y0'], mpo.finger, mpo.l, fold('VDDH', 'X', 'Y', mpo.nf),
                      contacts: { 'VDDH' => [nil, below_p_top], 'Y' => [nil, below_p_top] })
    gate_contacts(d, out_p, 'X', 1, p_top - CNT_A / 2, from: x_strap.x0)
    # VDDH leaves each source near the top, above the Y jumper
    vddh_via = below_p_top + M1_C1 - V1_A / 2 - V1_C1
    out_p.straps('VDDH', nil, vddh_via + V1_A / 2 + V1_C1)
    out_n = Chain.new(d, po_x, rows['n_y0'], mno.finger, mno.l, fold('VSS', 'X', 'Y', mno.nf),
                      contacts: { 'VSS' => [nil, below_n_top] })
    poly_link(d, out_n, out_p, 'X')
    out_n.straps('VSS', rail_top - 0.01)
    y_first_n, *y_rest_n = out_n.diffusions_of('Y')
    y_first_p, *y_rest_p = out_p.diffusions_of('Y')
    y_low, y_track, y_low_via = pin_strap(d, out_n, y_first_n)
    _, _, y_high_via = pin_strap(d, out_p, y_first_p)

    # more Y fingers join at n_top below and p_low above
    unless y_rest_n.empty?
      ends = [y_first_n, *y_rest_n].map { |one| out_n.strap('Y', nil, n_top + WIRE / 2, diffusion: one) }
      wire(d, ends.first.x0, ends.last.x1, n_top)
      ends = [y_first_p, *y_rest_p].map { |one| out_p.strap('Y', p_low - WIRE / 2, diffusion: one) }
      wire(d, ends.first.x0, ends.last.x1, p_low)
    end

    # pSD over the loads and the output PMOS, bridged below the well tie so no narrow gap is left
    [loads, out_p].each do |chain|
      d.box('pSD', chain.x0 - PSD_C, chain.y0 - PSD_I1, chain.x1 + PSD_C, chain.y1 + PSD_I1)
    end
    d.box('pSD', loads.x1, rows['p_y0'] - PSD_I1, out_p.x0, [loads.y1, out_p.y1].min + PSD_I1)

    # Metal2 jumpers over the VDD rail, the leftmost turning highest so none cross
    jogs = levels['jogs']
    [[x_low, loads.diffusion('X')[:x], jogs[0], rows['p_y0'] + 0.2],
     [xb_low, loads.diffusion('XB')[:x], jogs[1], p_low + 0.2]].each do |strap, x1, jog, y1|
      x0 = strap.cx
      y0 = snap([strap.y1 - V1_A / 2 - V1_C1, strap.y0 + V1_A / 2 + V1_C1].max)
      via(d, x0, y0)
      via(d, x1, y1)
      metal2_path(d, [[x0, y0], [x0, jog], [x1, jog], [x1, y1]])
    end

    # Y jumper straight up its Metal2 track, between the two landings
    via(d, y_track, y_low_via)
    via(d, y_track, y_high_via)
    metal2_path(d, [[y_track, y_low_via], [y_track, y_high_via]])

    # VDDH from each source up to the piece
    vddh_y = t['vddh']['y']
    sources = [[vddh_left, tie.cy]] + out_p.diffusions_of('VDDH').map { |one| [one[:x], vddh_via] }
    sources.each do |x, y|
      via(d, x, y)
      metal2_path(d, [[x, y], [x, vddh_y]])
    end

    # the cell's width: the 3.3 V well, its spacing and the right band
    well_x0 = snap(p_x - NW_C1)
    well_x1 = snap(out_p.x1 + NW_C1)
    band_right = band['tie_width'] + band['overhang']
    sites = ((well_x1 + NW_B1 + band_right) / t['site']['width'] - 1e-6).ceil
    width = Frame.new(d, sites, band_left: band_left, band_right: band_right).width
    d.box('NWell', well_x0, snap(rows['p_y0'] - NW_C1), well_x1, snap([out_p.y1, tie.y1].max + NW_C1))
    piece = vddh_piece(d, sources.map(&:first), width)

    # thick oxide over every hv device
    oxide = t['thick_oxide']
    d.box('ThickGateOx', snap(tgo_x0), oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    t['rails']['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', piece.cx, piece.cy)
    Shifter.new(true_pad, comp_pad, width, pair)
  end
end
